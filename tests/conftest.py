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
