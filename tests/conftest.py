from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]
CASES = PROJECT / "tests" / "cases"


@pytest.fixture
def cases() -> Path:
    return CASES
