import klayout.db as db
import pytest

from cual import gm_ota

METAL_LAYERS = range(68, 73)
DRAWING = 20
TEXT_PURPOSES = (5, 16)


def schematic_ports(design: gm_ota.Design) -> list[str]:
    for line in gm_ota.schematic(design).splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise AssertionError("the schematic has no .subckt line")


@pytest.fixture(scope="module")
def design():
    return gm_ota.load()


@pytest.fixture(scope="module")
def gds(design, tmp_path_factory):
    return gm_ota.build_gds(design, tmp_path_factory.mktemp("gm_ota"))


def test_script_names_its_generator(design):
    first = gm_ota.layout(design).splitlines()[0]
    assert first.startswith("#")
    assert "cual.gm_ota" in first and "blocks/gm_ota/design.toml" in first


def test_every_port_is_labelled_on_metal_in_the_top_cell(design, gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "gm_ota"

    labelled = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METAL_LAYERS or info.datatype not in TEXT_PURPOSES:
            continue
        metal = db.Region(top.shapes(layout.layer(info.layer, DRAWING))).merged()
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
            if not metal.interacting(spot).is_empty():
                labelled.add(shape.text.string)

    missing = [port for port in schematic_ports(design) if port not in labelled]
    assert not missing, f"ports without a label on top-cell metal: {missing}"


def test_build_raises_on_a_broken_script(design, tmp_path, monkeypatch):
    script = gm_ota.layout(design)
    broken = script.replace("\ngds write gm_ota", '\nerror "gm_ota: broken on purpose"\ngds write gm_ota')
    assert broken != script
    monkeypatch.setattr(gm_ota, "layout", lambda _: broken)

    # A GDS left from an earlier run must not pass for a new one.
    (tmp_path / "gm_ota.gds").write_bytes(b"stale")
    with pytest.raises(gm_ota.LayoutError, match="broken on purpose"):
        gm_ota.build_gds(design, tmp_path)
    assert not (tmp_path / "gm_ota.gds").exists()
