"""Harmonic distortion of the biquad's THD bench, read from a sign-off run folder after ngspice."""

from __future__ import annotations

import argparse
import math
import re
import sys
from collections.abc import Sequence
from pathlib import Path

import numpy

from .ngspice import NUMBER_RE, SimulationError, print_figures, signoff_folder

LOG = "run.log"
WAVEFORM = "thd_wave.txt"
FREQUENCY = "f_signal"
OUTPUT = "vout"
HARMONICS = 9
LEAST_RAW_POINTS = 16
LEAST_GRID_POINTS = 64

# Rounding leaves a trace of about this size, relative to the waveform, in the
# fundamental of a constant, so anything at or below it counts as zero.
ZERO_FUNDAMENTAL = 1e-12

# The window may start this far, in periods, before the first row, so that
# rounding in the period never refuses a file that holds exactly the cycles.
START_SLACK = 1e-9

FREQUENCY_RE = re.compile(rf"^\s*{FREQUENCY}\s*=\s*(.*?)\s*$", re.IGNORECASE)


class ThdError(SimulationError):
    """A THD run folder or waveform from which the distortion cannot be read."""


# Arithmetic

def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_waveform(times: Sequence[float], values: Sequence[float]) -> tuple[numpy.ndarray, numpy.ndarray]:
    if len(times) != len(values):
        raise ThdError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise ThdError(f"the waveform has {len(times)} rows, at least 2 are needed")
    if not all(_finite(value) for value in [*times, *values]):
        raise ThdError("the waveform holds a value that is not a finite number")
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if numpy.any(numpy.diff(times) <= 0):
        row = int(numpy.argmax(numpy.diff(times) <= 0)) + 1
        raise ThdError(f"time does not rise at row {row}")
    return times, values


def _check_frequency(frequency) -> float:
    if not _finite(frequency) or frequency <= 0:
        raise ThdError(f"signal frequency {frequency!r} is not a positive frequency")
    return float(frequency)


def _check_cycles(cycles) -> int:
    if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < 1:
        raise ThdError(f"cycles = {cycles!r} must be a whole number of periods, 1 or more")
    return cycles


def window(times: Sequence[float], frequency: float, cycles: int) -> tuple[float, float, float]:
    """The start and end of the last `cycles` periods, and the raw rows per period within them.

    The window ends at the last row. A row on its start belongs to the period
    before, so a grid of exactly n rows a period counts n.
    """
    frequency = _check_frequency(frequency)
    cycles = _check_cycles(cycles)
    times = numpy.asarray(times, dtype=float)
    period = 1 / frequency

    end = float(times[-1])
    start = end - cycles * period
    if start < times[0] - START_SLACK * period:
        held = (end - times[0]) / period
        raise ThdError(f"the waveform spans {held:.6g} periods of {frequency:g} Hz, {cycles} needed")
    start = max(start, float(times[0]))

    density = int(numpy.count_nonzero(times > start)) / cycles
    if density < LEAST_RAW_POINTS:
        raise ThdError(f"the waveform holds {density:.4g} rows a period over the last {cycles} periods, "
                       f"at least {LEAST_RAW_POINTS} are needed")
    return start, end, density


def grid_points(density: float) -> int:
    """Points a period of the uniform grid: 64, or the power of two at or above the raw density."""
    return max(LEAST_GRID_POINTS, 2 ** math.ceil(math.log2(density)))


def harmonics(times: Sequence[float], values: Sequence[float], frequency: float, cycles: int,
              count: int = HARMONICS) -> list[float]:
    """Peak amplitudes of harmonics 1 to `count` over the last `cycles` periods.

    The waveform is interpolated linearly onto a uniform grid over the window,
    its mean is removed, and each harmonic is read from the DFT bin that holds
    it, since the window is a whole number of periods.
    """
    times, values = _check_waveform(times, values)
    start, end, density = window(times, frequency, cycles)
    points = grid_points(density)
    if not isinstance(count, int) or isinstance(count, bool) or not 1 <= count < points // 2:
        raise ThdError(f"harmonic count {count!r} must lie between 1 and {points // 2 - 1}")

    size = points * cycles
    grid = start + numpy.arange(size) * ((end - start) / size)
    samples = numpy.interp(grid, times, values)
    samples -= samples.mean()

    spectrum = numpy.fft.rfft(samples)
    return [float(2 * abs(spectrum[harmonic * cycles]) / size) for harmonic in range(1, count + 1)]


def distortion(times: Sequence[float], values: Sequence[float], frequency: float, cycles: int,
               count: int = HARMONICS) -> dict[str, float]:
    """THD in percent over harmonics 2 to `count`, and the fundamental's peak amplitude in mV."""
    amplitudes = harmonics(times, values, frequency, cycles, count)
    fundamental = amplitudes[0]
    largest = max(abs(value) for value in values)
    if fundamental <= ZERO_FUNDAMENTAL * largest:
        raise ThdError(f"the fundamental at {frequency:g} Hz is {fundamental:g}, so it is zero "
                       f"against a waveform of up to {largest:g}")
    harmonic_sum = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:]))
    return {"thd_pct": 100 * harmonic_sum / fundamental, "fundamental_mv": fundamental * 1e3}


def thd_percent(times: Sequence[float], values: Sequence[float], frequency: float, cycles: int,
                count: int = HARMONICS) -> float:
    return distortion(times, values, frequency, cycles, count)["thd_pct"]


# Files

def _read_text(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise ThdError(f"{path} is missing") from None
    except OSError as error:
        raise ThdError(f"{path}: {error.strerror or error}") from None


def read_frequency(path: Path) -> float:
    """The signal frequency that the bench prints in its log as `f_signal = <Hz>`, printed once."""
    text = _read_text(path)
    found: tuple[float, int] | None = None
    for number, line in enumerate(text.splitlines(), 1):
        match = FREQUENCY_RE.match(line)
        if not match:
            continue
        field = match.group(1)
        if not NUMBER_RE.match(field) or not math.isfinite(float(field)):
            raise ThdError(f"{path}:{number}: cannot read {FREQUENCY} = {field}")
        if found:
            raise ThdError(f"{path}:{number}: {FREQUENCY} is printed again, first on line {found[1]}")
        found = (float(field), number)

    if not found:
        raise ThdError(f"{path}: no figure {FREQUENCY}")
    frequency, number = found
    if frequency <= 0:
        raise ThdError(f"{path}:{number}: {FREQUENCY} = {frequency:g} is not a positive frequency")
    return frequency


def read_waveform(path: Path, name: str = OUTPUT) -> tuple[list[float], list[float]]:
    """Time and one vector from a wrdata file written with wr_singlescale and wr_vecnames."""
    text = _read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise ThdError(f"{path}: the file is empty")

    header_line, names = lines[0]
    names = [vector.lower() for vector in names]
    if any(NUMBER_RE.match(vector) for vector in names):
        raise ThdError(f"{path}:{header_line}: the first line holds numbers, not the vectors' names")
    if names[0] != "time":
        raise ThdError(f"{path}:{header_line}: the first vector is {names[0]}, not time")
    if names.count(name) != 1:
        raise ThdError(f"{path}:{header_line}: vector {name} is named {names.count(name)} times, once expected")
    column = names.index(name)

    times: list[float] = []
    values: list[float] = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ThdError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        row = []
        for vector, field in zip(names, fields):
            value = float(field) if NUMBER_RE.match(field) else math.nan
            if not math.isfinite(value):
                raise ThdError(f"{path}:{number}: cannot read {vector} = {field}")
            row.append(value)
        if times and row[0] <= times[-1]:
            raise ThdError(f"{path}:{number}: time {row[0]:g} does not rise past {times[-1]:g}")
        times.append(row[0])
        values.append(row[column])
    if not times:
        raise ThdError(f"{path}: no rows after the header")
    return times, values


# Commands

def measure(folder: Path, cycles: int) -> dict[str, float]:
    _check_cycles(cycles)
    frequency = read_frequency(Path(folder) / LOG)
    path = Path(folder) / WAVEFORM
    times, values = read_waveform(path)
    try:
        return distortion(times, values, frequency, cycles)
    except ThdError as error:
        raise ThdError(f"{path}: {error}") from None


def run_folder(folder: Path | None) -> Path:
    return signoff_folder(folder, ThdError)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cual.thd", description=__doc__)
    parser.add_argument("--cycles", type=int, required=True,
                        help="whole periods of f_signal, ending at the last row, to read the harmonics over")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(run_folder(arguments.folder), arguments.cycles)
    except SimulationError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
