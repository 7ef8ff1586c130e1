import math
import tomllib
from dataclasses import asdict

import pytest

from cual import cell, equations, gm_ota, ngspice


@pytest.mark.parametrize("values", [[17.7, 31.0], [31.0, 17.7]])
def test_worst_of_unequal_values_in_both_orders(values):
    assert cell.reduce(values, "max") == 31.0
    assert cell.reduce(values, "min") == 17.7


def test_reduce_refuses_what_it_cannot_decide():
    with pytest.raises(ngspice.SimulationError, match="printed 2 times"):
        cell.reduce([1.0, 2.0], "only", "gm_us")
    with pytest.raises(ngspice.SimulationError, match="no value"):
        cell.reduce([], "max", "gm_us")
    with pytest.raises(ValueError, match="unknown reduction"):
        cell.reduce([1.0], "median", "gm_us")


GM = {"tt": 100.0, "ss": 60.0, "ff": 150.0}


def prediction(corner, gm_us, leverage_low=0.75):
    return equations.Prediction(corner, gm_us, 1.4, 0.6, 0.9, 6.0, 0.9, 0.4, 50.0, 30.0, 17.0, 60.0,
                                leverage_low, 0.5, 0.6)


def predictions(order, gm=GM):
    return {corner: prediction(corner, gm[corner]) for corner in order}


def spec_rows(predicted):
    return {row["name"]: row for row in tomllib.loads(cell.rows_text(predicted))["spec"]}


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_value_two_times_off_fails_its_own_corners_row(corner, factor):
    rows = spec_rows(predictions(("tt", "ss", "ff")))
    row = rows[f"ota_gm_{corner}"]
    assert row["corners"] == [corner] and row["reason"]
    assert holds(row, GM[corner])
    assert not holds(row, factor * GM[corner])


def test_ss_at_twice_its_prediction_would_have_passed_a_band_over_all_corners():
    # 120 uS lies between the tt and ff predictions, the case that the pooled band let through
    rows = spec_rows(predictions(("tt", "ss", "ff")))
    assert GM["tt"] < 2 * GM["ss"] < GM["ff"]
    assert not holds(rows["ota_gm_ss"], 2 * GM["ss"])


@pytest.mark.parametrize("sense", ["both", "min", "max"])
def test_a_value_just_past_the_band_fails(sense):
    low, high = cell.widen(60.0, sense, "a test")
    if sense != "max":
        assert low == pytest.approx(60.0 * (1 - cell.TOLERANCE))
    if sense != "min":
        assert high == pytest.approx(60.0 * (1 + cell.TOLERANCE))
    row = {key: bound for key, bound in (("min", low), ("max", high)) if bound is not None}
    assert holds(row, 60.0 * (1 - cell.TOLERANCE) * 1.001) and holds(row, 60.0 * (1 + cell.TOLERANCE) * 0.999)
    assert holds(row, 60.0 * (1 - cell.TOLERANCE) * 0.999) is (sense == "max")
    assert holds(row, 60.0 * (1 + cell.TOLERANCE) * 1.001) is (sense == "min")


def test_corner_bands_do_not_depend_on_the_order_of_the_corners():
    forward, backward = predictions(("tt", "ss", "ff")), predictions(("ff", "ss", "tt"))
    assert list(backward) == ["ff", "ss", "tt"]
    assert cell.rows_text(forward) == cell.rows_text(backward)
    rows = spec_rows(backward)
    for corner, gm_us in GM.items():
        assert rows[f"ota_gm_{corner}"]["min"] == pytest.approx(gm_us * (1 - cell.TOLERANCE), rel=1e-3)
        assert rows[f"ota_gm_{corner}"]["max"] == pytest.approx(gm_us * (1 + cell.TOLERANCE), rel=1e-3)


def test_one_sided_rows_keep_their_sense():
    rows = spec_rows(predictions(("tt", "ss", "ff")))
    for corner in GM:
        assert "max" not in rows[f"ota_leverage_{corner}"]
        assert rows[f"ota_leverage_{corner}"]["min"] == pytest.approx(0.6 * 0.85)
        assert "min" not in rows[f"ota_noise_{corner}"]
        assert rows[f"ota_noise_{corner}"]["max"] == pytest.approx(30.0 * 1.15)
        assert {"min", "max"} <= set(rows[f"ota_leverage_low_{corner}"])


def test_rows_without_a_prediction_keep_their_names_and_limits():
    rows = spec_rows(predictions(("tt", "ss", "ff")))
    fixed = [row for row in cell.CELL_ROWS if row.predicted is None]
    assert {"ota_cm_settle", "ota_sat_margin", "ota_ocm"} <= {row.name for row in fixed}
    for row in fixed:
        assert "corners" not in rows[row.name]
        assert (rows[row.name].get("min"), rows[row.name].get("max")) == (row.minimum, row.maximum)
    assert "ota_gm" not in rows
    assert len(rows) == len(fixed) + 3 * (len(cell.CELL_ROWS) - len(fixed))


@pytest.mark.parametrize("sense, low, high", [("both", -11.5, -8.5), ("min", -11.5, None), ("max", None, -8.5)])
def test_a_negative_prediction_is_widened_by_its_magnitude(sense, low, high):
    assert cell.widen(-10.0, sense, "a test") == (
        pytest.approx(low) if low is not None else None, pytest.approx(high) if high is not None else None)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None, "90", True])
def test_a_prediction_that_is_not_a_finite_number_fails(value):
    with pytest.raises(ValueError, match="not a finite number"):
        cell.widen(value, "both", "a test")


def test_a_missing_prediction_fails():
    with pytest.raises(ValueError, match="no corner predicted"):
        cell.rows_text({})
    predicted = predictions(("tt", "ss", "ff"))
    predicted["ss"] = prediction("ss", 60.0, leverage_low=math.nan)
    with pytest.raises(ValueError, match="ota_leverage_low at ss: the prediction is nan"):
        cell.rows_text(predicted)
    row = next(item for item in cell.CELL_ROWS if item.name == "ota_gm")
    with pytest.raises(ValueError, match="no prediction of gm_us"):
        cell.bounds(row)
    with pytest.raises(ValueError, match="unknown sense"):
        cell.widen(1.0, "above", "a test")
    with pytest.raises(ValueError, match="unknown corners"):
        cell.rows_text({"sf": prediction("sf", 90.0)})


@pytest.mark.parametrize("name, message", [
    ("no_f0.toml", "field 'f0_hz' is missing"),
    ("text_f0.toml", "field 'f0_hz' must be a positive number"),
    ("negative_f0.toml", "field 'f0_hz' must be a positive number"),
])
def test_malformed_targets_name_the_field_and_file(cases, name, message):
    with pytest.raises(cell.TargetError, match=message) as error:
        cell.target_frequency(cases / "targets" / name)
    assert name in str(error.value)


def test_missing_target_fails(tmp_path):
    with pytest.raises(cell.TargetError, match="missing"):
        cell.target_frequency(tmp_path / "absent.toml")


@pytest.mark.parametrize("name, message", [
    ("no_pair_w.toml", r"\[pair\]: field 'w' is missing"),
    ("text_tail_w.toml", r"\[tail\]: field 'w' is not a number"),
    ("odd_fingers.toml", "fingers must be even"),
    ("no_control.toml", r"section \[control\] is missing"),
    ("many_fingers.toml", "28 fingers a side, at most 26 are named"),
])
def test_malformed_design_points_fail(cases, name, message):
    with pytest.raises(gm_ota.DesignError, match=message):
        gm_ota.load(cases / "designs" / name)


def significant(value: float) -> float:
    return float(f"{value:.4g}")


@pytest.mark.parametrize("value, other, same", [(1.2264e-6, 1.226e-6, True), (1.2266e-6, 1.226e-6, False),
                                               (1.226e-6, 1.2266e-6, False)])
def test_four_figures_just_either_side_of_a_rounding(value, other, same):
    assert (significant(value) == significant(other)) is same


def test_committed_design_is_the_first_cuts():
    design, bias = cell.size()
    assert design == gm_ota.load()
    committed = cell.read_bias()
    assert {name: significant(value) for name, value in asdict(bias).items()} == asdict(committed)


def test_bias_reads_every_current_and_the_swing(cases):
    bias = cell.read_bias(cases / "bias" / "good.toml")
    assert bias == cell.Bias(nominal=1.226e-6, ff_tuned=8.054e-7, ss_tuned=2.243e-6, lowest=7.334e-7,
                             highest=2.375e-6, swing=0.09035)


def test_bias_takes_the_least_positive_current(cases):
    assert cell.read_bias(cases / "bias" / "least_current.toml").lowest == 1e-18


@pytest.mark.parametrize("name, message", [
    ("absent.toml", r"no usable \[bias\] \(FileNotFoundError"),
    ("no_bias.toml", r"no usable \[bias\] \(KeyError: 'bias'\)"),
    ("flat_bias.toml", r"no usable \[bias\]"),
    ("no_ss_tuned.toml", r"no usable \[bias\] \(KeyError: 'ss_tuned'\)"),
    ("zero_lowest.toml", r"\[bias\] lowest = 0.0 must be a positive finite number"),
    ("negative_nominal.toml", r"\[bias\] nominal = -1.226e-06 must be a positive finite number"),
    ("nan_ff_tuned.toml", r"\[bias\] ff_tuned = nan must be a positive finite number"),
    ("text_swing.toml", r"\[bias\] swing = 'wide' is not a number"),
    ("garbled.toml", "TOMLDecodeError"),
    ("boolean_nominal.toml", r"\[bias\] nominal = True is not a number"),
    ("quoted_nominal.toml", r"\[bias\] nominal = '1.226e-06' is not a number"),
    ("infinite_highest.toml", r"\[bias\] highest = inf must be a positive finite number"),
])
def test_unusable_bias_fails_naming_the_file(cases, name, message):
    path = cases / "bias" / name
    with pytest.raises(gm_ota.DesignError, match=message) as error:
        cell.read_bias(path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("values", [[8.0, 0.8], [0.8, 8.0]])
def test_datasheet_picks_the_value_nearest_the_limit(values):
    assert cell.corner_worst(values, None, 30) == 8.0
    assert cell.corner_worst(values, 0.5, None) == 0.8
    # two-sided: the value with less room to its nearer bound
    assert cell.corner_worst(values, 0.0, 10.0) == 0.8
    assert cell.corner_worst(values, 0.7, 100.0) == 0.8
    assert cell.corner_worst(values, -100.0, 8.5) == 8.0


def test_datasheet_refuses_garbled_or_missing_values(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff run"):
        cell.read_signoff_values(tmp_path / "absent.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nota_gm,tt,lots,uS,layout\n")
    with pytest.raises(ValueError, match=":2: cannot read the value 'lots'"):
        cell.read_signoff_values(garbled)
    short = tmp_path / "short.csv"
    short.write_text("row,where,value,unit,netlist\nota_gm_tt,tt,90.36,uS,layout\n")
    with pytest.raises(ValueError, match="no value of row ota_gm_ss at ss"):
        cell.figures_text(cell.read_signoff_values(short), "a test")


def datasheet_lines(cases, rows="rows.toml"):
    values = cell.read_signoff_values(cases / "datasheet" / "values.csv")
    text = cell.figures_text(values, "a test", cases / "datasheet" / rows)
    lines = {}
    for block in text.split("   * - ")[2:]:
        name, *cells = [line.strip().removeprefix("-").strip() for line in block.strip().splitlines()]
        lines[name] = cells
    return text, lines


def test_datasheet_gives_each_corner_its_own_limit_and_value(cases):
    text, lines = datasheet_lines(cases)
    assert text.startswith(".. Generated by `cual datasheet` (cual.cell) from a test; do not edit.")
    assert "tt limit" in text.split("   * - ota_gm")[0]
    assert list(lines) == ["ota_gm", "ota_linear_p150", "ota_cm_settle"]
    assert lines["ota_gm"] == ["uS", "76.37 to 103.3", "90.36", "62.15 to 84.08", "74.65", "88.62 to 119.9", "103.9"]
    assert lines["ota_linear_p150"] == ["", "at least 0.26", "0.3203", "at least 0.3906", "0.4712",
                                        "at least 0.1738", "0.2108"]
    # a fixed row: one limit at every corner, and the value nearest it in either order
    assert lines["ota_cm_settle"] == ["ns", "at most 100", "81.8", "at most 100", "99.61", "at most 100", "69.62"]


@pytest.mark.parametrize("rows, message", [
    ("no_ff.toml", "no row of ota_gm at ff"),
    ("twice_ss.toml", "two rows of ota_gm at ss"),
])
def test_datasheet_refuses_rows_that_miss_or_repeat_a_corner(cases, rows, message):
    with pytest.raises(ValueError, match=message):
        datasheet_lines(cases, rows)
