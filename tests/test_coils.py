import tomllib

import pytest

from cual import coils

PUBLISHED = tomllib.loads((coils.PROJECT / "tests" / "fixtures" / "coil_boxes.toml").read_text())
NOKIT = "sky130_fd_pr__rf_test_nokit"
SCALE = 0.004999999888241291


@pytest.fixture(scope="module")
def gds():
    return coils.kit_gds()


@pytest.fixture(scope="module")
def klayout_boxes(gds):
    return coils.boxes_klayout(gds)


@pytest.fixture(scope="module")
def magic_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("coils_magic")


@pytest.fixture(scope="module")
def magic_boxes(gds, magic_folder):
    return coils.boxes_magic(gds, folder=magic_folder)


@pytest.mark.parametrize("name", coils.COILS)
def test_klayout_boxes_match_the_published_ones(klayout_boxes, name):
    box, published = klayout_boxes[name], PUBLISHED[name]
    assert box.width == pytest.approx(published["width_um"], abs=0.0005)
    assert box.height == pytest.approx(published["height_um"], abs=0.0005)
    assert box.area == pytest.approx(published["area_um2"], abs=0.05)


@pytest.mark.parametrize("name", coils.COILS)
def test_magic_agrees_with_klayout(klayout_boxes, magic_boxes, name):
    first, second = klayout_boxes[name], magic_boxes[name]
    for edge in ("left", "bottom", "right", "top"):
        assert getattr(second, edge) == pytest.approx(getattr(first, edge), abs=0.005), edge


def test_magic_output_is_kept(magic_boxes, magic_folder):
    assert f"BOX {coils.COILS[0]}" in (magic_folder / "magic.txt").read_text()


def test_missing_gds_fails(tmp_path):
    absent = tmp_path / "absent.gds"
    with pytest.raises(coils.CoilError, match="absent.gds is missing"):
        coils.boxes_klayout(absent)
    with pytest.raises(coils.CoilError, match="absent.gds is missing"):
        coils.boxes_magic(absent, folder=tmp_path / "magic")


def test_unknown_cell_fails_in_both_readers(gds, tmp_path):
    with pytest.raises(coils.CoilError, match=NOKIT):
        coils.boxes_klayout(gds, (NOKIT,))
    with pytest.raises(coils.CoilError, match=NOKIT):
        coils.boxes_magic(gds, (NOKIT,), folder=tmp_path)


def test_missing_magic_or_start_up_file_fails(gds, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(coils.CoilError, match="magic is not on PATH"):
        coils.boxes_magic(gds, folder=tmp_path / "magic")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(coils.CoilError, match="sky130A.magicrc is missing"):
        coils.boxes_magic(gds, folder=tmp_path / "magic")


def test_parse_reads_magic_units():
    text = f"Reading layout\nBOX {coils.COILS[0]} -14504 -14504 15500 14504 {SCALE}\n"
    box = coils.parse_magic_boxes(text, coils.COILS[:1])[coils.COILS[0]]
    assert (box.width, box.height) == pytest.approx((150.02, 145.04), abs=1e-5)


@pytest.mark.parametrize("text, message", [
    (f"BOX {coils.COILS[0]} 0 0 10 10 {SCALE}\n", f"no BOX line for cell {coils.COILS[1]}"),
    (f"BOX {coils.COILS[0]} 0 0 ten 10 {SCALE}\n", "cannot read the box"),
    (f"BOX {coils.COILS[0]} 0 0 10 {SCALE}\n", "four edges and a scale"),
    (f"BOX {coils.COILS[0]} 5 0 5 10 {SCALE}\n", "empty box"),
])
def test_parse_rejects_garbled_output(text, message):
    with pytest.raises(coils.CoilError, match=message):
        coils.parse_magic_boxes(text, coils.COILS[:2])
