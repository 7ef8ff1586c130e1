"""THD from a waveform and from a run folder, and against ngspice's own fourier analysis."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from cual import ngspice, thd
from cual.thd import ThdError, distortion, harmonics, thd_percent, window

PROJECT = Path(__file__).resolve().parents[1]

# An invented run folder: the log is kept as run.out because git ignores *.log
CASES = Path(__file__).parent / "cases" / "thd"

FREQUENCY = 10e6
PERIOD = 1 / FREQUENCY
CYCLES = 10
AMPLITUDE = 0.12
FIGURES = ["thd_pct", "fundamental_mv"]


def jittered_times(periods, points, seed):
    """A grid of about `points` rows a period whose steps vary from 0.5 to 1.5 times the mean."""
    rng = numpy.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, int(periods * points))
    steps *= periods * PERIOD / steps.sum()
    return numpy.concatenate([[0.0], numpy.cumsum(steps)])


def tone(times, amplitude=AMPLITUDE, parts=(), offset=0.0):
    """A sine at FREQUENCY plus harmonics given as (order, fraction of the fundamental, phase)."""
    omega = 2 * math.pi * FREQUENCY
    values = offset + amplitude * numpy.sin(omega * times + 0.3)
    for order, fraction, phase in parts:
        values = values + fraction * amplitude * numpy.sin(order * omega * times + phase)
    return values


# Harmonics

def test_a_pure_sine_has_no_distortion():
    times = jittered_times(12, 400, seed=1)
    figures = distortion(times, tone(times), FREQUENCY, CYCLES)

    assert figures["thd_pct"] < 1e-3
    assert figures["fundamental_mv"] == pytest.approx(AMPLITUDE * 1e3, rel=1e-4)


@pytest.mark.parametrize("parts", [[(3, 0.01, 1.1)], [(2, 0.006, 0.4), (3, 0.008, 2.0)]],
                         ids=["third", "second and third"])
def test_a_known_distortion_of_one_percent_on_an_uneven_grid(parts):
    times = jittered_times(12, 100, seed=2)

    assert thd_percent(times, tone(times, parts=parts), FREQUENCY, CYCLES) == pytest.approx(1.0, rel=0.05)


def test_each_harmonic_is_read_in_its_own_place():
    times = jittered_times(12, 200, seed=3)
    parts = [(2, 0.006, 0.4), (3, 0.008, 2.0), (7, 0.002, 0.9)]
    amplitudes = harmonics(times, tone(times, parts=parts), FREQUENCY, CYCLES)

    expected = [AMPLITUDE] + [0.0] * 8
    for order, fraction, _ in parts:
        expected[order - 1] = fraction * AMPLITUDE
    assert len(amplitudes) == 9
    assert amplitudes == pytest.approx(expected, rel=0.02, abs=1e-5 * AMPLITUDE)


def test_harmonics_above_the_ninth_do_not_count():
    times = jittered_times(12, 400, seed=4)

    assert thd_percent(times, tone(times, parts=[(10, 0.05, 0.0)]), FREQUENCY, CYCLES) < 2e-3


def test_a_dc_offset_changes_nothing():
    times = jittered_times(12, 100, seed=5)
    parts = [(3, 0.01, 1.1)]
    plain = distortion(times, tone(times, parts=parts), FREQUENCY, CYCLES)
    shifted = distortion(times, tone(times, parts=parts, offset=0.9), FREQUENCY, CYCLES)

    assert shifted["thd_pct"] == pytest.approx(plain["thd_pct"], rel=1e-6)
    assert shifted["fundamental_mv"] == pytest.approx(plain["fundamental_mv"], rel=1e-6)


def burst_before(times, values, end):
    """The waveform with a second harmonic as large as the fundamental added to every row before `end`."""
    omega = 2 * math.pi * FREQUENCY
    return values + numpy.where(times < end, AMPLITUDE * numpy.sin(2 * omega * times), 0.0)


def test_only_the_last_periods_count():
    times = jittered_times(14.3, 100, seed=6)
    clean = tone(times, parts=[(3, 0.01, 1.1)])
    start = times[-1] - CYCLES * PERIOD
    distorted = burst_before(times, clean, start - 0.05 * PERIOD)

    assert thd_percent(times, distorted, FREQUENCY, CYCLES) == pytest.approx(
        thd_percent(times, clean, FREQUENCY, CYCLES), rel=1e-12)
    assert thd_percent(times, distorted, FREQUENCY, CYCLES + 1) > 3


def test_a_burst_just_inside_the_window_counts():
    times = jittered_times(14.3, 100, seed=6)
    clean = tone(times, parts=[(3, 0.01, 1.1)])
    start = times[-1] - CYCLES * PERIOD
    distorted = burst_before(times, clean, start + 0.1 * PERIOD)

    assert abs(thd_percent(times, distorted, FREQUENCY, CYCLES) - thd_percent(times, clean, FREQUENCY, CYCLES)) > 0.1


def test_the_window_ends_at_the_last_row():
    times = jittered_times(14.3, 100, seed=7)
    start, end, _ = window(times, FREQUENCY, CYCLES)

    assert end == times[-1]
    assert start == pytest.approx(times[-1] - CYCLES * PERIOD, rel=1e-12)


# Limits

def exact_periods(periods, points=64):
    return numpy.linspace(0, periods * PERIOD, round(periods * points) + 1)


def test_exactly_the_cycles_are_enough():
    times = exact_periods(CYCLES)

    assert thd_percent(times, tone(times), FREQUENCY, CYCLES) < 1e-3


def test_a_little_less_than_the_cycles_fails():
    times = exact_periods(CYCLES - 0.01)

    with pytest.raises(ThdError, match=r"spans 9\.99 periods of 1e\+07 Hz, 10 needed"):
        thd_percent(times, tone(times), FREQUENCY, CYCLES)


def sixteen_a_period(dropped=None):
    """Exactly 16 rows a period over the last CYCLES periods, with rows before them off its grid."""
    step = PERIOD / 16
    end = 2 * CYCLES * PERIOD
    inside = [end - index * step for index in range(16 * CYCLES)]
    before = [end - CYCLES * PERIOD - (index + 0.3) * step for index in range(32)]
    if dropped is not None:
        del inside[dropped]
    return numpy.array(sorted(inside + before))


def test_sixteen_rows_a_period_are_enough():
    times = sixteen_a_period()

    assert window(times, FREQUENCY, CYCLES)[2] == 16
    thd_percent(times, tone(times), FREQUENCY, CYCLES)


def test_one_row_fewer_is_too_coarse():
    times = sixteen_a_period(dropped=50)

    with pytest.raises(ThdError, match=r"15\.9 rows a period .* at least 16"):
        thd_percent(times, tone(times), FREQUENCY, CYCLES)


@pytest.mark.parametrize("values", [lambda times: numpy.zeros(len(times)),
                                    lambda times: numpy.full(len(times), 0.3)], ids=["zero", "constant"])
def test_no_fundamental_fails(values):
    times = jittered_times(12, 100, seed=8)

    with pytest.raises(ThdError, match="fundamental .* is zero"):
        distortion(times, values(times), FREQUENCY, CYCLES)


@pytest.mark.parametrize("amplitude, readable", [(2e-12, True), (0.5e-12, False)])
def test_a_fundamental_against_a_large_offset_is_zero_under_a_millionth_of_a_millionth(amplitude, readable):
    times = exact_periods(CYCLES)
    values = tone(times, amplitude=amplitude, offset=1.0)

    if readable:
        figures = distortion(times, values, FREQUENCY, CYCLES)
        assert figures["fundamental_mv"] == pytest.approx(amplitude * 1e3, rel=0.01)
    else:
        with pytest.raises(ThdError, match="fundamental .* is zero"):
            distortion(times, values, FREQUENCY, CYCLES)


def test_a_tiny_fundamental_is_still_read():
    times = jittered_times(12, 100, seed=8)
    values = tone(times, amplitude=1e-9, parts=[(3, 0.01, 1.1)])

    assert thd_percent(times, values, FREQUENCY, CYCLES) == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("count, readable", [(31, True), (32, False), (1, True), (0, False)])
def test_the_harmonics_read_stay_under_half_the_grid(count, readable):
    times = exact_periods(CYCLES)

    if readable:
        assert len(harmonics(times, tone(times), FREQUENCY, CYCLES, count)) == count
    else:
        with pytest.raises(ThdError, match="between 1 and 31"):
            harmonics(times, tone(times), FREQUENCY, CYCLES, count)


@pytest.mark.parametrize("frequency", [0.0, -1e7, math.nan, math.inf])
def test_a_frequency_that_is_not_positive_fails(frequency):
    times = jittered_times(12, 100, seed=9)

    with pytest.raises(ThdError, match="not a positive frequency"):
        harmonics(times, tone(times), frequency, CYCLES)


@pytest.mark.parametrize("cycles", [0, -1, 2.5, True])
def test_cycles_that_are_not_a_whole_positive_number_fail(cycles):
    times = jittered_times(12, 100, seed=9)

    with pytest.raises(ThdError, match="whole number of periods"):
        harmonics(times, tone(times), FREQUENCY, cycles)


def test_a_garbled_waveform_fails():
    times = jittered_times(12, 100, seed=9)
    values = tone(times)

    with pytest.raises(ThdError, match="not a finite number"):
        harmonics(times, numpy.where(numpy.arange(len(times)) == 40, math.nan, values), FREQUENCY, CYCLES)
    with pytest.raises(ThdError, match="does not rise"):
        harmonics(numpy.where(numpy.arange(len(times)) == 40, times[39], times), values, FREQUENCY, CYCLES)
    with pytest.raises(ThdError, match="times against"):
        harmonics(times[:-1], values, FREQUENCY, CYCLES)


# ngspice's own figure

SECOND_OPINION = """\
* a 10 MHz sine with a 2 % third harmonic, for ngspice's fourier against thd.py
Bsource out 0 V = 0.05 + 0.1*sin(2*pi*10e6*time) + 0.002*sin(2*pi*30e6*time + 0.7)
Rload out 0 1k
.control
tran 0.1n 2u 0 1n
fourier 10e6 v(out)
let vout = v(out)
let f_signal = 10e6
print f_signal
set wr_singlescale
set wr_vecnames
wrdata thd_wave.txt vout
.endc
.end
"""

FOURIER_RE = re.compile(r"^\s*No\. Harmonics:\s*10,\s*THD:\s*(\S+)\s*%", re.MULTILINE)


def test_thd_agrees_with_the_ngspice_fourier_analysis(tmp_path, capsys):
    result = ngspice.run(SECOND_OPINION, "test_thd_fourier", corner=None)
    found = FOURIER_RE.findall(result.log)
    assert len(found) == 1, "ngspice printed no single fourier analysis of v(out)"
    reference = float(found[0])
    assert reference == pytest.approx(2.0, rel=0.05)

    shutil.copy(result.folder / "deck.log", tmp_path / "run.log")
    shutil.copy(result.folder / "thd_wave.txt", tmp_path / "thd_wave.txt")
    assert thd.main(["--cycles", "10", "--folder", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["thd_pct"] == pytest.approx(reference, rel=0.05)
    assert figures["fundamental_mv"] == pytest.approx(100, rel=0.01)


# Run folders

def run_case(tmp_path):
    folder = tmp_path / "thd"
    folder.mkdir()
    shutil.copy(CASES / "thd_wave.txt", folder / "thd_wave.txt")
    shutil.copy(CASES / "run.out", folder / "run.log")
    return folder


def printed(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def append(path, text):
    with path.open("a") as stream:
        stream.write(text)


def delete_line(path, start):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1
    path.write_text("\n".join(kept) + "\n")


def rewrite_rows(path, change=lambda index, fields: fields, keep=lambda index, fields: True):
    header, *rows = path.read_text().splitlines()
    fields = [row.split() for row in rows]
    lines = [header] + ["  ".join(change(index, row)) for index, row in enumerate(fields) if keep(index, row)]
    path.write_text("\n".join(lines) + "\n")


def row_time(fields):
    return float(fields[0])


def repeat_time(path, index):
    times = [fields[0] for fields in (row.split() for row in path.read_text().splitlines()[1:])]
    rewrite_rows(path, change=lambda i, row: [times[index - 1], row[1]] if i == index else row)


def keep_from(path, start, inclusive=True):
    """Keep the rows from the last one at or before `start`, or only those after it."""
    times = [row_time(row.split()) for row in path.read_text().splitlines()[1:]]
    first = max(time for time in times if time <= start)
    rewrite_rows(path, keep=lambda i, row: row_time(row) >= first if inclusive else row_time(row) > first)


def test_the_example_folder_reads_its_designed_distortion(tmp_path, capsys):
    folder = run_case(tmp_path)

    assert thd.main(["--cycles", "10", "--folder", str(folder)]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    figures = printed(captured.out)
    assert list(figures) == FIGURES

    # the example holds 0.5 % third and 0.15 % second harmonic of 120 mV
    assert figures["thd_pct"] == pytest.approx(math.hypot(0.5, 0.15), rel=0.02)
    assert figures["fundamental_mv"] == pytest.approx(120, rel=1e-3)

    times, values = thd.read_waveform(folder / "thd_wave.txt")
    assert figures == distortion(times, values, 1e7, 10)


FOLDER_FAULTS = {
    "run.log missing": (lambda f: (f / "run.log").unlink(), "run.log is missing"),
    "f_signal missing": (lambda f: delete_line(f / "run.log", "f_signal"), "run.log: no figure f_signal"),
    "f_signal zero": (lambda f: edit(f / "run.log", "f_signal = 1.000000e+07", "f_signal = 0.000000e+00"),
                      "run.log:17: f_signal = 0 is not a positive frequency"),
    "f_signal negative": (lambda f: edit(f / "run.log", "f_signal = 1.000000e+07", "f_signal = -1.000000e+07"),
                          "run.log:17: f_signal = -1e+07 is not a positive frequency"),
    "f_signal garbled": (lambda f: edit(f / "run.log", "f_signal = 1.000000e+07", "f_signal = 1.0000x0e+07"),
                         "run.log:17: cannot read f_signal"),
    "f_signal with a unit": (lambda f: edit(f / "run.log", "f_signal = 1.000000e+07", "f_signal = 1e7 Hz"),
                             "run.log:17: cannot read f_signal"),
    "f_signal twice": (lambda f: append(f / "run.log", "f_signal = 1.000000e+07\n"),
                       "run.log:19: f_signal is printed again, first on line 17"),
    "waveform missing": (lambda f: (f / "thd_wave.txt").unlink(), "thd_wave.txt is missing"),
    "waveform empty": (lambda f: (f / "thd_wave.txt").write_text(""), "thd_wave.txt: the file is empty"),
    "header missing": (lambda f: delete_line(f / "thd_wave.txt", " time"), "thd_wave.txt:1: the first line holds"),
    "time not first": (lambda f: edit(f / "thd_wave.txt", "time            vout", "vout            time"),
                       "thd_wave.txt:1: the first vector is vout, not time"),
    "no vout": (lambda f: edit(f / "thd_wave.txt", "vout ", "vin  "), "vector vout is named 0 times"),
    "vout twice": (lambda f: (rewrite_rows(f / "thd_wave.txt", change=lambda i, row: row + [row[1]]),
                              edit(f / "thd_wave.txt", " time            vout", "time vout vout")),
                   "thd_wave.txt:1: vector vout is named 2 times"),
    "no rows": (lambda f: rewrite_rows(f / "thd_wave.txt", keep=lambda i, row: False), "no rows after the header"),
    "row with a missing field": (lambda f: rewrite_rows(f / "thd_wave.txt",
                                                        change=lambda i, row: row[:1] if i == 500 else row),
                                 "thd_wave.txt:502: 1 fields, the header names 2"),
    "row with an extra field": (lambda f: rewrite_rows(f / "thd_wave.txt",
                                                       change=lambda i, row: row + ["0.1"] if i == 30 else row),
                                "thd_wave.txt:32: 3 fields, the header names 2"),
    "value garbled": (lambda f: rewrite_rows(f / "thd_wave.txt",
                                             change=lambda i, row: [row[0], "1.2e-0x"] if i == 700 else row),
                      "thd_wave.txt:702: cannot read vout = 1.2e-0x"),
    "value nan": (lambda f: rewrite_rows(f / "thd_wave.txt",
                                         change=lambda i, row: [row[0], "nan"] if i == 800 else row),
                  "thd_wave.txt:802: cannot read vout = nan"),
    "time garbled": (lambda f: rewrite_rows(f / "thd_wave.txt",
                                            change=lambda i, row: ["t", row[1]] if i == 10 else row),
                     "thd_wave.txt:12: cannot read time = t"),
    "time repeated": (lambda f: repeat_time(f / "thd_wave.txt", 210), "thd_wave.txt:212: time 1.76023e-07 "
                      "does not rise past 1.76023e-07"),
    "time falls": (lambda f: rewrite_rows(f / "thd_wave.txt",
                                          change=lambda i, row: ["1.0e-07", row[1]] if i == 600 else row),
                   "thd_wave.txt:602: time 1e-07 does not rise"),
    "too few cycles": (lambda f: rewrite_rows(f / "thd_wave.txt", keep=lambda i, row: row_time(row) >= 0.5e-6),
                       "thd_wave.txt: the waveform spans 5.99977 periods of 1e+07 Hz, 10 needed"),
    "one row short of the cycles": (lambda f: keep_from(f / "thd_wave.txt", 0.1e-6, inclusive=False),
                                    "thd_wave.txt: the waveform spans 9.99"),
    "too coarse": (lambda f: rewrite_rows(f / "thd_wave.txt", keep=lambda i, row: i % 8 == 0),
                   "rows a period over the last 10 periods, at least 16 are needed"),
    "no fundamental": (lambda f: rewrite_rows(f / "thd_wave.txt", change=lambda i, row: [row[0], "1.5e-03"]),
                       "the fundamental at 1e+07 Hz is"),
}


@pytest.mark.parametrize("fault", FOLDER_FAULTS)
def test_a_bad_folder_fails(fault, tmp_path, capsys):
    folder = run_case(tmp_path)
    make, message = FOLDER_FAULTS[fault]
    make(folder)

    assert thd.main(["--cycles", "10", "--folder", str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_the_rows_kept_just_over_the_cycles_still_pass(tmp_path, capsys):
    folder = run_case(tmp_path)
    keep_from(folder / "thd_wave.txt", 0.1e-6)

    assert thd.main(["--cycles", "10", "--folder", str(folder)]) == 0
    assert printed(capsys.readouterr().out)["thd_pct"] == pytest.approx(math.hypot(0.5, 0.15), rel=0.02)


@pytest.mark.parametrize("cycles", ["0", "-3"])
def test_cycles_below_one_fail(cycles, tmp_path, capsys):
    folder = run_case(tmp_path)

    assert thd.main(["--cycles", cycles, "--folder", str(folder)]) == 1
    assert "whole number of periods" in capsys.readouterr().err


def test_no_folder_without_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert thd.main(["--cycles", "10"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_a_missing_folder_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "gone"))
    assert thd.main(["--cycles", "10"]) == 1
    assert "gone is missing" in capsys.readouterr().err

    assert thd.main(["--cycles", "10", "--folder", str(tmp_path / "elsewhere")]) == 1
    assert "elsewhere is missing" in capsys.readouterr().err


def test_the_module_runs_as_the_signoff_post_command(tmp_path):
    folder = run_case(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

    def run():
        return subprocess.run([sys.executable, "-m", "cual.thd", "--cycles", "10"], cwd=PROJECT, text=True,
                               capture_output=True, env=environment | {"SIGNOFF_DIR": str(folder)}, timeout=120)

    good = run()
    assert good.returncode == 0, good.stderr
    assert list(printed(good.stdout)) == FIGURES

    delete_line(folder / "run.log", "f_signal")
    bad = run()
    assert bad.returncode == 1
    assert bad.stdout == ""
    assert "no figure f_signal" in bad.stderr
