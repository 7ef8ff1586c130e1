"""Figures of the biquad trim bench from a run folder: the tuned code, the steps and range, q and supply current."""

import math
import re
import shutil
from pathlib import Path

import pytest

from cual import biquad_measure
from cual.biquad_measure import MeasureError, read_trim, trim_figures, tuned_code
from cual.ngspice import SimulationError

# An invented trim log in the layout that ngspice prints. It is kept as
# run.out because git ignores *.log, and copied to run.log.
CASES = Path(__file__).parent / "cases" / "biquad_measure"

TARGET = 1e7
STEP = 1.022
TRIM_FIGURES = ["code", "f0_err_pct", "step_max_pct", "f0_lowest_hz", "f0_highest_hz", "q_tuned"]
PRINTED = TRIM_FIGURES + ["idd_ua"]
QS = [5.0] * 16


def sweep(first, ratio=STEP):
    return [first * ratio ** code for code in range(16)]


def with_steps(changes, first=8.6e6):
    f0s = [first]
    for code in range(15):
        f0s.append(f0s[-1] * changes.get(code, STEP))
    return f0s


# Tuned code

@pytest.mark.parametrize("below, above, nearest", [
    (0.995e7, 1.012e7, "below"),
    (0.988e7, 1.005e7, "above"),
], ids=["nearer below", "nearer above"])
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_the_code_nearest_the_target_is_tuned(below, above, nearest, rising):
    # one f0 either side of the target, the rest a step or more further off
    f0s = [below / STEP ** (6 - code) for code in range(7)] + [above * STEP ** (code - 7) for code in range(7, 16)]
    if not rising:
        f0s = f0s[::-1]
    code = tuned_code(f0s, TARGET)

    expected = {("below", True): 6, ("above", True): 7, ("below", False): 9, ("above", False): 8}
    assert code == expected[nearest, rising]
    assert f0s[code] == (below if nearest == "below" else above)


@pytest.mark.parametrize("f0s, code", [
    (sweep(0.999e7), 0),
    (sweep(1.001e7, 1 / STEP), 0),
    (sweep(1.001e7 / STEP ** 15), 15),
    (sweep(0.999e7 * STEP ** 15, 1 / STEP), 15),
], ids=["first code below", "first code above", "last code above", "last code below"])
def test_an_end_code_can_be_tuned(f0s, code):
    # the target lies 0.1 % from the end code and a whole step from its neighbour
    assert tuned_code(f0s, TARGET) == code
    assert abs(f0s[code] / TARGET - 1) == pytest.approx(1e-3, rel=1e-9)


@pytest.mark.parametrize("f0s, code", [
    ([0.9e7] + sweep(1.0005e7)[1:], 1),
    (sweep(1.0005e7)[:15][::-1] + [0.9e7], 14),
    (sweep(0.9995e7 / STEP ** 14)[:15] + [1.1e7], 14),
    ([1.1e7] + sweep(0.9995e7 / STEP ** 14)[:15][::-1], 1),
], ids=["nearest above, second code", "nearest above, second last code",
        "nearest below, second last code", "nearest below, second code"])
def test_the_nearest_code_beside_an_end(f0s, code):
    assert tuned_code(f0s, TARGET) == code


@pytest.mark.parametrize("f0s", [
    [7e6] + [9e6] + sweep(1.1e7)[2:],
    [1.1e7 * STEP ** (15 - code) for code in range(14)] + [9e6, 7e6],
    [7e6] * 5 + [9e6] * 11,
    [9e6] * 5 + [7e6] * 11,
], ids=["below then above", "above then below", "rising flats", "falling flats"])
def test_an_exact_tie_tunes_the_lower_code(f0s):
    # 7 and 9 MHz lie exactly 12.5 % either side of 8 MHz
    code = tuned_code(f0s, 8e6)
    assert code == min(index for index, f0 in enumerate(f0s) if f0 in (7e6, 9e6))


@pytest.mark.parametrize("f0s", [
    sweep(0.999e7 / STEP ** 15),
    sweep(0.999e7 / STEP ** 15)[::-1],
    sweep(1.001e7),
    sweep(1.001e7)[::-1],
], ids=["below, rising", "below, falling", "above, rising", "above, falling"])
def test_a_sweep_that_never_crosses_the_target_cannot_tune(f0s):
    with pytest.raises(MeasureError, match="never crosses"):
        tuned_code(f0s, TARGET)
    with pytest.raises(MeasureError, match="never crosses"):
        trim_figures(f0s, QS, TARGET)


RISING_FROM_TARGET = [1e7 * STEP ** code for code in range(16)]
RISING_TO_TARGET = [1e7 / STEP ** (15 - code) for code in range(16)]


@pytest.mark.parametrize("f0s, target, code", [
    (RISING_FROM_TARGET, 1e7, 0),
    (RISING_FROM_TARGET, 1e7 * (1 - 1e-12), None),
    (RISING_TO_TARGET, 1e7, 15),
    (RISING_TO_TARGET, 1e7 * (1 + 1e-12), None),
    (RISING_TO_TARGET[::-1], 1e7, 0),
    (RISING_FROM_TARGET[::-1], 1e7 * (1 - 1e-12), None),
], ids=["on the least f0", "just below the least f0", "on the greatest f0", "just above the greatest f0",
        "on the greatest f0, falling", "just below the least f0, falling"])
def test_a_target_on_and_just_past_the_end_of_the_sweep(f0s, target, code):
    if code is None:
        with pytest.raises(MeasureError, match="never crosses"):
            tuned_code(f0s, target)
    else:
        assert tuned_code(f0s, target) == code


@pytest.mark.parametrize("f0s, target", [
    (sweep(8.6e6)[:15], TARGET),
    (sweep(8.6e6) + [1.2e7], TARGET),
    ([0.0] + sweep(8.6e6)[1:], TARGET),
    (sweep(8.6e6)[:4] + [-1e7] + sweep(8.6e6)[5:], TARGET),
    ([math.nan] + sweep(8.6e6)[1:], TARGET),
    (sweep(8.6e6)[:15] + [math.inf], TARGET),
    (sweep(8.6e6), 0.0),
    (sweep(8.6e6), -1e7),
    (sweep(8.6e6), math.nan),
    (sweep(8.6e6), math.inf),
    (sweep(8.6e6), True),
], ids=["15 codes", "17 codes", "zero f0", "negative f0", "nan f0", "infinite f0", "zero target",
        "negative target", "nan target", "infinite target", "boolean target"])
def test_tuned_code_refuses_impossible_inputs(f0s, target):
    with pytest.raises(MeasureError):
        tuned_code(f0s, target)


# Trim figures

def test_trim_figures_of_a_plain_sweep():
    f0s = sweep(8.6e6)
    qs = [4.8 + 0.02 * code for code in range(16)]
    figures = trim_figures(f0s, qs, TARGET)

    code = min(range(16), key=lambda c: abs(f0s[c] - TARGET))
    assert list(figures) == TRIM_FIGURES
    assert figures["code"] == code == 7
    assert figures["f0_err_pct"] == pytest.approx(abs(8.6e6 * STEP ** 7 / TARGET - 1) * 100, rel=1e-12)
    assert figures["step_max_pct"] == pytest.approx(2.2, rel=1e-9)
    assert figures["f0_lowest_hz"] == 8.6e6
    assert figures["f0_highest_hz"] == f0s[15]
    assert figures["q_tuned"] == qs[7]


@pytest.mark.parametrize("first, second", [(1.031, 1.029), (1.029, 1.031)])
def test_the_largest_step_is_picked_in_either_order(first, second):
    figures = trim_figures(with_steps({3: first, 11: second}), QS, TARGET)
    assert figures["step_max_pct"] == pytest.approx(3.1, rel=1e-9)


# Rising f0

def swapped(f0s, code):
    f0s = list(f0s)
    f0s[code], f0s[code + 1] = f0s[code + 1], f0s[code]
    return f0s


def with_f0(f0s, code, value):
    f0s = list(f0s)
    f0s[code] = value
    return f0s


PLAIN = sweep(8.6e6)


@pytest.mark.parametrize("f0s, code", [
    (swapped(PLAIN, 9), 9),
    (swapped(PLAIN, 1), 1),
    (with_f0(PLAIN, 10, PLAIN[9]), 9),
    (with_f0(PLAIN, 3, PLAIN[2] * (1 - 1e-12)), 2),
    (with_f0(PLAIN, 1, 8.5e6), 0),
    (with_f0(PLAIN, 15, 1.16e7), 14),
], ids=["codes 9 and 10 swapped", "codes 1 and 2 swapped", "flat step", "falling by a hair",
        "fall at the first step", "fall at the last step"])
def test_f0_that_does_not_rise_fails(f0s, code):
    # codes 9 and 10 swapped fall 2.2 %, and the step from code 8 over them is 4.45 %
    with pytest.raises(MeasureError) as raised:
        trim_figures(f0s, QS, TARGET)
    message = str(raised.value)
    assert "f0 does not rise strictly with the code" in message
    assert f"from code {code} ({f0s[code]!r} Hz) to code {code + 1} ({f0s[code + 1]!r} Hz)" in message
    assert message.count("from code") == 1


@pytest.mark.parametrize("f0s", [
    with_f0(PLAIN, 10, PLAIN[9] * (1 + 1e-12)),
    with_f0(PLAIN, 1, PLAIN[0] * (1 + 1e-12)),
    with_f0(PLAIN, 15, PLAIN[14] * (1 + 1e-12)),
], ids=["code 10", "first step", "last step"])
def test_f0_rising_by_a_hair_passes(f0s):
    assert trim_figures(f0s, QS, TARGET)["code"] == 7


@pytest.mark.parametrize("reverse", [False, True], ids=["as given", "reversed"])
def test_a_folded_sweep_names_every_step_that_does_not_rise(reverse):
    # least f0 at code 5, greatest at code 11, neither at an end
    f0s = [9.2e6, 9.0e6, 8.9e6, 8.8e6, 8.7e6, 8.65e6, 8.9e6, 9.4e6, 9.9e6, 1.04e7, 1.09e7, 1.11e7,
           1.10e7, 1.08e7, 1.06e7, 1.05e7]
    if reverse:
        f0s = f0s[::-1]
    with pytest.raises(MeasureError) as raised:
        trim_figures(f0s, QS, TARGET)

    falls = [code for code in range(15) if f0s[code + 1] < f0s[code]]
    assert falls == ([4, 5, 6, 7, 8, 9] if reverse else [0, 1, 2, 3, 4, 11, 12, 13, 14])
    assert re.findall(r"from code (\d+) ", str(raised.value)) == [str(code) for code in falls]


@pytest.mark.parametrize("qs", [
    QS[:15],
    QS + [5.0],
    [0.0] + QS[1:],
    QS[:3] + [-5.0] + QS[4:],
    [math.nan] + QS[1:],
    QS[:15] + [math.inf],
], ids=["15 q", "17 q", "zero q", "negative q", "nan q", "infinite q"])
def test_trim_figures_refuse_impossible_inputs(qs):
    with pytest.raises(MeasureError):
        trim_figures(sweep(8.6e6), qs, TARGET)


def test_the_error_is_a_simulation_error():
    assert issubclass(MeasureError, SimulationError)


# Run folders

def run_case(tmp_path):
    folder = tmp_path / "trim"
    folder.mkdir()
    shutil.copy(CASES / "run.out", folder / "run.log")
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} in {path}"
    path.write_text(text.replace(old, new))


def append(path, text):
    path.write_text(path.read_text() + text)


def delete_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    matching = [line for line in lines if line.startswith(start)]
    assert len(matching) == 1, f"{start!r} in {path}"
    path.write_text("".join(line for line in lines if not line.startswith(start)))


def line_of(path, start, last=False):
    numbers = [number for number, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(start)]
    return numbers[-1] if last else numbers[0]


def printed(output):
    figures = {}
    for line in output.splitlines():
        name, value = re.fullmatch(r"(\w+) = (\S+)", line).groups()
        figures[name] = float(value)
    return figures


def log_values(path, figure):
    return [float(value) for value in re.findall(rf"^{figure}_\d\d = (\S+)$", path.read_text(), re.M)]


def trim_argv(folder, target="1e7"):
    # written with "=", since argparse would take "-1e7" for an option
    return ["trim", f"--f0={target}", "--folder", str(folder)]


def test_the_committed_case_is_marked_invented():
    first = (CASES / "run.out").read_text().splitlines()[0]
    assert first.startswith("Invented example")


def test_read_trim_of_the_committed_case(tmp_path):
    folder = run_case(tmp_path)
    f0s, qs, supply = read_trim(folder / "run.log")

    assert f0s == log_values(folder / "run.log", "f0")
    assert qs == log_values(folder / "run.log", "q")
    assert len(f0s) == len(qs) == 16
    assert f0s[0] == 8.6124e6 and qs[15] == 5.09887
    assert supply.current_ua == 312.43
    assert supply.code == 7
    assert supply.code_line == line_of(folder / "run.log", "idd_code")


def test_trim_of_the_committed_case(tmp_path, capsys, monkeypatch):
    folder = run_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert biquad_measure.main(["trim", "--f0", "1e7"]) == 0
    captured = capsys.readouterr()
    figures = printed(captured.out)

    f0s = log_values(folder / "run.log", "f0")
    steps = [(later / earlier - 1) * 100 for earlier, later in zip(f0s, f0s[1:])]
    assert len(f0s) == 16
    assert list(figures) == PRINTED
    assert captured.err == ""
    assert captured.out.splitlines()[0] == "code = 7"

    # code 7 lies 0.423 % above 10 MHz, code 6 1.7589 % below; code 9 to 10 is the largest step
    assert figures["f0_err_pct"] == pytest.approx(0.423, rel=1e-9)
    assert figures["step_max_pct"] == pytest.approx(max(steps), rel=1e-12)
    assert figures["step_max_pct"] == pytest.approx((1.07598 / 1.04931 - 1) * 100, rel=1e-12)
    assert figures["f0_lowest_hz"] == 8.6124e6
    assert figures["f0_highest_hz"] == 1.20036e7
    assert figures["q_tuned"] == 5.01984
    assert figures["idd_ua"] == 312.43


def test_trim_prints_at_full_precision(tmp_path, capsys):
    folder = run_case(tmp_path)
    assert biquad_measure.main(trim_argv(folder)) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert lines["f0_err_pct"] == repr(abs(1.00423e7 / 1e7 - 1) * 100)


def test_the_folder_option_overrides_signoff_dir(tmp_path, capsys, monkeypatch):
    folder = run_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    assert biquad_measure.main(trim_argv(folder)) == 0
    assert printed(capsys.readouterr().out)["code"] == 7


OTHER_TARGETS = [("8.6124e6", 0), ("1.20036e7", 15), ("1.1e7", 11)]


@pytest.mark.parametrize("target, code", OTHER_TARGETS)
def test_other_targets_of_the_committed_case(target, code, tmp_path, capsys):
    # the bench measured the supply at its own 10 MHz code, so we move idd_code to match
    folder = run_case(tmp_path)
    f0s, _, _ = read_trim(folder / "run.log")
    assert tuned_code(f0s, float(target)) == code

    edit(folder / "run.log", "idd_code = 7", f"idd_code = {code}")
    assert biquad_measure.main(trim_argv(folder, target)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["code"] == code
    assert figures["idd_ua"] == 312.43


@pytest.mark.parametrize("target, code", OTHER_TARGETS)
def test_another_target_than_the_benchs_fails(target, code, tmp_path, capsys):
    folder = run_case(tmp_path)
    number = line_of(folder / "run.log", "idd_code")
    assert biquad_measure.main(trim_argv(folder, target)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"run.log:{number}: the bench measured idd_tuned at idd_code = 7" in captured.err
    assert f"is {code}" in captured.err


@pytest.mark.parametrize("target", ["8.6123e6", "1.20037e7"], ids=["just below", "just above"])
def test_a_target_just_past_the_committed_sweep_fails(target, tmp_path, capsys):
    folder = run_case(tmp_path)
    assert biquad_measure.main(trim_argv(folder, target)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "run.log" in captured.err and "never crosses" in captured.err


def test_other_figures_in_the_log_are_left_alone(tmp_path, capsys):
    folder = run_case(tmp_path)
    append(folder / "run.log", "gain_db = 1.2\ngain_db = 1.3\nmode = ac\nf0 = 1.0e7 Hz\nf0_tuned = 3\nidd = -1\n")
    assert biquad_measure.main(trim_argv(folder)) == 0
    assert printed(capsys.readouterr().out)["code"] == 7


def test_supply_current_at_every_code_is_left_alone(tmp_path, capsys):
    # what the bench printed before it measured the supply once
    folder = run_case(tmp_path)
    append(folder / "run.log", "idd_07 = 3.0e+02\nidd_07 = 2.8l3e+02\nIDD_00 = -1\nidd_16 = 1\nidd_5 = nan\n")
    assert biquad_measure.main(trim_argv(folder)) == 0
    assert printed(capsys.readouterr().out)["idd_ua"] == 312.43


@pytest.mark.parametrize("old, new, name, value", [
    ("q_07 = 5.01984", "Q_07 = 5.01984", "q_tuned", 5.01984),
    ("idd_code = 7", "IDD_CODE = 7", "code", 7),
    ("idd_tuned = 3.124300e+02", "Idd_Tuned = 3.124300e+02", "idd_ua", 312.43),
], ids=["q", "idd_code", "idd_tuned"])
def test_names_are_read_in_any_case(old, new, name, value, tmp_path, capsys):
    folder = run_case(tmp_path)
    edit(folder / "run.log", old, new)
    assert biquad_measure.main(trim_argv(folder)) == 0
    assert printed(capsys.readouterr().out)[name] == value


def test_a_zero_supply_current_is_a_figure(tmp_path, capsys):
    folder = run_case(tmp_path)
    edit(folder / "run.log", "idd_tuned = 3.124300e+02", "idd_tuned = 0.000000e+00")
    assert biquad_measure.main(trim_argv(folder)) == 0
    assert printed(capsys.readouterr().out)["idd_ua"] == 0.0


def test_a_whole_idd_code_in_another_layout_is_read(tmp_path, capsys):
    folder = run_case(tmp_path)
    edit(folder / "run.log", "idd_code = 7", "idd_code = 7.000000e+00")
    assert biquad_measure.main(trim_argv(folder)) == 0
    assert printed(capsys.readouterr().out)["code"] == 7


def swap_f0(folder, code):
    log = folder / "run.log"
    first, second = (re.search(rf"^f0_{c:02d} = (\S+)$", log.read_text(), re.M).group(1) for c in (code, code + 1))
    edit(log, f"f0_{code:02d} = {first}", f"f0_{code:02d} = {second}")
    edit(log, f"f0_{code + 1:02d} = {second}", f"f0_{code + 1:02d} = {first}")


TRIM_FAULTS = {
    "log missing": (lambda f: (f / "run.log").unlink(), "run.log is missing"),
    "log empty": (lambda f: (f / "run.log").write_text(""), "no figure f0_00"),
    "f0 garbled": (lambda f: edit(f / "run.log", "f0_03 = 9.19653E+06", "f0_03 = 9.19653OE+06"), "f0_03"),
    "f0 with a unit": (lambda f: edit(f / "run.log", "f0_03 = 9.19653E+06", "f0_03 = 9.19653E+06 Hz"), "f0_03"),
    "f0 nan": (lambda f: edit(f / "run.log", "f0_03 = 9.19653E+06", "f0_03 = nan"), "f0_03"),
    "f0 infinite": (lambda f: edit(f / "run.log", "f0_03 = 9.19653E+06", "f0_03 = 1e999"), "f0_03"),
    "q garbled": (lambda f: edit(f / "run.log", "q_12 = 5.07265", "q_12 = -"), "q_12"),
    "f0 twice": (lambda f: append(f / "run.log", "f0_03 = 9.19653E+06\n"), "printed again"),
    "q twice": (lambda f: append(f / "run.log", "q_15 = 5.1\n"), "printed again"),
    "f0 missing": (lambda f: delete_line(f / "run.log", "f0_12"), "no figure f0_12"),
    "q missing": (lambda f: delete_line(f / "run.log", "q_00"), "no figure q_00"),
    "codes 9 and 10 swapped": (lambda f: swap_f0(f, 9),
                               "f0 does not rise strictly with the code from code 9 (10759800.0 Hz) "
                               "to code 10 (10493100.0 Hz)"),
    "codes 1 and 2 swapped": (lambda f: swap_f0(f, 1), "from code 1 (8998650.0 Hz) to code 2 (8803120.0 Hz)"),
    "flat step": (lambda f: edit(f / "run.log", "f0_10 = 1.07598E+07", "f0_10 = 1.04931E+07"),
                  "from code 9 (10493100.0 Hz) to code 10 (10493100.0 Hz)"),
    "fall at the first step": (lambda f: edit(f / "run.log", "f0_01 = 8.80312E+06", "f0_01 = 8.6E+06"),
                               "from code 0 (8612400.0 Hz) to code 1 (8600000.0 Hz)"),
    "fall at the last step": (lambda f: edit(f / "run.log", "f0_15 = 1.20036E+07", "f0_15 = 1.17E+07"),
                              "from code 14 (11743900.0 Hz) to code 15 (11700000.0 Hz)"),
    "code 16": (lambda f: append(f / "run.log", "f0_16 = 1.22E+07\n"), "f0_16 is not a code"),
    "code in one digit": (lambda f: append(f / "run.log", "q_5 = 5.0\n"), "q_5 is not a code"),
    "f0 zero": (lambda f: edit(f / "run.log", "f0_05 = 9.61187E+06", "f0_05 = 0"), "f0_05 = 0.0 is not a positive"),
    "f0 negative": (lambda f: edit(f / "run.log", "f0_05 = 9.61187E+06", "f0_05 = -9.61187E+06"),
                    "f0_05 = -9611870.0 is not a positive"),
    "q zero": (lambda f: edit(f / "run.log", "q_07 = 5.01984", "q_07 = 0"), "q_07 = 0.0 is not a positive"),
    "q negative": (lambda f: edit(f / "run.log", "q_02 = 4.95041", "q_02 = -4.95041"), "q_02"),
    "idd_code missing": (lambda f: delete_line(f / "run.log", "idd_code"), "no figure idd_code"),
    "idd_code garbled": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = 7O"),
                         "cannot read the value of 'idd_code'"),
    "idd_code empty": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = "),
                       "cannot read the value of 'idd_code'"),
    "idd_code 16": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = 16"),
                    "idd_code = 16.0 is not a whole number from 0 to 15"),
    "idd_code -1": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = -1"),
                    "idd_code = -1.0 is not a whole number from 0 to 15"),
    "idd_code 7.5": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = 7.5"),
                     "idd_code = 7.5 is not a whole number from 0 to 15"),
    "idd_code nearly whole": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = 7.000001"),
                              "idd_code = 7.000001 is not a whole number"),
    "idd_code twice": (lambda f: append(f / "run.log", "idd_code = 7\n"), "idd_code is printed again"),
    "idd_code twice in another case": (lambda f: append(f / "run.log", "IDD_CODE = 7\n"),
                                       "idd_code is printed again"),
    "idd_code below the tuned code": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = 6"),
                                      "idd_tuned at idd_code = 6, but the code tuned nearest 10000000.0 Hz is 7"),
    "idd_code above the tuned code": (lambda f: edit(f / "run.log", "idd_code = 7", "idd_code = 8"),
                                      "idd_tuned at idd_code = 8, but the code tuned nearest 10000000.0 Hz is 7"),
    "idd_tuned missing": (lambda f: delete_line(f / "run.log", "idd_tuned"), "no figure idd_tuned"),
    "idd_tuned garbled": (lambda f: edit(f / "run.log", "idd_tuned = 3.124300e+02", "idd_tuned = 3.1243OOe+02"),
                          "cannot read the value of 'idd_tuned'"),
    "idd_tuned with a unit": (lambda f: edit(f / "run.log", "idd_tuned = 3.124300e+02",
                                             "idd_tuned = 3.124300e+02 uA"), "idd_tuned"),
    "idd_tuned negative": (lambda f: edit(f / "run.log", "idd_tuned = 3.124300e+02", "idd_tuned = -1.000000e-03"),
                           "idd_tuned = -0.001 is not a finite number of zero or more"),
    "idd_tuned nan": (lambda f: edit(f / "run.log", "idd_tuned = 3.124300e+02", "idd_tuned = nan"), "idd_tuned"),
    "idd_tuned infinite": (lambda f: edit(f / "run.log", "idd_tuned = 3.124300e+02", "idd_tuned = 1e400"),
                           "'idd_tuned' is not finite"),
    "idd_tuned twice": (lambda f: append(f / "run.log", "idd_tuned = 3.124300e+02\n"), "idd_tuned is printed again"),
}


@pytest.mark.parametrize("fault", TRIM_FAULTS)
def test_trim_fails_on_a_bad_log(fault, tmp_path, capsys):
    folder = run_case(tmp_path)
    make, message = TRIM_FAULTS[fault]
    make(folder)

    assert biquad_measure.main(trim_argv(folder)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.mark.parametrize("fault, start", [
    ("f0 garbled", "f0_03"), ("f0 with a unit", "f0_03"), ("f0 infinite", "f0_03"), ("f0 twice", "f0_03"),
    ("q twice", "q_15"), ("code 16", "f0_16"), ("f0 zero", "f0_05"), ("idd_code garbled", "idd_code"),
    ("idd_code 16", "idd_code"), ("idd_code 7.5", "idd_code"), ("idd_code twice in another case", "IDD_CODE"),
    ("idd_code below the tuned code", "idd_code"), ("idd_code above the tuned code", "idd_code"),
    ("idd_tuned garbled", "idd_tuned"), ("idd_tuned negative", "idd_tuned"), ("idd_tuned twice", "idd_tuned")])
def test_trim_names_the_line_at_fault(fault, start, tmp_path, capsys):
    folder = run_case(tmp_path)
    TRIM_FAULTS[fault][0](folder)
    number = line_of(folder / "run.log", start, last=True)

    assert biquad_measure.main(trim_argv(folder)) == 1
    assert f"run.log:{number}:" in capsys.readouterr().err


@pytest.mark.parametrize("target", ["0", "-1e7", "nan", "inf"])
def test_trim_refuses_a_target_that_is_not_positive(target, tmp_path, capsys):
    folder = run_case(tmp_path)
    assert biquad_measure.main(trim_argv(folder, target)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a positive frequency" in captured.err


def test_the_committed_sweep_lies_wholly_above_a_lower_target(tmp_path, capsys):
    folder = run_case(tmp_path)
    assert biquad_measure.main(trim_argv(folder, "5e6")) == 1
    assert "never crosses the target 5000000.0 Hz" in capsys.readouterr().err


# Folders

def test_no_folder_without_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert biquad_measure.main(["trim", "--f0", "1e7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_a_missing_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    assert biquad_measure.main(["trim", "--f0", "1e7"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "gone is missing" in captured.err


def test_a_missing_folder_option_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_case(tmp_path)))
    assert biquad_measure.main(trim_argv(tmp_path / "gone")) == 1
    assert "gone is missing" in capsys.readouterr().err
