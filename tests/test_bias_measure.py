"""Figures of the bias_trim benches from a run folder: trim steps, output shares and power-up settling."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cual import bias_measure
from cual.bias_measure import MeasureError, code_figures, output_error, powerup_error, settle_error

PROJECT = Path(__file__).resolve().parents[1]

# Invented currents in the layouts that ngspice prints and wrdata writes. The
# logs are kept as run.out because git ignores *.log, and copied to run.log.
CASES = Path(__file__).parent / "cases" / "bias_measure"

UNIT = 1e-6
DESIGNED = 1.045
UNIFORM = [DESIGNED ** (code - 7) for code in range(16)]
CODE_FIGURES = ["i_tuned_ua", "i_lowest_ua", "i_highest_ua", "ratio_max", "ratio_min",
                "step_excess", "step_least", "outputs_err_pct"]
POWERUP_FIGURES = ["powerup_fast_pct", "powerup_slow_pct"]
OPERATING = 1e-6
TIMES = [float(time) for time in range(101)]


def currents_from(ratios, first=UNIT):
    currents = [first]
    for ratio in ratios:
        currents.append(currents[-1] * ratio)
    return currents


def steps_with(changes, base=DESIGNED):
    ratios = [base] * 15
    for code, ratio in changes.items():
        ratios[code] = ratio
    return ratios


def step_of(ratio, designed=DESIGNED):
    return math.log(ratio) / math.log(designed)


# Trim codes

@pytest.mark.parametrize("first, second", [(1.07, 1.06), (1.06, 1.07)])
def test_the_largest_step_is_picked_in_either_order(first, second):
    figures = code_figures(currents_from(steps_with({3: first, 10: second})), UNIFORM, 7)

    assert figures["ratio_max"] == pytest.approx(1.07, rel=1e-12)
    assert figures["step_excess"] == pytest.approx(step_of(1.07), rel=1e-12)
    assert figures["ratio_min"] == pytest.approx(DESIGNED, rel=1e-12)
    assert figures["step_least"] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("first, second", [(1.02, 1.03), (1.03, 1.02)])
def test_the_smallest_step_is_picked_in_either_order(first, second):
    figures = code_figures(currents_from(steps_with({5: first, 12: second})), UNIFORM, 7)

    assert figures["ratio_min"] == pytest.approx(1.02, rel=1e-12)
    assert figures["step_least"] == pytest.approx(step_of(1.02), rel=1e-12)
    assert figures["ratio_max"] == pytest.approx(DESIGNED, rel=1e-12)
    assert figures["step_excess"] == pytest.approx(1.0, rel=1e-12)


def test_a_step_is_measured_against_its_designed_step():
    levels = currents_from(steps_with({3: 1.07}), 1.0)
    currents = currents_from(steps_with({3: 1.07, 10: 1.06}))
    figures = code_figures(currents, levels, 7)

    assert figures["ratio_max"] == pytest.approx(1.07, rel=1e-12)
    assert figures["step_excess"] == pytest.approx(step_of(1.06), rel=1e-12)
    assert figures["step_least"] == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("tuned_code", [0, 7, 15])
def test_tuned_and_end_currents_in_microamps(tuned_code):
    currents = currents_from(steps_with({}), 0.6e-6)
    figures = code_figures(currents, UNIFORM, tuned_code)

    assert figures["i_tuned_ua"] == pytest.approx(currents[tuned_code] * 1e6, rel=1e-12)
    assert figures["i_lowest_ua"] == pytest.approx(0.6, rel=1e-12)
    assert figures["i_highest_ua"] == pytest.approx(0.6 * DESIGNED ** 15, rel=1e-12)


@pytest.mark.parametrize("ratio", [1.0, 0.98])
def test_a_step_that_does_not_rise_is_a_figure(ratio):
    figures = code_figures(currents_from(steps_with({4: ratio})), UNIFORM, 7)

    assert figures["ratio_min"] == pytest.approx(ratio, rel=1e-12)
    assert figures["step_least"] == pytest.approx(step_of(ratio), abs=1e-12)
    assert figures["step_least"] <= 0


@pytest.mark.parametrize("currents, levels, tuned_code", [
    (currents_from(steps_with({}))[:15], UNIFORM, 7),
    (currents_from(steps_with({})) + [UNIT], UNIFORM, 7),
    ([0.0] + currents_from(steps_with({}))[1:], UNIFORM, 7),
    (currents_from(steps_with({}))[:5] + [-UNIT] + currents_from(steps_with({}))[6:], UNIFORM, 7),
    ([math.nan] + currents_from(steps_with({}))[1:], UNIFORM, 7),
    (currents_from(steps_with({})), UNIFORM[:15], 7),
    (currents_from(steps_with({})), UNIFORM[:4] + [UNIFORM[3]] + UNIFORM[5:], 7),
    (currents_from(steps_with({})), UNIFORM[::-1], 7),
    (currents_from(steps_with({})), [0.0] + UNIFORM[1:], 7),
    (currents_from(steps_with({})), [math.inf] * 16, 7),
    (currents_from(steps_with({})), UNIFORM, 16),
    (currents_from(steps_with({})), UNIFORM, -1),
    (currents_from(steps_with({})), UNIFORM, 7.0),
    (currents_from(steps_with({})), UNIFORM, True),
], ids=["15 codes", "17 codes", "zero current", "negative current", "nan current", "15 levels", "level repeated",
        "levels falling", "zero level", "infinite levels", "tuned code 16", "tuned code -1", "tuned code float",
        "tuned code boolean"])
def test_code_figures_refuse_impossible_inputs(currents, levels, tuned_code):
    with pytest.raises(MeasureError):
        code_figures(currents, levels, tuned_code)


# Output shares

SHARES = {"ibin": 1, "ibq": 1, "ib1": 2}


def port_currents(departures, units=SHARES):
    return {port: units[port] * UNIT * (1 + departures[port]) for port in departures}


@pytest.mark.parametrize("departures, worst", [
    ({"ibin": 0.02, "ibq": -0.03, "ib1": 0.005}, 3.0),
    ({"ibin": -0.03, "ibq": 0.02, "ib1": 0.005}, 3.0),
    ({"ib1": 0.005, "ibq": 0.02, "ibin": -0.03}, 3.0),
    ({"ibin": 0.03, "ibq": -0.01, "ib1": -0.01}, 3.0),
    ({"ibin": -0.01, "ibq": 0.03, "ib1": -0.01}, 3.0),
], ids=["worst second", "worst first", "worst last in the table", "worst high", "worst high second"])
def test_the_worst_output_is_picked_in_either_order(departures, worst):
    assert output_error(port_currents(departures), SHARES) == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("departure, past", [(0.0101, True), (0.0099, False)])
def test_an_output_just_past_and_just_below_one_percent(departure, past):
    units = {"ibcma": 1, "ibcmb": 1}
    error = output_error(port_currents({"ibcma": departure, "ibcmb": -departure}, units), units)

    assert error == pytest.approx(departure * 100, rel=1e-9)
    assert (error > 1) is past


def test_a_common_scale_of_every_output_is_no_error():
    currents = port_currents({"ibin": 0.04, "ibq": 0.04, "ib1": 0.04})
    assert output_error(currents, SHARES) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("currents, units", [
    ({"ibin": UNIT, "ibq": UNIT}, SHARES),
    ({"ibin": UNIT, "ibq": UNIT, "ib1": 2 * UNIT, "ibfb": UNIT}, SHARES),
    ({"ibin": UNIT, "ibq": 0.0, "ib1": 2 * UNIT}, SHARES),
    ({"ibin": UNIT, "ibq": -UNIT, "ib1": 2 * UNIT}, SHARES),
    ({"ibin": UNIT, "ibq": math.nan, "ib1": 2 * UNIT}, SHARES),
    ({"ibin": UNIT, "ibq": UNIT}, {"ibin": 1, "ibq": 0}),
    ({"ibin": UNIT, "ibq": UNIT}, {"ibin": 1, "ibq": -1}),
    ({}, {}),
], ids=["port missing", "port without units", "zero current", "negative current", "nan current", "zero units",
        "negative units", "no ports"])
def test_output_error_refuses_impossible_inputs(currents, units):
    with pytest.raises(MeasureError):
        output_error(currents, units)


# Power-up

def settling(final, times=TIMES, operating=OPERATING):
    return [operating * final * (1 - math.exp(-time / 5)) for time in times]


@pytest.mark.parametrize("final, figure", [
    (1.03, 3.0), (0.97, 3.0), (1e-9, 100.0), (1.019, 1.9), (0.981, 1.9), (1.021, 2.1), (0.979, 2.1),
], ids=["3 % high", "3 % low", "never starts", "1.9 % high", "1.9 % low", "2.1 % high", "2.1 % low"])
def test_settle_error_of_a_waveform(final, figure):
    error = settle_error(TIMES, settling(final), OPERATING)

    assert error == pytest.approx(figure, abs=1e-4)
    assert (error > 2) is (figure > 2)


@pytest.mark.parametrize("time, counts", [(50, False), (89, False), (90, True), (95, True), (100, True)])
def test_a_spike_counts_only_inside_the_final_tenth(time, counts):
    values = [OPERATING * (1.5 if moment == time else 1.0) for moment in TIMES]
    error = settle_error(TIMES, values, OPERATING)

    assert error == pytest.approx(50.0 if counts else 0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.015, 0.975), (0.975, 1.015)])
def test_the_worst_moment_of_the_final_tenth_in_either_order(first, second):
    values = [OPERATING] * len(TIMES)
    values[92], values[97] = OPERATING * first, OPERATING * second

    assert settle_error(TIMES, values, OPERATING) == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.03, 1.01), (1.01, 1.03)])
def test_the_worst_output_of_a_powerup_in_either_order(first, second):
    columns = {"ibin": settling(first, operating=2 * OPERATING), "ibq": settling(second)}
    error = powerup_error(TIMES, columns, {"ibin": 2 * OPERATING, "ibq": OPERATING})

    assert error == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("final_rows, enough", [([92.5, 95, 97.5, 100], False), ([90, 92.5, 95, 97.5, 100], True)])
def test_the_final_tenth_needs_five_rows(final_rows, enough):
    times = [float(time) for time in range(0, 90, 10)] + final_rows
    values = [OPERATING] * len(times)

    if enough:
        assert settle_error(times, values, OPERATING) == pytest.approx(0.0, abs=1e-12)
    else:
        with pytest.raises(MeasureError, match="4 rows"):
            settle_error(times, values, OPERATING)


@pytest.mark.parametrize("times, values, operating", [
    (TIMES[:50] + [TIMES[49]] + TIMES[51:], [OPERATING] * 101, OPERATING),
    (TIMES[:50] + [TIMES[48]] + TIMES[51:], [OPERATING] * 101, OPERATING),
    (TIMES, [OPERATING] * 100, OPERATING),
    (TIMES, [OPERATING] * 100 + [math.nan], OPERATING),
    (TIMES, [OPERATING] * 101, 0.0),
    (TIMES, [OPERATING] * 101, -OPERATING),
    (TIMES, [OPERATING] * 101, math.nan),
    ([], [], OPERATING),
], ids=["time repeated", "time falls", "a value short", "nan value", "zero operating current",
        "negative operating current", "nan operating current", "no rows"])
def test_settle_error_refuses_impossible_inputs(times, values, operating):
    with pytest.raises(MeasureError):
        settle_error(times, values, operating)


def test_powerup_error_needs_a_waveform_for_every_output():
    with pytest.raises(MeasureError, match="ibq"):
        powerup_error(TIMES, {"ibin": settling(1.0)}, {"ibin": OPERATING, "ibq": OPERATING})


# Run folders

@pytest.fixture(autouse=True)
def no_signoff_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def run_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    (folder / "run.out").rename(folder / "run.log")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} in {path}"
    path.write_text(text.replace(old, new))


def codes_argv(folder):
    return ["codes", "--folder", str(folder), "--design", str(folder / "design.toml")]


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        figures[name] = float(value)
    return figures


def log_figures(path, prefix):
    return [float(value) for value in re.findall(rf"^{prefix}\w* = (\S+)$", path.read_text(), re.M)]


def test_codes_of_the_committed_case(tmp_path, capsys):
    folder = run_case(tmp_path, "codes")
    assert bias_measure.main(codes_argv(folder)) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)

    currents = log_figures(folder / "run.log", "code_")
    ratios = [later / earlier for earlier, later in zip(currents, currents[1:])]
    assert list(figures) == CODE_FIGURES
    assert captured.err == ""
    assert figures["i_tuned_ua"] == pytest.approx(0.9668, rel=1e-9)
    assert figures["i_lowest_ua"] == pytest.approx(0.6445096, rel=1e-9)
    assert figures["i_highest_ua"] == pytest.approx(1.645711, rel=1e-9)
    assert figures["ratio_max"] == pytest.approx(max(ratios), rel=1e-12)
    assert figures["ratio_min"] == pytest.approx(min(ratios), rel=1e-12)
    assert 0.8 < figures["step_least"] < 1 < figures["step_excess"] < 1.1

    # ibcma is 0.4 % above its share, the sum of the shares 14.986 units for 15
    assert figures["outputs_err_pct"] == pytest.approx((1.004 * 15 / 14.986 - 1) * 100, rel=1e-4)


def test_powerup_of_the_committed_case(tmp_path, capsys, monkeypatch):
    folder = run_case(tmp_path, "powerup")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert bias_measure.main(["powerup"]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)

    assert list(figures) == POWERUP_FIGURES
    assert captured.err == ""
    assert figures["powerup_fast_pct"] == pytest.approx(0.3, abs=1e-4)
    assert figures["powerup_slow_pct"] == pytest.approx(0.4, abs=1e-4)


def test_codes_read_the_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    folder = run_case(tmp_path, "codes")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert bias_measure.main(["codes", "--design", str(folder / "design.toml")]) == 0
    assert list(printed(capsys.readouterr().out)) == CODE_FIGURES


def rewrite_rows(path, keep=lambda index, fields: True, change=lambda index, fields: fields):
    lines = path.read_text().splitlines()
    rows = [change(index, line.split()) for index, line in enumerate(lines[1:]) if keep(index, line.split())]
    path.write_text("\n".join([lines[0], *("  ".join(fields) for fields in rows)]) + "\n")


def test_a_powerup_that_never_starts_is_a_figure(tmp_path, capsys):
    folder = run_case(tmp_path, "powerup")
    rewrite_rows(folder / "powerup_slow.txt", change=lambda index, fields: fields[:1] + ["0"] * 6)

    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["powerup_slow_pct"] == pytest.approx(100.0, abs=1e-9)
    assert figures["powerup_fast_pct"] < 2


def test_a_powerup_needs_five_rows_in_the_final_tenth(tmp_path, capsys):
    # rows are 0.25 us apart over 20 us, so the final tenth begins at row 72
    folder = run_case(tmp_path, "powerup")
    rewrite_rows(folder / "powerup_fast.txt", keep=lambda index, fields: index < 68 or index in (73, 75, 77, 79, 80))
    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 0
    capsys.readouterr()

    rewrite_rows(folder / "powerup_fast.txt", keep=lambda index, fields: fields[0] != "1.82500000e-05")
    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "powerup_fast.txt" in captured.err and "4 rows" in captured.err
    assert captured.out == ""


def drop_column(path, name):
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index(name)
    path.write_text("\n".join("  ".join(fields[:index] + fields[index + 1:]) for fields in lines) + "\n")


def append(path, text):
    path.write_text(path.read_text() + text)


def delete_line(path, text):
    edit(path, next(line for line in path.read_text().splitlines() if text in line) + "\n", "")


LEVELS = "levels = [0.65563, 0.69678, 0.74243,"


CODES_FAULTS = {
    "run.log missing": (lambda f: (f / "run.log").unlink(), "run.log is missing"),
    "design missing": (lambda f: (f / "design.toml").unlink(), "design file"),
    "design garbled": (lambda f: edit(f / "design.toml", "[outputs]", "[outputs"), "design.toml"),
    "no outputs table": (lambda f: edit(f / "design.toml", "[outputs]", "[units]"), "[outputs]"),
    "15 levels": (lambda f: edit(f / "design.toml", ", 1.7269]", "]"), "design.toml:5"),
    "level repeated": (lambda f: edit(f / "design.toml", LEVELS, "levels = [0.65563, 0.69678, 0.69678,"),
                       "design.toml:5"),
    "level falls": (lambda f: edit(f / "design.toml", LEVELS, "levels = [0.65563, 0.69678, 0.68,"), "rise"),
    "level zero": (lambda f: edit(f / "design.toml", LEVELS, "levels = [0, 0.69678, 0.74243,"), "code 0 is 0,"),
    "level text": (lambda f: edit(f / "design.toml", LEVELS, 'levels = ["0.65563", 0.69678, 0.74243,'), "code 0"),
    "tuned code 16": (lambda f: edit(f / "design.toml", "tuned_code = 7", "tuned_code = 16"), "design.toml:4"),
    "tuned code -1": (lambda f: edit(f / "design.toml", "tuned_code = 7", "tuned_code = -1"), "tuned_code"),
    "tuned code missing": (lambda f: delete_line(f / "design.toml", "tuned_code"), "no tuned_code"),
    "units zero": (lambda f: edit(f / "design.toml", "IBQ = 1", "IBQ = 0"), "design.toml:10"),
    "code garbled": (lambda f: edit(f / "run.log", "code_03 = 7.648663e-07", "code_03 = 7.648663e-0x"), "code_03"),
    "code nan": (lambda f: edit(f / "run.log", "code_03 = 7.648663e-07", "code_03 = nan"), "code_03"),
    "code infinite": (lambda f: edit(f / "run.log", "code_03 = 7.648663e-07", "code_03 = 1e999"), "code_03"),
    "code twice": (lambda f: append(f / "run.log", "code_03 = 7.648663e-07\n"), "printed again"),
    "output twice": (lambda f: append(f / "run.log", "out_ibq = 9.668000e-07\n"), "printed again"),
    "code missing": (lambda f: delete_line(f / "run.log", "code_12"), "no figure code_12"),
    "output missing": (lambda f: delete_line(f / "run.log", "out_ibq"), "no figure out_ibq"),
    "code zero": (lambda f: edit(f / "run.log", "code_05 = 8.573045e-07", "code_05 = 0.000000e+00"),
                  "not a positive current"),
    "output negative": (lambda f: edit(f / "run.log", "out_ib1 = 4.819498e-06", "out_ib1 = -4.819498e-06"),
                        "not a positive current"),
    "output not in the design": (lambda f: append(f / "run.log", "out_ibx = 9.668000e-07\n"), "out_ibx"),
    "code 16": (lambda f: append(f / "run.log", "code_16 = 1.7e-06\n"), "code_16"),
}


@pytest.mark.parametrize("fault", CODES_FAULTS)
def test_codes_fail_on_a_bad_folder(fault, tmp_path, capsys):
    folder = run_case(tmp_path, "codes")
    make, message = CODES_FAULTS[fault]
    make(folder)

    assert bias_measure.main(codes_argv(folder)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("fault, name", [
    ("code garbled", "code_03"), ("code twice", "code_03"), ("code zero", "code_05")])
def test_codes_name_the_line_at_fault(fault, name, tmp_path, capsys):
    folder = run_case(tmp_path, "codes")
    CODES_FAULTS[fault][0](folder)
    lines = (folder / "run.log").read_text().splitlines()
    number = max(index for index, line in enumerate(lines, 1) if line.startswith(f"{name} = "))

    assert bias_measure.main(codes_argv(folder)) == 1
    assert f"run.log:{number}:" in capsys.readouterr().err


def first_row(path):
    return path.read_text().splitlines()[1]


POWERUP_FAULTS = {
    "run.log missing": (lambda f: (f / "run.log").unlink(), "run.log is missing"),
    "fast waveform missing": (lambda f: (f / "powerup_fast.txt").unlink(), "powerup_fast.txt is missing"),
    "slow waveform missing": (lambda f: (f / "powerup_slow.txt").unlink(), "powerup_slow.txt is missing"),
    "op garbled": (lambda f: edit(f / "run.log", "op_ibq = 9.668000e-07", "op_ibq = 9.668000e-07x"), "op_ibq"),
    "op twice": (lambda f: append(f / "run.log", "op_ibq = 9.668000e-07\n"), "printed again"),
    "op missing": (lambda f: delete_line(f / "run.log", "op_ibq"), "vector ibq has no op_ibq"),
    "no op at all": (lambda f: [delete_line(f / "run.log", "op_") for _ in range(6)], "no operating current"),
    "op zero": (lambda f: edit(f / "run.log", "op_ibq = 9.668000e-07", "op_ibq = 0"), "not a positive current"),
    "op negative": (lambda f: edit(f / "run.log", "op_ib1 = 4.819498e-06", "op_ib1 = -4.819498e-06"),
                    "not a positive current"),
    "op without a vector": (lambda f: append(f / "run.log", "op_ibx = 1e-06\n"), "no vector ibx"),
    "header missing": (lambda f: delete_line(f / "powerup_slow.txt", "time"), "powerup_slow.txt:1"),
    "header without an output": (lambda f: drop_column(f / "powerup_fast.txt", "ibcmb"), "no vector ibcmb"),
    "time not first": (lambda f: edit(f / "powerup_fast.txt", "time            ibin",
                                      "ibin            time"), "not time"),
    "vector named twice": (lambda f: edit(f / "powerup_fast.txt", "ibcma           ibcmb",
                                          "ibcma           ibcma"), "named twice"),
    "row with a missing field": (lambda f: rewrite_rows(f / "powerup_slow.txt",
                                                        change=lambda i, row: row[:-1] if i == 40 else row),
                                 "powerup_slow.txt:42"),
    "row with an extra field": (lambda f: rewrite_rows(f / "powerup_fast.txt",
                                                       change=lambda i, row: row + ["1e-06"] if i == 3 else row),
                                "powerup_fast.txt:5"),
    "value garbled": (lambda f: rewrite_rows(f / "powerup_fast.txt",
                                             change=lambda i, row: row[:2] + ["9.66e-0x"] + row[3:] if i == 77 else row),
                      "powerup_fast.txt:79"),
    "value nan": (lambda f: rewrite_rows(f / "powerup_slow.txt",
                                         change=lambda i, row: row[:3] + ["nan"] + row[4:] if i == 10 else row),
                  "powerup_slow.txt:12"),
    "time repeated": (lambda f: rewrite_rows(f / "powerup_fast.txt",
                                             change=lambda i, row: ["9.75000000e-06"] + row[1:] if i == 40 else row),
                      "powerup_fast.txt:42"),
    "time falls": (lambda f: rewrite_rows(f / "powerup_slow.txt",
                                          change=lambda i, row: ["1.0e-06"] + row[1:] if i == 40 else row),
                   "powerup_slow.txt:42"),
    "no rows": (lambda f: rewrite_rows(f / "powerup_fast.txt", keep=lambda i, row: False), "no rows"),
    "empty waveform": (lambda f: (f / "powerup_slow.txt").write_text(""), "empty"),
}


@pytest.mark.parametrize("fault", POWERUP_FAULTS)
def test_powerup_fails_on_a_bad_folder(fault, tmp_path, capsys):
    folder = run_case(tmp_path, "powerup")
    make, message = POWERUP_FAULTS[fault]
    make(folder)

    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("argv", [["codes", "--design", str(CASES / "codes" / "design.toml")], ["powerup"]],
                         ids=["codes", "powerup"])
def test_no_folder_without_signoff_dir(argv, capsys):
    assert bias_measure.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


@pytest.mark.parametrize("argv", [["codes", "--design", str(CASES / "codes" / "design.toml")], ["powerup"]],
                         ids=["codes", "powerup"])
def test_a_missing_folder_fails(argv, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    assert bias_measure.main(argv) == 1
    assert "gone is missing" in capsys.readouterr().err

    assert bias_measure.main([*argv, "--folder", str(tmp_path / "elsewhere")]) == 1
    assert "elsewhere is missing" in capsys.readouterr().err


def test_the_module_runs_as_the_signoff_post_command(tmp_path):
    codes, powerup = run_case(tmp_path, "codes"), run_case(tmp_path, "powerup")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    def run(argv, folder):
        return subprocess.run([sys.executable, "-m", "cual.bias_measure", *argv], cwd=PROJECT, text=True,
                              capture_output=True, env=environment | {"SIGNOFF_DIR": str(folder)}, timeout=120)

    good = run(["codes", "--design", str(codes / "design.toml")], codes)
    assert good.returncode == 0, good.stderr
    assert list(printed(good.stdout)) == CODE_FIGURES

    good = run(["powerup"], powerup)
    assert good.returncode == 0, good.stderr
    assert list(printed(good.stdout)) == POWERUP_FIGURES

    delete_line(powerup / "run.log", "op_ibfb")
    bad = run(["powerup"], powerup)
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "op_ibfb" in bad.stderr
