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
from cual.bias_measure import (MeasureError, code_figures, output_error, powerup_error, settle_error,
                               settle_start)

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

OPERATING = 1e-6
VDD = 1.8
RAMP = 1e-6
STEP = 0.05e-6
TIMES = [row * STEP for row in range(401)]

# the supply reaches 99.9 % at 0.999 us, so the window opens at 1.999 us, between the rows at 1.95 and 2 us
START = 1.999e-6


def ramp(times=TIMES):
    return [VDD * min(time / RAMP, 1.0) for time in times]


def settling(final, times=TIMES, operating=OPERATING):
    return [operating * final * (1 - math.exp(-time / 0.1e-6)) for time in times]


def starting(reached, times=TIMES, leak=1e-4):
    """Leakage until 0.25 us before reached, then a straight rise to the operating current."""
    rise = 0.25e-6
    return [OPERATING * (leak + (1 - leak) * min(max((time - reached + rise) / rise, 0.0), 1.0)) for time in times]


def test_the_window_opens_one_microsecond_after_the_supply_reaches_its_value():
    assert bias_measure.SETTLE == 1e-6
    assert settle_start(TIMES, ramp()) == pytest.approx(START, rel=1e-9)
    assert settle_start(TIMES, ramp(), settle=0.0) == pytest.approx(0.999e-6, rel=1e-9)


def test_a_row_on_the_threshold_is_the_start():
    supply = [0.0, bias_measure.SUPPLY_REACHED * VDD, VDD, VDD]
    assert settle_start([0.0, 1.0, 2.0, 3.0], supply, settle=0.0) == 1.0


def test_a_supply_that_is_up_from_the_first_row_opens_the_window_at_once():
    assert settle_start(TIMES, [VDD] * len(TIMES)) == pytest.approx(1e-6, rel=1e-12)


def test_the_first_crossing_counts_when_the_supply_overshoots_and_rings():
    # 1.89 V at 1.05 us, down to 1.79 V at 1.5 us, settled at 1.8 V from 2.5 us
    corners = [(0.0, 0.0), (1.05e-6, 1.89), (1.5e-6, 1.79), (2.5e-6, VDD), (TIMES[-1], VDD)]
    supply = []
    for time in TIMES:
        (before, low), (after, high) = next(pair for pair in zip(corners, corners[1:]) if pair[1][0] >= time)
        supply.append(low + (high - low) * (time - before) / (after - before))

    assert min(supply[31:]) < bias_measure.SUPPLY_REACHED * VDD
    assert settle_start(TIMES, supply) == pytest.approx(START, rel=1e-9)


@pytest.mark.parametrize("final, figure", [
    (1.03, 3.0), (0.97, 3.0), (1e-9, 100.0), (1.019, 1.9), (0.981, 1.9), (1.021, 2.1), (0.979, 2.1),
], ids=["3 % high", "3 % low", "never starts", "1.9 % high", "1.9 % low", "2.1 % high", "2.1 % low"])
def test_settle_error_of_a_waveform(final, figure):
    error = settle_error(TIMES, settling(final), OPERATING, START)

    assert error == pytest.approx(figure, abs=1e-4)
    assert (error > 2) is (figure > 2)


@pytest.mark.parametrize("offset, counts", [(-1e-10, False), (0.0, True), (1e-10, True)],
                         ids=["0.1 ns before", "at the start", "0.1 ns after"])
def test_a_spike_counts_from_the_window_start_on(offset, counts):
    spike = settle_start(TIMES, ramp()) + offset
    times = sorted([*TIMES, spike])
    values = [OPERATING * (1.5 if time == spike else 1.0) for time in times]

    start = settle_start(times, ramp(times))
    assert start == settle_start(TIMES, ramp())
    assert settle_error(times, values, OPERATING, start) == pytest.approx(50.0 if counts else 0.0, abs=1e-9)


@pytest.mark.parametrize("row, counts", [(10, False), (20, False), (39, False), (40, True), (200, True), (400, True)],
                         ids=["in the ramp", "ramp end", "1.95 us", "2 us", "10 us", "last row"])
def test_a_spike_on_a_row_counts_only_inside_the_window(row, counts):
    values = [OPERATING * (1.5 if index == row else 1.0) for index in range(len(TIMES))]
    error = settle_error(TIMES, values, OPERATING, settle_start(TIMES, ramp()))

    assert error == pytest.approx(50.0 if counts else 0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.015, 0.975), (0.975, 1.015)])
def test_the_worst_moment_of_the_window_in_either_order(first, second):
    values = [OPERATING] * len(TIMES)
    values[100], values[300] = OPERATING * first, OPERATING * second

    assert settle_error(TIMES, values, OPERATING, START) == pytest.approx(2.5, rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.03, 1.01), (1.01, 1.03)])
def test_the_worst_output_of_a_powerup_in_either_order(first, second):
    columns = {"ibin": settling(first, operating=2 * OPERATING), "ibq": settling(second)}
    error = powerup_error(TIMES, columns, {"ibin": 2 * OPERATING, "ibq": OPERATING}, START)

    assert error == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("delay, passes", [(0.5e-6, True), (3e-6, False)])
def test_a_cell_that_starts_after_the_ramp(delay, passes):
    columns = {"ibin": starting(RAMP), "ibq": starting(RAMP + delay)}
    error = powerup_error(TIMES, columns, {"ibin": OPERATING, "ibq": OPERATING}, settle_start(TIMES, ramp()))

    if passes:
        assert error == pytest.approx(0.0, abs=1e-9)
    else:
        assert error == pytest.approx(99.99, abs=1e-6)
    assert (error < 2) is passes


@pytest.mark.parametrize("rows, enough", [(4, False), (5, True)])
def test_the_window_needs_five_rows(rows, enough):
    # the row at 1.95 us lies before the window and is not counted
    times = TIMES[:40] + [2e-6 + row * 4e-6 for row in range(rows)]
    values = [OPERATING] * len(times)
    start = settle_start(times, ramp(times))

    if enough:
        assert settle_error(times, values, OPERATING, start) == pytest.approx(0.0, abs=1e-12)
    else:
        with pytest.raises(MeasureError, match="4 rows"):
            settle_error(times, values, OPERATING, start)


@pytest.mark.parametrize("offset, message", [(0.0, "1 rows"), (1e-12, "after the last row")])
def test_a_window_that_starts_at_and_past_the_last_row(offset, message):
    with pytest.raises(MeasureError, match=message):
        settle_error(TIMES, [OPERATING] * len(TIMES), OPERATING, TIMES[-1] + offset)


def test_a_run_that_ends_before_the_window_fails():
    times = TIMES[:30]
    with pytest.raises(MeasureError, match="after the last row"):
        settle_error(times, [OPERATING] * len(times), OPERATING, settle_start(times, ramp(times)))


@pytest.mark.parametrize("final", [0.0, -VDD], ids=["zero", "negative"])
def test_a_supply_that_never_rises_fails(final):
    supply = [0.0] * (len(TIMES) - 1) + [final]
    with pytest.raises(MeasureError, match="never rose"):
        settle_start(TIMES, supply)


@pytest.mark.parametrize("times, supply, settle", [
    (TIMES, ramp()[:-1], 1e-6),
    ([], [], 1e-6),
    (TIMES, ramp()[:-1] + [math.nan], 1e-6),
    (TIMES, ramp()[:-1] + [math.inf], 1e-6),
    (TIMES, ramp()[:10] + [math.nan] + ramp()[11:], 1e-6),
    (TIMES[:-1] + [math.nan], ramp(), 1e-6),
    (TIMES[:50] + [TIMES[49]] + TIMES[51:], ramp(), 1e-6),
    (TIMES[:50] + [TIMES[48]] + TIMES[51:], ramp(), 1e-6),
    (TIMES, ramp(), -1e-9),
    (TIMES, ramp(), math.nan),
], ids=["a value short", "no rows", "nan last supply", "infinite last supply", "nan supply", "nan time",
        "time repeated", "time falls", "negative settling", "nan settling"])
def test_settle_start_refuses_impossible_inputs(times, supply, settle):
    with pytest.raises(MeasureError):
        settle_start(times, supply, settle)


@pytest.mark.parametrize("times, values, operating, start", [
    (TIMES[:50] + [TIMES[49]] + TIMES[51:], [OPERATING] * 401, OPERATING, START),
    (TIMES[:50] + [TIMES[48]] + TIMES[51:], [OPERATING] * 401, OPERATING, START),
    (TIMES, [OPERATING] * 400, OPERATING, START),
    (TIMES, [OPERATING] * 400 + [math.nan], OPERATING, START),
    (TIMES, [OPERATING] * 401, 0.0, START),
    (TIMES, [OPERATING] * 401, -OPERATING, START),
    (TIMES, [OPERATING] * 401, math.nan, START),
    (TIMES, [OPERATING] * 401, OPERATING, math.nan),
    ([], [], OPERATING, START),
], ids=["time repeated", "time falls", "a value short", "nan value", "zero operating current",
        "negative operating current", "nan operating current", "nan start", "no rows"])
def test_settle_error_refuses_impossible_inputs(times, values, operating, start):
    with pytest.raises(MeasureError):
        settle_error(times, values, operating, start)


def test_powerup_error_needs_a_waveform_for_every_output():
    with pytest.raises(MeasureError, match="ibq"):
        powerup_error(TIMES, {"ibin": settling(1.0)}, {"ibin": OPERATING, "ibq": OPERATING}, START)


def test_powerup_error_needs_an_output():
    with pytest.raises(MeasureError, match="no outputs"):
        powerup_error(TIMES, {"ibin": settling(1.0)}, {}, START)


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

    # ibcmb is still 0.35 % high at 2 us, the first row of the window, and 0.1 % low at the end
    assert figures["powerup_fast_pct"] == pytest.approx(0.35, abs=1e-4)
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


def currents_from_row(fields, value):
    return fields[:1] + [value] * 6 + fields[7:]


def test_a_powerup_that_never_starts_is_a_figure(tmp_path, capsys):
    folder = run_case(tmp_path, "powerup")
    rewrite_rows(folder / "powerup_slow.txt", change=lambda index, fields: currents_from_row(fields, "0"))

    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["powerup_slow_pct"] == pytest.approx(100.0, abs=1e-9)
    assert figures["powerup_fast_pct"] < 2


def test_a_powerup_that_starts_3_us_late_is_a_figure(tmp_path, capsys):
    # no current until 4 us, 3 us after the ramp ends, and exactly the operating currents after
    folder = run_case(tmp_path, "powerup")
    operating = [line.split(" = ")[1] for line in (folder / "run.log").read_text().splitlines()
                 if line.startswith("op_")]

    def late(index, fields):
        return currents_from_row(fields, "0") if float(fields[0]) < 4e-6 else fields[:1] + operating + fields[7:]

    rewrite_rows(folder / "powerup_fast.txt", change=late)
    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["powerup_fast_pct"] == pytest.approx(100.0, abs=1e-9)
    assert figures["powerup_slow_pct"] < 2


def test_a_powerup_needs_five_rows_in_the_window(tmp_path, capsys):
    # rows are 0.25 us apart and the window opens at 1.999 us, so row 7 at 1.75 us is not counted
    folder = run_case(tmp_path, "powerup")
    rewrite_rows(folder / "powerup_fast.txt", keep=lambda index, fields: index < 8 or index in (20, 40, 60, 79, 80))
    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 0
    capsys.readouterr()

    rewrite_rows(folder / "powerup_fast.txt", keep=lambda index, fields: fields[0] != "1.97500000e-05")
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
    "supply missing": (lambda f: drop_column(f / "powerup_fast.txt", "supply"), "powerup_fast.txt:1: no vector supply"),
    "supply never rises": (lambda f: rewrite_rows(f / "powerup_slow.txt", change=lambda i, row: row[:-1] + ["0"]),
                           "powerup_slow.txt: the supply ends at 0"),
    "op for the supply": (lambda f: append(f / "run.log", "op_supply = 1.8\n"), "op_supply names the supply"),
    "run ends before the window": (lambda f: rewrite_rows(f / "powerup_fast.txt", keep=lambda i, row: i < 7),
                                   "after the last row"),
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


def set_operating(folder, name, value):
    log = folder / "run.log"
    lines = [f"op_{name} = {value}" if line.startswith(f"op_{name} = ") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("value, from_runs", [("9.9e-08", True), ("1.01e-07", False)])
def test_an_operating_current_just_under_the_least_gives_way_to_the_runs(tmp_path, capsys, value, from_runs):
    # the committed runs end at the operating currents, so a figure near 0 means they stood in
    folder = run_case(tmp_path, "powerup")
    set_operating(folder, "ibq", value)

    assert bias_measure.main(["powerup", "--least", "1e-7", "--folder", str(folder)]) == 0
    figures = printed(capsys.readouterr().out)
    assert (figures["powerup_fast_pct"] < 2) is from_runs


def test_an_output_that_never_ran_anywhere_fails(tmp_path, capsys):
    folder = run_case(tmp_path, "powerup")
    set_operating(folder, "ibq", "2.5e-10")
    for name in ("powerup_fast.txt", "powerup_slow.txt"):
        rewrite_rows(folder / name, change=lambda index, fields: fields[:2] + ["1e-10"] + fields[3:])

    assert bias_measure.main(["powerup", "--least", "1e-7", "--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "op_ibq" in captured.err and "never ran" in captured.err


@pytest.mark.parametrize("fast, slow", [(1.0e-6, 0.5e-6), (0.5e-6, 1.0e-6)])
def test_the_largest_final_current_stands_in_either_order(fast, slow):
    running = bias_measure.running_currents({"ibq": 1e-10}, [{"ibq": fast}, {"ibq": slow}], 1e-7)
    assert running == {"ibq": 1.0e-6}


def test_an_operating_current_at_or_over_the_least_is_kept():
    running = bias_measure.running_currents({"ibq": 1e-7}, [{"ibq": 1e-6}, {"ibq": 1e-6}], 1e-7)
    assert running == {"ibq": 1e-7}


def test_without_a_least_a_tiny_operating_current_is_judged(tmp_path, capsys):
    folder = run_case(tmp_path, "powerup")
    set_operating(folder, "ibq", "2.5e-10")

    assert bias_measure.main(["powerup", "--folder", str(folder)]) == 0
    assert printed(capsys.readouterr().out)["powerup_fast_pct"] > 2


# Code changes while the cell runs

HOLD = 20e-6
SETTLE = 5e-6
EDGE = 1e-9


def at(time):
    return round(time * 1e12) / 1e12


def held_codes(codes, first=1e-6, hold=HOLD, rows=20):
    """Rows of a code sequence: each code held for hold after a 1 ns edge, with rows spread over the hold."""
    times, values = [0.0], [float(codes[0])]
    for index, (before, after) in enumerate(zip(codes, codes[1:])):
        start = first + index * hold
        times += [at(start), at(start + EDGE / 2)]
        values += [float(before), (before + after) / 2]
        times += [at(start + EDGE + hold * row / rows) for row in range(rows)]
        values += [float(after)] * rows
    times.append(at(first + (len(codes) - 1) * hold))
    values.append(float(codes[-1]))
    return times, values


OPERATING_AT = {0: {"ibq": 0.6e-6, "ib1": 3e-6}, 8: {"ibq": 1.0e-6, "ib1": 5e-6}, 15: {"ibq": 1.6e-6, "ib1": 8e-6}}


def outputs_after(times, codes, departures=None):
    """Each output at its held code's operating current, times 1 + departure at the rows that departures name."""
    departures = departures or {}
    columns = {name: [] for name in ("ibq", "ib1")}
    for time, code in zip(times, codes):
        held = round(code) if code == round(code) else None
        for name, values in columns.items():
            base = OPERATING_AT[held][name] if held is not None else 0.0
            values.append(base * (1 + departures.get((name, time), 0.0)))
    return columns


def figures_of(codes, departures=None, **window):
    times, values = held_codes(codes)
    return bias_measure.change_figures(times, values, outputs_after(times, values, departures), OPERATING_AT,
                                       **window)


def test_a_change_starts_at_the_last_row_of_the_code_before_it():
    times, codes = held_codes([0, 15, 8])
    steps = bias_measure.code_steps(times, codes)

    assert steps == [bias_measure.Step(1e-6, 0, 15, at(1e-6 + EDGE)), bias_measure.Step(21e-6, 15, 8, at(21e-6 + EDGE))]


def test_a_row_that_passes_a_whole_code_on_the_edge_is_not_held():
    times = [0.0, 1e-6, 1.0003e-6, 1.0006e-6, 1.001e-6, 2e-6, 21e-6]
    codes = [0.0, 0.0, 5.0, 10.0, 15.0, 15.0, 15.0]
    assert bias_measure.code_steps(times, codes) == [bias_measure.Step(1e-6, 0, 15, 1.001e-6)]


def test_a_code_printed_a_digit_off_is_still_held():
    times = [0.0, 1e-6, 1.0005e-6, 1.001e-6, 21e-6]
    codes = [7.0, 7.0000000001, 11.0, 15.0, 14.9999999999]
    assert bias_measure.code_steps(times, codes) == [bias_measure.Step(1e-6, 7, 15, 1.001e-6)]


@pytest.mark.parametrize("codes, message", [
    ([0.5, 0.5, 1.5, 2.5], "never held"),
    ([16.0, 16.0, 16.0], "never held"),
    ([-1.0, -1.0], "never held"),
], ids=["between codes", "code 16", "code -1"])
def test_a_code_that_is_never_held_fails(codes, message):
    with pytest.raises(MeasureError, match=message):
        bias_measure.code_steps([row * 1e-6 for row in range(len(codes))], codes)


def test_a_change_that_returns_to_its_code_without_a_hold_fails():
    times = [0.0, 1e-6, 1.0005e-6, 1.001e-6, 2e-6]
    with pytest.raises(MeasureError, match="comes back"):
        bias_measure.code_steps(times, [3.0, 3.0, 7.5, 3.0, 3.0])


@pytest.mark.parametrize("tail", [[7.5], [7.5, 15.0]], ids=["mid edge", "one row of the new code"])
def test_a_run_that_ends_during_a_change_fails(tail):
    times = [row * 1e-6 for row in range(3 + len(tail))]
    with pytest.raises(MeasureError, match="ends during a change"):
        bias_measure.code_steps(times, [0.0, 0.0, 0.0, *tail])


@pytest.mark.parametrize("departure", [0.0201, 0.0199, -0.0201, -0.0199],
                         ids=["2.01 % high", "1.99 % high", "2.01 % low", "1.99 % low"])
def test_the_figure_is_the_departure_either_side_of_two_percent(departure):
    times, _ = held_codes([0, 15])
    figures = figures_of([0, 15], {("ibq", times[-1]): departure})

    assert figures["code_change_pct"] == pytest.approx(abs(departure) * 100, rel=1e-9)
    assert figures["change_00_15_pct"] == figures["code_change_pct"]


@pytest.mark.parametrize("first, second", [(0.03, 0.01), (0.01, 0.03)])
def test_the_worst_output_in_either_order(first, second):
    times, _ = held_codes([0, 15])
    departures = {("ibq", times[-1]): first, ("ib1", times[-1]): -second}
    assert figures_of([0, 15], departures)["code_change_pct"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.04, 0.01), (0.01, 0.04)])
def test_the_worst_change_in_either_order(first, second):
    times, _ = held_codes([0, 15, 8])
    figures = figures_of([0, 15, 8], {("ib1", 21e-6): first, ("ibq", times[-1]): second})

    assert figures["change_00_15_pct"] == pytest.approx(first * 100, rel=1e-9)
    assert figures["change_15_08_pct"] == pytest.approx(second * 100, rel=1e-9)
    assert figures["code_change_pct"] == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.015, 0.025), (0.025, 0.015)])
def test_the_worst_moment_of_a_window_in_either_order(first, second):
    times, _ = held_codes([0, 15])
    departures = {("ibq", times[-15]): first, ("ibq", times[-5]): -second}
    assert figures_of([0, 15], departures)["code_change_pct"] == pytest.approx(2.5, rel=1e-9)


def test_a_change_that_comes_again_keeps_its_worst():
    times, _ = held_codes([0, 15, 0, 15])
    figures = figures_of([0, 15, 0, 15], {("ibq", 21e-6): 0.03, ("ibq", times[-1]): 0.01})

    assert figures["change_00_15_pct"] == pytest.approx(3.0, rel=1e-9)
    assert list(figures) == ["change_00_15_pct", "change_15_00_pct", "code_change_pct"]


@pytest.mark.parametrize("offset, counts", [(-1e-6, False), (0.0, True), (1e-6, True), (15e-6, True)],
                         ids=["1 us before the window", "as it opens", "1 us into it", "its last us"])
def test_a_dip_counts_from_the_window_on(offset, counts):
    # the rows lie 1 us apart from 1.001 us, so the window of the change at 1 us opens on none of them
    times, codes = held_codes([0, 15])
    opens = 1e-6 + SETTLE
    dip = at(opens + offset)
    times, codes = sorted({*times, dip}), None
    codes = [0.0 if time <= 1e-6 else (7.5 if time < 1.001e-6 else 15.0) for time in times]
    columns = outputs_after(times, codes, {("ibq", dip): -0.5})

    figure = bias_measure.change_figures(times, codes, columns, OPERATING_AT)["code_change_pct"]
    assert figure == pytest.approx(50.0 if counts else 0.0, abs=1e-9)


def test_a_run_that_ends_short_of_the_hold_fails():
    times, codes = held_codes([0, 15])
    times, codes = times[:-1], codes[:-1]
    with pytest.raises(MeasureError, match="the run ends"):
        bias_measure.change_figures(times, codes, outputs_after(times, codes), OPERATING_AT)


def test_a_change_that_comes_before_the_hold_is_over_fails():
    times, codes = held_codes([0, 15, 8], hold=10e-6)
    with pytest.raises(MeasureError, match="changes again"):
        bias_measure.change_figures(times, codes, outputs_after(times, codes), OPERATING_AT)


def test_a_window_that_opens_before_the_new_code_is_held_fails():
    with pytest.raises(MeasureError, match="before the code is held"):
        figures_of([0, 15], settle=0.1e-9)


@pytest.mark.parametrize("rows, enough", [(4, False), (5, True)])
def test_a_window_needs_five_rows(rows, enough):
    times = [0.0, 1e-6, 1.0005e-6, 1.001e-6] + [at(6e-6 + (row + 1) * 14e-6 / (rows + 1)) for row in range(rows)]
    times.append(21e-6)
    codes = [0.0, 0.0, 7.5] + [15.0] * (len(times) - 3)
    columns = outputs_after(times, codes)
    if enough:
        assert bias_measure.change_figures(times, codes, columns, OPERATING_AT)["code_change_pct"] == 0.0
    else:
        with pytest.raises(MeasureError, match="4 rows"):
            bias_measure.change_figures(times, codes, columns, OPERATING_AT)


def test_a_change_that_never_comes_fails():
    times = [row * 1e-6 for row in range(30)]
    codes = [15.0] * 30
    with pytest.raises(MeasureError, match="never changes"):
        bias_measure.change_figures(times, codes, outputs_after(times, codes), OPERATING_AT)


@pytest.mark.parametrize("operating, message", [
    ({0: OPERATING_AT[0]}, "no operating currents at code 15"),
    ({0: OPERATING_AT[0], 15: {"ibq": 1.6e-6}}, "no operating current of ib1 at code 15"),
    ({0: OPERATING_AT[0], 15: {"ibq": 1.6e-6, "ib1": 0.0}}, "ib1 after the change"),
    ({0: OPERATING_AT[0], 15: {"ibq": 1.6e-6, "ib1": -8e-6}}, "ib1 after the change"),
    ({0: OPERATING_AT[0], 15: {"ibq": 1.6e-6, "ib1": math.nan}}, "ib1 after the change"),
], ids=["no code", "no output", "zero", "negative", "nan"])
def test_change_figures_need_the_new_code_operating_currents(operating, message):
    times, codes = held_codes([0, 15])
    with pytest.raises(MeasureError, match=message):
        bias_measure.change_figures(times, codes, outputs_after(times, codes), operating)


@pytest.mark.parametrize("window", [{"hold": 0.0}, {"hold": -1e-6}, {"hold": math.nan}, {"settle": -1e-6},
                                    {"settle": math.nan}, {"settle": HOLD}],
                         ids=["zero hold", "negative hold", "nan hold", "negative settle", "nan settle",
                              "settle as long as the hold"])
def test_a_window_that_is_not_one_fails(window):
    with pytest.raises(MeasureError, match="hold|settling"):
        figures_of([0, 15], **window)


def test_change_figures_need_an_output():
    times, codes = held_codes([0, 15])
    with pytest.raises(MeasureError, match="no outputs"):
        bias_measure.change_figures(times, codes, {}, OPERATING_AT)


CODE_CHANGE_FIGURES = ["change_00_15_pct", "change_15_08_pct", "code_change_pct"]


def change_argv(folder):
    return ["code-change", "--folder", str(folder), "--design", str(folder / "design.toml")]


def test_code_change_of_the_committed_case(tmp_path, capsys, monkeypatch):
    folder = run_case(tmp_path, "code_change")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert bias_measure.main(["code-change", "--design", str(folder / "design.toml"), "--least", "1e-7"]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)

    # ibq is 0.25 % high through the window of the change to 15 and 0.5 % at its end; both outputs are 0.2 %
    # low through the window of the change to 8 and 0.3 % at its end. The 1 % dip at 22 us lies before it.
    assert list(figures) == CODE_CHANGE_FIGURES
    assert captured.err == ""
    assert figures["change_00_15_pct"] == pytest.approx(0.5, abs=1e-9)
    assert figures["change_15_08_pct"] == pytest.approx(0.3, abs=1e-9)
    assert figures["code_change_pct"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("value, fails", [("9.9e-08", True), ("1.01e-07", False)])
def test_an_operating_current_just_under_the_least_fails(tmp_path, capsys, value, fails):
    folder = run_case(tmp_path, "code_change")
    edit(folder / "run.log", "op_ibq_00 = 6.000000E-07", f"op_ibq_00 = {value}")

    assert bias_measure.main([*change_argv(folder), "--least", "1e-7"]) == (1 if fails else 0)
    captured = capsys.readouterr()
    assert ("op_ibq_00" in captured.err) is fails


CHANGE_FAULTS = {
    "run.log missing": (lambda f: (f / "run.log").unlink(), "run.log is missing"),
    "design missing": (lambda f: (f / "design.toml").unlink(), "design file"),
    "waveform missing": (lambda f: (f / "code_change.txt").unlink(), "code_change.txt is missing"),
    "no op at all": (lambda f: [delete_line(f / "run.log", "op_") for _ in range(6)], "no operating current"),
    "op garbled": (lambda f: edit(f / "run.log", "op_ibq_15 = 1.600000E-06", "op_ibq_15 = 1.6E-0x"), "op_ibq_15"),
    "op twice": (lambda f: append(f / "run.log", "op_ibq_15 = 1.6e-06\n"), "printed again"),
    "op of code 16": (lambda f: append(f / "run.log", "op_ibq_16 = 1.6e-06\n"), "op_ibq_16"),
    "op without a code": (lambda f: append(f / "run.log", "op_ibq = 1.6e-06\n"), "op_ibq is not"),
    "op of no output": (lambda f: append(f / "run.log", "op_ibx_15 = 1e-06\n"), "op_ibx_15 is not"),
    "op of an output missing": (lambda f: delete_line(f / "run.log", "op_ib1_08"),
                                "no operating current of ib1 at code 8"),
    "op not rising": (lambda f: edit(f / "run.log", "op_ib1_15 = 8.000000E-06", "op_ib1_15 = 4.000000E-06"),
                      "ib1 carries 4e-06 A at code 15, no more than 5e-06 A at code 8"),
    "op swapped": (lambda f: edit(f / "run.log", "op_ibq_08 = 1.000000E-06", "op_ibq_08 = 6.000000E-07"),
                   "ibq carries 6e-07 A at code 8"),
    "changes missing": (lambda f: delete_line(f / "run.log", "changes ="), "no figure changes"),
    "changes more than found": (lambda f: edit(f / "run.log", "changes = 2", "changes = 3"),
                                "2 changes of the code, where"),
    "output not in the design": (lambda f: edit(f / "design.toml", "IB1 = 5", "IBFB = 5"), "op_ib1_00 is not"),
    "vector of no output": (lambda f: edit(f / "code_change.txt", "ib1\n", "ibx\n"), "vector ibx is not"),
    "output without a vector": (lambda f: drop_column(f / "code_change.txt", "ib1"), "no vector ib1"),
    "code missing": (lambda f: drop_column(f / "code_change.txt", "code"), "no vector code"),
    "value garbled": (lambda f: rewrite_rows(f / "code_change.txt",
                                             change=lambda i, row: row[:2] + ["1.6e-0x"] + row[3:] if i == 7 else row),
                      "code_change.txt:9"),
    "time falls": (lambda f: rewrite_rows(f / "code_change.txt",
                                          change=lambda i, row: ["1.0e-06"] + row[1:] if i == 10 else row),
                   "code_change.txt:12"),
    "run ends early": (lambda f: rewrite_rows(f / "code_change.txt", keep=lambda i, row: i < 26), "the run ends"),
    "run ends on the last edge": (lambda f: rewrite_rows(f / "code_change.txt", keep=lambda i, row: i < 17),
                                  "ends during a change"),
    "run ends before the last change": (lambda f: rewrite_rows(f / "code_change.txt", keep=lambda i, row: i < 16),
                                        "1 changes of the code, where"),
    "empty waveform": (lambda f: (f / "code_change.txt").write_text(""), "empty"),
}


@pytest.mark.parametrize("fault", CHANGE_FAULTS)
def test_code_change_fails_on_a_bad_folder(fault, tmp_path, capsys):
    folder = run_case(tmp_path, "code_change")
    make, message = CHANGE_FAULTS[fault]
    make(folder)

    assert bias_measure.main(change_argv(folder)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
