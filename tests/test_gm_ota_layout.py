import tomllib

import pytest

from cual import gm_ota
from cual.layout import magic


@pytest.fixture(scope="module")
def design():
    return gm_ota.load()


def test_script_names_its_generator(design):
    first = gm_ota.layout(design).splitlines()[0]
    assert first.startswith("#")
    assert "cual.gm_ota" in first and "blocks/gm_ota/design.toml" in first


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


def test_script_sources_the_library_and_defines_no_procedures(design):
    script = gm_ota.layout(design)
    lines = [line.strip() for line in script.splitlines()]
    assert f"source $env({gm_ota.LIBRARY_VARIABLE})" in lines
    assert not [line for line in lines if line.startswith("proc ")]

    # The committed script is compared with a fresh build on clones at other paths.
    assert str(gm_ota.PROJECT) not in script
    assert str(gm_ota.LIBRARY) not in script


@pytest.mark.parametrize("library, procedures", [
    (gm_ota.LIBRARY, ("proc column {", "proc tap_ring {")),
    (magic.ROWS_LIBRARY, ("proc place_rows {", "proc draw_ports {"))])
def test_libraries_ship_as_package_data(library, procedures):
    config = tomllib.loads((gm_ota.PROJECT / "pyproject.toml").read_text())
    patterns = config["tool"]["setuptools"]["package-data"]["cual"]
    relative = library.relative_to(gm_ota.PROJECT / "src" / "cual")
    assert any(relative.match(pattern) for pattern in patterns)
    text = library.read_text()
    assert all(procedure in text for procedure in procedures)


def test_build_raises_on_a_missing_library(design, tmp_path):
    missing = tmp_path / "nowhere" / "layout.tcl"
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "gm_ota.gds").write_bytes(b"stale")
    with pytest.raises(gm_ota.LayoutError, match="couldn't read file .*nowhere/layout.tcl"):
        gm_ota.build_gds(design, tmp_path / "build", library=missing)
    assert not (tmp_path / "build" / "gm_ota.gds").exists()


def test_build_raises_on_a_garbled_library(design, tmp_path):
    library = gm_ota.LIBRARY.read_text()
    unbalanced = library.replace("proc column {diffusion x y1 y2} {", "proc column {diffusion x y1 y2 {")
    assert unbalanced != library
    garbled = tmp_path / "layout.tcl"
    garbled.write_text(unbalanced)
    with pytest.raises(gm_ota.LayoutError, match="no GDS written"):
        gm_ota.build_gds(design, tmp_path / "build", library=garbled)
    assert not (tmp_path / "build" / "gm_ota.gds").exists()
