import math
import shutil
import tomllib
from pathlib import Path

import pytest

from cual import target

PROJECT = Path(__file__).resolve().parents[1]
BUNDLED = PROJECT / "targets" / "bpf_10mhz.toml"
LIMITS = PROJECT / "signoff" / "biquad.limits.toml"


def test_bundled_target_loads():
    loaded = target.load(BUNDLED)
    assert (loaded.kind, loaded.kit) == ("bandpass", "sky130")
    assert (loaded.f0_hz, loaded.q, loaded.q_tolerance) == (10e6, 5.0, 0.2)
    assert (loaded.vdd, loaded.supply_current_ua, loaded.area_um2) == (1.8, 400, 25000)
    assert (loaded.noise_nv, loaded.thd_pct, loaded.thd_input_mvppd) == (60, 1.0, 100)
    assert loaded.corners == ("tt", "ss", "ff")
    assert loaded.path == BUNDLED


def test_bundled_target_is_the_locked_specification():
    loaded = target.load(BUNDLED)
    limits = tomllib.loads(LIMITS.read_text())
    rows = {row["name"]: row for row in limits["spec"]}
    assert loaded.kit == limits["kit"]
    assert loaded.noise_nv == rows["noise"]["max"]
    assert loaded.thd_pct == rows["thd"]["max"]
    assert loaded.supply_current_ua == rows["supply_current"]["max"]
    assert loaded.vdd == rows["supply_current"]["at"]["vdd"]
    assert loaded.area_um2 == rows["area"]["max"]
    assert loaded.q_min == pytest.approx(rows["q_tuned"]["min"], rel=1e-12)
    assert loaded.q_max == pytest.approx(rows["q_tuned"]["max"], rel=1e-12)
    assert loaded.corners == tuple(corner["name"] for corner in limits["corner"])


@pytest.mark.parametrize("name, field, wording", [
    ("no_noise.toml", "noise_nv", "is missing"),
    ("negative_q.toml", "q", "must be a positive number, not -5.0"),
    ("zero_area.toml", "area_um2", "must be a positive number, not 0"),
    ("zero_q_tolerance.toml", "q_tolerance", "must be a positive number, not 0.0"),
    ("text_vdd.toml", "vdd", "must be a number, not '1.8'"),
    ("bool_thd.toml", "thd_pct", "must be a number, not True"),
    ("nan_f0.toml", "f0_hz", "must be a positive number, not nan"),
    ("inf_supply.toml", "supply_current_ua", "must be a positive number, not inf"),
    ("wide_q_tolerance.toml", "q_tolerance", "must be below 1, not 1.5"),
    ("q_tolerance_one.toml", "q_tolerance", "must be below 1, not 1.0"),
    ("lowpass_kind.toml", "kind", "must be one of bandpass, resonator, not 'lowpass'"),
    ("nokit_kit.toml", "kit", "must be one of sky130, not 'nokit'"),
    ("nokit_corner.toml", "corners", "unknown corner 'nokit'"),
    ("empty_corners.toml", "corners", "is empty"),
    ("repeated_corner.toml", "corners", "repeats 'ss'"),
    ("text_corners.toml", "corners", "must be a list of corner names"),
    ("bad_toml.toml", "q", "on line 5 is not valid TOML"),
])
def test_malformed_targets_name_the_file_and_field(cases, name, field, wording):
    path = cases / "targets" / name
    with pytest.raises(target.TargetError) as error:
        target.load(path)
    message = str(error.value)
    assert str(path) in message
    assert f"field '{field}'" in message
    assert wording in message
    assert len(error.value.problems) == 1


def test_misspelt_field_names_the_nearest_and_the_allowed(cases):
    path = cases / "targets" / "misspelt_f0.toml"
    with pytest.raises(target.TargetError) as error:
        target.load(path)
    assert str(path) in str(error.value)
    unknown, missing = error.value.problems
    assert "unknown field 'f0_hertz', did you mean 'f0_hz'?" in unknown
    assert all(name in unknown for name in target.FIELDS)
    assert missing == "field 'f0_hz' is missing"


def test_unknown_field_near_no_other_gets_no_suggestion(cases):
    path = cases / "targets" / "unknown_field.toml"
    with pytest.raises(target.TargetError) as error:
        target.load(path)
    assert str(path) in str(error.value)
    assert error.value.problems == [f"unknown field 'gain_db' (the fields are {', '.join(target.FIELDS)})"]


def test_every_problem_is_in_one_message(cases):
    with pytest.raises(target.TargetError) as error:
        target.load(cases / "targets" / "several.toml")
    assert error.value.problems == [
        "field 'kind' must be one of bandpass, resonator, not 'lowpass'",
        "field 'q' must be a positive number, not -5.0",
        "field 'vdd' is missing",
    ]


def test_missing_target_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(target.TargetError, match="no such target file") as error:
        target.load(path)
    assert str(path) in str(error.value)
    with pytest.raises(target.TargetError, match="no such target file"):
        target.load(tmp_path)


def test_q_tolerance_just_below_one_passes(cases):
    loaded = target.load(cases / "targets" / "q_tolerance_below_one.toml")
    assert loaded.q_tolerance == math.nextafter(1.0, 0.0)
    assert 0 < loaded.q_min < loaded.q < loaded.q_max


def test_smallest_positive_numbers_pass(cases):
    loaded = target.load(cases / "targets" / "smallest_values.toml")
    smallest = math.nextafter(0.0, 1.0)
    assert all(getattr(loaded, name) == smallest for name in target.NUMBERS)


def test_resonator_is_a_kind(cases):
    assert target.load(cases / "targets" / "resonator_kind.toml").kind == "resonator"


def test_load_writes_nothing(tmp_path):
    path = tmp_path / "bpf_10mhz.toml"
    shutil.copy(BUNDLED, path)
    before = path.stat().st_mtime_ns
    target.load(path)
    assert list(tmp_path.iterdir()) == [path]
    assert path.read_bytes() == BUNDLED.read_bytes()
    assert path.stat().st_mtime_ns == before
