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


def prediction(corner, gm_us):
    return equations.Prediction(corner, gm_us, 1.5, 0.45, 1.5, 10.0, 0.97, 0.7, 100.0, 30.0, 47.0, 120.0)


@pytest.mark.parametrize("order", [("ss", "ff"), ("ff", "ss")])
def test_bounds_take_least_and_greatest_over_corners_in_any_order(order):
    values = {"ss": 120.0, "ff": 180.0}
    predicted = {corner: prediction(corner, values[corner]) for corner in order}
    row = cell.Row("ota_gm", "ota_gm.gm_us", "uS", "gm_us")
    low, high = cell.bounds(row, predicted)
    assert low == pytest.approx(120.0 * (1 - cell.TOLERANCE))
    assert high == pytest.approx(180.0 * (1 + cell.TOLERANCE))


def test_one_sided_rows():
    predicted = {"tt": prediction("tt", 150.0)}
    assert cell.bounds(cell.Row("x", "b.f", "", "leverage", "min"), predicted) == (
        pytest.approx(0.45 * 0.85), None)
    assert cell.bounds(cell.Row("x", "b.f", "", "noise_nv", "max"), predicted) == (
        None, pytest.approx(30.0 * 1.15))
    assert cell.bounds(cell.Row("x", "b.f", "", minimum=-50, maximum=50), predicted) == (-50, 50)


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
    short.write_text("row,where,value,unit,netlist\nota_gm,tt,141.9,uS,layout\n")
    with pytest.raises(ValueError, match="no value of row ota_gm at ss"):
        cell.figures_text(cell.read_signoff_values(short), "a test")


NEW_ROWS = ["ota_leverage_low", "ota_leverage_high", "ota_swing_p", "ota_swing_m"]


def trim_predictions(order):
    figures = {"tt": (0.70, 0.45, 0.62), "ss": (0.74, 0.50, 0.75)}
    return {corner: equations.Prediction(corner, 90.0, 1.4, 0.6, 0.9, 6.0, 0.9, 0.4, 50.0, 30.0, 17.0, 60.0,
                                         *figures[corner]) for corner in order}


@pytest.mark.parametrize("name", NEW_ROWS)
@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_rows_over_the_trim_take_the_least_and_greatest_prediction(name, order):
    row = next(item for item in cell.CELL_ROWS if item.name == name)
    predicted = trim_predictions(order)
    low, high = cell.bounds(row, predicted)
    values = [getattr(prediction, row.predicted) for prediction in predicted.values()]
    assert low == pytest.approx(min(values) * (1 - cell.TOLERANCE))
    if row.sense == "min":
        assert high is None
    else:
        assert high == pytest.approx(max(values) * (1 + cell.TOLERANCE))


def test_a_row_over_the_trim_without_its_prediction_fails():
    row = next(item for item in cell.CELL_ROWS if item.name == "ota_leverage_low")
    with pytest.raises(ValueError, match="no corner predicted"):
        cell.bounds(row, {})
    unfilled = {"tt": equations.Prediction("tt", 90.0, 1.4, 0.6, 0.9, 6.0, 0.9, 0.4, 50.0, 30.0, 17.0, 60.0)}
    with pytest.raises(ValueError, match="not a number at every corner"):
        cell.bounds(row, unfilled)
