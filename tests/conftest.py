from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES


@pytest.fixture(scope="session")
def schematic_runs():
    """{(bench, corner): (ngspice result, post-step figures)} of the biquad's benches on its schematic."""
    import schematic_runs as runs

    return runs.run_all()


@pytest.fixture(scope="session")
def committed_tiles(tmp_path_factory):
    """The block's tiles and gm_ota at the committed point, built once a session."""
    from cual import biquad, gm_ota
    from tile_builds import built

    return built(tmp_path_factory.mktemp("tiles"), (biquad.BLOCK / "biquad.spice").read_text(), gm_ota.load())
