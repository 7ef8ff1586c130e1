"""Figures of the bias_trim benches, read from a sign-off run folder after ngspice."""

from __future__ import annotations

import argparse
import bisect
import math
import re
import sys
import tomllib
from collections.abc import Mapping, Sequence
from dataclasses import dataclass
from pathlib import Path

from .ngspice import FIGURE_RE, NUMBER_RE, SimulationError, parse_figures, print_figures, signoff_folder

CODES = 16
LOG = "run.log"
WAVEFORMS = {"powerup_fast_pct": "powerup_fast.txt", "powerup_slow_pct": "powerup_slow.txt"}
SUPPLY = "supply"
SUPPLY_REACHED = 0.999
SETTLE = 1e-6
SETTLED_ROWS = 5
CHANGE_WAVEFORM = "code_change.txt"
CODE = "code"
HOLD = 20e-6
CHANGE_SETTLE = 5e-6
CHANGES = "changes"
# a hold may end this far past the next change or the run's last row, from rounding of the times
TIME_SLACK = 1e-12
OPERATING_RE = re.compile(r"^op_(\w+)_(\d\d)$")


class MeasureError(SimulationError):
    """A run folder or design file from which the figures cannot be read."""


# Arithmetic

def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_currents(currents: Sequence[float], count: int = CODES) -> list[float]:
    currents = list(currents)
    if len(currents) != count:
        raise MeasureError(f"{len(currents)} currents, {count} expected")
    for code, current in enumerate(currents):
        if not _finite(current) or current <= 0:
            raise MeasureError(f"the current at code {code} is {current!r}, not a positive current")
    return [float(current) for current in currents]


def check_levels(levels) -> list[float]:
    if not isinstance(levels, (list, tuple)) or len(levels) != CODES:
        raise MeasureError(f"levels must be {CODES} numbers")
    for code, level in enumerate(levels):
        if not _finite(level) or level <= 0:
            raise MeasureError(f"the level of code {code} is {level!r}, not a positive number")
    for code in range(CODES - 1):
        if levels[code + 1] <= levels[code]:
            raise MeasureError(f"levels must rise from code to code, code {code + 1} holds "
                               f"{levels[code + 1]!r} after {levels[code]!r}")
    return [float(level) for level in levels]


def check_tuned_code(code) -> int:
    if code is None:
        raise MeasureError("no tuned_code")
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code < CODES:
        raise MeasureError(f"tuned_code = {code!r} must be a code from 0 to {CODES - 1}")
    return code


def code_figures(currents: Sequence[float], levels: Sequence[float], tuned_code: int) -> dict[str, float]:
    """The trim's end and tuned currents, and its largest and smallest steps.

    A step is also read against its designed step, as ln(ratio) / ln(designed
    ratio), so 1 is exact and a step that does not rise reads 0 or less.
    """
    currents = check_currents(currents)
    levels = check_levels(list(levels))
    tuned_code = check_tuned_code(tuned_code)

    ratios = [currents[code + 1] / currents[code] for code in range(CODES - 1)]
    steps = [math.log(ratio) / math.log(levels[code + 1] / levels[code]) for code, ratio in enumerate(ratios)]
    return {
        "i_tuned_ua": currents[tuned_code] * 1e6,
        "i_lowest_ua": currents[0] * 1e6,
        "i_highest_ua": currents[-1] * 1e6,
        "ratio_max": max(ratios),
        "ratio_min": min(ratios),
        "step_excess": max(steps),
        "step_least": min(steps),
    }


def check_units(units: Mapping[str, float]) -> dict[str, float]:
    if not units:
        raise MeasureError("no output ports")
    for port, count in units.items():
        if not _finite(count) or count <= 0:
            raise MeasureError(f"port {port} has {count!r} units, not a positive number")
    return {port: float(count) for port, count in units.items()}


def output_error(currents: Mapping[str, float], units: Mapping[str, float]) -> float:
    """The worst port's departure in percent from its share of the summed output current."""
    units = check_units(units)
    if set(currents) != set(units):
        missing = sorted(set(units) - set(currents))
        extra = sorted(set(currents) - set(units))
        raise MeasureError(f"the currents miss ports {missing} and hold ports {extra} that have no units")
    for port, current in currents.items():
        if not _finite(current) or current <= 0:
            raise MeasureError(f"port {port} carries {current!r}, not a positive current")

    unit = sum(currents.values()) / sum(units.values())
    return max(abs(currents[port] / (units[port] * unit) - 1) for port in units) * 100


def _check_rows(times: Sequence[float], values: Sequence[float]) -> None:
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) == 0:
        raise MeasureError("the waveform has no rows")
    if not all(_finite(value) for value in [*times, *values]):
        raise MeasureError("the waveform holds a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time does not rise from row to row")


def settle_start(times: Sequence[float], supply: Sequence[float], settle: float = SETTLE) -> float:
    """The time the supply first reaches 99.9 % of its last value, plus the settling time.

    Between two rows the crossing is interpolated linearly.
    """
    _check_rows(times, supply)
    if not _finite(settle) or settle < 0:
        raise MeasureError(f"settling time {settle!r} is not a time of zero or more")
    final = supply[-1]
    if final <= 0:
        raise MeasureError(f"the supply ends at {final!r} V, so it never rose")

    threshold = SUPPLY_REACHED * final
    row = next(index for index, value in enumerate(supply) if value >= threshold)
    if row == 0:
        return times[0] + settle

    # counted back from the later row, so a row that lands on the threshold is exact
    rise = supply[row] - supply[row - 1]
    reached = times[row] - (supply[row] - threshold) / rise * (times[row] - times[row - 1])
    return reached + settle


def settle_error(times: Sequence[float], values: Sequence[float], operating: float, start: float) -> float:
    """The largest departure in percent from the operating current at or after start."""
    if not _finite(operating) or operating <= 0:
        raise MeasureError(f"operating current {operating!r} is not a positive current")
    _check_rows(times, values)
    if not _finite(start):
        raise MeasureError(f"window start {start!r} is not a time")
    if start > times[-1]:
        raise MeasureError(f"the window starts at {start:g} s, after the last row at {times[-1]:g} s")

    settled = [value for time, value in zip(times, values) if time >= start]
    if len(settled) < SETTLED_ROWS:
        raise MeasureError(f"{len(settled)} rows from {start:g} s on, {SETTLED_ROWS} needed")
    return max(abs(value / operating - 1) for value in settled) * 100


def powerup_error(times: Sequence[float], columns: Mapping[str, Sequence[float]],
                  operating: Mapping[str, float], start: float) -> float:
    """The worst output's settle_error, every output taken against its own operating current."""
    if not operating:
        raise MeasureError("no outputs")
    missing = sorted(set(operating) - set(columns))
    if missing:
        raise MeasureError(f"no waveform for {', '.join(missing)}")
    return max(settle_error(times, columns[name], operating[name], start) for name in operating)


@dataclass(frozen=True)
class Step:
    time: float
    before: int
    after: int
    held: float


def _held(value: float) -> int | None:
    code = round(value)
    return code if abs(value - code) < 1e-6 and 0 <= code < CODES else None


def code_steps(times: Sequence[float], codes: Sequence[float]) -> list[Step]:
    """Each change of the trim code: when it starts, the codes before and after it, and when the new one holds.

    A code is held where two or more rows in a row carry the same whole code
    (to within 1e-6, as wrdata prints it), and the rows between two held codes
    are the change. It starts at the last row of the code before it. A run that
    ends during a change fails, since that change could not be judged.
    """
    _check_rows(times, codes)
    whole = [_held(value) for value in codes]
    held: list[tuple[int, int, int]] = []
    row = 0
    while row < len(codes):
        code = whole[row]
        last = row
        while last + 1 < len(codes) and whole[last + 1] == code:
            last += 1
        if code is not None and last > row:
            if held and held[-1][0] == code:
                raise MeasureError(f"the code leaves {code} at {times[held[-1][2]]:g} s and comes back to it "
                                   "without being held at another code")
            held.append((code, row, last))
        row = last + 1
    if not held:
        raise MeasureError("the code is never held at a whole code from 0 to 15")
    if held[-1][2] != len(codes) - 1:
        raise MeasureError(f"the run ends during a change of the code, after {times[held[-1][2]]:g} s")
    return [Step(times[earlier[2]], earlier[0], later[0], times[later[1]]) for earlier, later in zip(held, held[1:])]


def sample(times: Sequence[float], values: Sequence[float], time: float) -> float:
    """The value at time, interpolated linearly between the rows around it."""
    _check_rows(times, values)
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    row = bisect.bisect_left(times, time)
    if times[row] == time:
        return values[row]
    fraction = (time - times[row - 1]) / (times[row] - times[row - 1])
    return values[row - 1] + fraction * (values[row] - values[row - 1])


def window_error(times: Sequence[float], values: Sequence[float], operating: float, opens: float,
                 closes: float) -> float:
    """The largest departure in percent from the operating current from opens to closes, both ends included."""
    if not _finite(operating) or operating <= 0:
        raise MeasureError(f"operating current {operating!r} is not a positive current")
    inside = [value for time, value in zip(times, values) if opens < time < closes]
    if len(inside) < SETTLED_ROWS:
        raise MeasureError(f"{len(inside)} rows between {opens:g} and {closes:g} s, {SETTLED_ROWS} needed")
    judged = [sample(times, values, opens), *inside, sample(times, values, closes)]
    return max(abs(value / operating - 1) for value in judged) * 100


def change_figures(times: Sequence[float], codes: Sequence[float], columns: Mapping[str, Sequence[float]],
                   operating: Mapping[int, Mapping[str, float]], hold: float = HOLD,
                   settle: float = CHANGE_SETTLE) -> dict[str, float]:
    """How far each output strays from the new code's operating current from settle to hold after each change.

    Each change gives change_<before>_<after>_pct, the worst output's largest
    departure in percent over that window, and code_change_pct is the worst
    change. A change that comes again keeps its worst figure.
    """
    if not _finite(hold) or hold <= 0:
        raise MeasureError(f"hold {hold!r} is not a positive time")
    if not _finite(settle) or not 0 <= settle < hold:
        raise MeasureError(f"settling time {settle!r} is not a time from 0 up to the hold, {hold!r}")
    if not columns:
        raise MeasureError("no outputs")
    steps = code_steps(times, codes)
    if not steps:
        raise MeasureError("the code never changes")

    figures: dict[str, float] = {}
    for index, step in enumerate(steps):
        what = f"the change from {step.before} to {step.after} at {step.time:g} s"
        opens, closes = step.time + settle, step.time + hold
        end = steps[index + 1].time if index + 1 < len(steps) else times[-1]
        if closes - end > TIME_SLACK:
            again = "the code changes again" if index + 1 < len(steps) else "the run ends"
            raise MeasureError(f"{again} at {end:g} s, less than {hold:g} s after {what}")
        closes = min(closes, end)
        if opens < step.held:
            raise MeasureError(f"the window opens at {opens:g} s, before the code is held at {step.after} after "
                               f"{what}")
        if step.after not in operating:
            raise MeasureError(f"no operating currents at code {step.after}")
        currents = operating[step.after]
        missing = sorted(set(columns) - set(currents))
        if missing:
            raise MeasureError(f"no operating current of {', '.join(missing)} at code {step.after}")

        worst = 0.0
        for name, values in columns.items():
            try:
                worst = max(worst, window_error(times, values, currents[name], opens, closes))
            except MeasureError as error:
                raise MeasureError(f"{name} after {what}: {error}") from None
        name = f"change_{step.before:02d}_{step.after:02d}_pct"
        figures[name] = max(worst, figures.get(name, 0.0))
    figures["code_change_pct"] = max(figures.values())
    return figures


# Files

def _read_text(path: Path) -> str:
    try:
        return path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None


def read_figures(path: Path) -> dict[str, tuple[float, int]]:
    """Every `name = value` line of an ngspice log as {name: (value, line)}, names in lower case."""
    text = _read_text(path)
    parse_figures(text, str(path))

    found: dict[str, tuple[float, int]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_RE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} is printed again, first on line {found[name][1]}")
        found[name] = (float(match.group(2)), number)
    return found


def current(figures: Mapping[str, tuple[float, int]], name: str, path: Path) -> float:
    if name not in figures:
        raise MeasureError(f"{path}: no figure {name}")
    value, number = figures[name]
    if value <= 0:
        raise MeasureError(f"{path}:{number}: {name} = {value:g} is not a positive current")
    return value


def _key_line(text: str, table: str, key: str) -> int | None:
    section = ""
    for number, line in enumerate(text.splitlines(), 1):
        header = re.match(r"^\s*\[\s*([\w.-]+)\s*\]", line)
        if header:
            section = header.group(1)
        elif section == table and re.match(rf"^\s*{re.escape(key)}\s*=", line):
            return number
    return None


@dataclass(frozen=True)
class TrimDesign:
    tuned_code: int
    levels: list[float]
    units: dict[str, float]


def read_design(path: Path) -> TrimDesign:
    """The tuned code, levels and output units of a bias_trim design file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"design file {path} is missing")
    text = _read_text(path)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None

    def where(table: str, key: str | None = None) -> str:
        number = _key_line(text, table, key) if key else None
        return f"{path}:{number}" if number else str(path)

    for table in ("trim", "outputs"):
        if not isinstance(data.get(table), dict):
            raise MeasureError(f"{path}: no table [{table}]")
    trim, outputs = data["trim"], data["outputs"]

    try:
        tuned_code = check_tuned_code(trim.get("tuned_code"))
    except MeasureError as error:
        raise MeasureError(f"{where('trim', 'tuned_code')}: [trim] {error}") from None
    try:
        levels = check_levels(trim.get("levels"))
    except MeasureError as error:
        raise MeasureError(f"{where('trim', 'levels')}: [trim] {error}") from None

    units = {}
    for port, count in outputs.items():
        try:
            check_units({port: count})
        except MeasureError as error:
            raise MeasureError(f"{where('outputs', port)}: [outputs] {error}") from None
        name = port.lower()
        if name in units:
            raise MeasureError(f"{where('outputs', port)}: [outputs] port {port} is named twice")
        units[name] = float(count)
    if not units:
        raise MeasureError(f"{path}: [outputs] names no port")
    return TrimDesign(tuned_code, levels, units)


@dataclass(frozen=True)
class Waveform:
    times: list[float]
    columns: dict[str, list[float]]
    header_line: int


def read_waveform(path: Path) -> Waveform:
    """A wrdata file written with wr_singlescale and wr_vecnames: a header of names, time first, then rows."""
    text = _read_text(path)
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the file is empty")

    header_line, names = lines[0]
    names = [name.lower() for name in names]
    if any(NUMBER_RE.match(name) for name in names):
        raise MeasureError(f"{path}:{header_line}: the first line holds numbers, not the vectors' names")
    if names[0] != "time":
        raise MeasureError(f"{path}:{header_line}: the first vector is {names[0]}, not time")
    for index, name in enumerate(names):
        if name in names[:index]:
            raise MeasureError(f"{path}:{header_line}: vector {name} is named twice")

    rows: list[list[float]] = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        row = []
        for name, field in zip(names, fields):
            value = float(field) if NUMBER_RE.match(field) else math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: cannot read {name} = {field}")
            row.append(value)
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: time {row[0]:g} does not rise past {rows[-1][0]:g}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows after the header")

    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waveform(columns.pop("time"), columns, header_line)


# Commands

def measure_codes(folder: Path, design_path: Path) -> dict[str, float]:
    design = read_design(design_path)
    log = Path(folder) / LOG
    figures = read_figures(log)

    expected = {f"code_{code:02d}" for code in range(CODES)} | {f"out_{port}" for port in design.units}
    for name, (_, number) in figures.items():
        if name.startswith(("code_", "out_")) and name not in expected:
            raise MeasureError(f"{log}:{number}: {name} is neither a code from 0 to {CODES - 1} "
                               f"nor an output of {design_path}")

    currents = [current(figures, f"code_{code:02d}", log) for code in range(CODES)]
    outputs = {port: current(figures, f"out_{port}", log) for port in design.units}
    try:
        result = code_figures(currents, design.levels, design.tuned_code)
        result["outputs_err_pct"] = output_error(outputs, design.units)
    except MeasureError as error:
        raise MeasureError(f"{log}: {error}") from None
    return result


def running_currents(operating: Mapping[str, float], finals: Sequence[Mapping[str, float]],
                     least: float) -> dict[str, float]:
    """Each output's current in the running state, to judge the power-up runs against.

    The operating point gives it, unless the solver left it under `least`, in
    the reference's zero-current state. Then the largest final current of the
    runs stands in, and when every run also stays under `least` nothing ran.
    """
    running = {}
    for name, value in operating.items():
        if value >= least:
            running[name] = value
            continue
        reached = max(final[name] for final in finals)
        if not _finite(reached) or reached < least:
            raise MeasureError(f"op_{name} = {value:g} A and every run's final current lie below {least:g} A, "
                               "so the output never ran")
        running[name] = reached
    return running


def measure_powerup(folder: Path, least: float = 0.0) -> dict[str, float]:
    log = Path(folder) / LOG
    figures = read_figures(log)
    operating = {name.removeprefix("op_"): current(figures, name, log)
                 for name in figures if name.startswith("op_")}
    if not operating:
        raise MeasureError(f"{log}: no operating current op_<output>")
    if SUPPLY in operating:
        raise MeasureError(f"{log}:{figures['op_' + SUPPLY][1]}: op_{SUPPLY} names the supply, not an output")

    runs = {}
    for figure, file in WAVEFORMS.items():
        path = Path(folder) / file
        waveform = read_waveform(path)
        if SUPPLY not in waveform.columns:
            raise MeasureError(f"{path}:{waveform.header_line}: no vector {SUPPLY}")
        supply = waveform.columns.pop(SUPPLY)
        for name in operating:
            if name not in waveform.columns:
                raise MeasureError(f"{path}:{waveform.header_line}: no vector {name}")
        for name in waveform.columns:
            if name not in operating:
                raise MeasureError(f"{path}:{waveform.header_line}: vector {name} has no op_{name} in {log}")
        try:
            runs[figure] = (path, waveform, settle_start(waveform.times, supply))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    finals = [{name: values[-1] for name, values in waveform.columns.items()} for _, waveform, _ in runs.values()]
    try:
        running = running_currents(operating, finals, least)
    except MeasureError as error:
        raise MeasureError(f"{log}: {error}") from None

    result = {}
    for figure, (path, waveform, start) in runs.items():
        try:
            result[figure] = powerup_error(waveform.times, waveform.columns, running, start)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return result


def measure_code_change(folder: Path, design_path: Path, hold: float = HOLD, settle: float = CHANGE_SETTLE,
                        least: float = 0.0) -> dict[str, float]:
    design = read_design(design_path)
    log = Path(folder) / LOG
    figures = read_figures(log)
    operating: dict[int, dict[str, float]] = {}
    for name, (value, number) in figures.items():
        if not name.startswith("op_"):
            continue
        match = OPERATING_RE.match(name)
        if not match or int(match.group(2)) >= CODES or match.group(1) not in design.units:
            raise MeasureError(f"{log}:{number}: {name} is not op_<output of {design_path}>_<code from 00 to "
                               f"{CODES - 1}>")
        if value < least or value <= 0:
            raise MeasureError(f"{log}:{number}: {name} = {value:g} A lies below {least:g} A, so the operating "
                               "point is not the running one")
        operating.setdefault(int(match.group(2)), {})[match.group(1)] = value
    if not operating:
        raise MeasureError(f"{log}: no operating current op_<output>_<code>")

    # every output at every code, each rising with the code as the trim does
    reached = sorted(operating)
    for code in reached:
        missing = sorted(set(design.units) - set(operating[code]))
        if missing:
            raise MeasureError(f"{log}: no operating current of {', '.join(missing)} at code {code}")
    for lower, higher in zip(reached, reached[1:]):
        for port in sorted(design.units):
            if operating[higher][port] <= operating[lower][port]:
                raise MeasureError(f"{log}: {port} carries {operating[higher][port]:g} A at code {higher}, no more "
                                   f"than {operating[lower][port]:g} A at code {lower}")
    if CHANGES not in figures:
        raise MeasureError(f"{log}: no figure {CHANGES}, the number of changes the bench makes")
    expected, number = figures[CHANGES]

    path = Path(folder) / CHANGE_WAVEFORM
    waveform = read_waveform(path)
    if CODE not in waveform.columns:
        raise MeasureError(f"{path}:{waveform.header_line}: no vector {CODE}")
    codes = waveform.columns.pop(CODE)
    for name in sorted(set(waveform.columns) - set(design.units)):
        raise MeasureError(f"{path}:{waveform.header_line}: vector {name} is not an output of {design_path}")
    for name in sorted(set(design.units) - set(waveform.columns)):
        raise MeasureError(f"{path}:{waveform.header_line}: no vector {name}")
    try:
        found = len(code_steps(waveform.times, codes))
        if found != expected:
            raise MeasureError(f"{found} changes of the code, where {log}:{number} gives {expected:g}")
        return change_figures(waveform.times, codes, waveform.columns, operating, hold, settle)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def run_folder(folder: Path | None) -> Path:
    return signoff_folder(folder, MeasureError)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cual.bias_measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    codes = commands.add_parser("codes", help="currents at every trim code and the outputs' ratios")
    codes.add_argument("--design", type=Path, required=True, help="the cell's design.toml")
    powerup = commands.add_parser("powerup", help="how far every output strays from its operating current "
                                  f"from {SETTLE * 1e6:g} us after the supply first reaches "
                                  f"{SUPPLY_REACHED * 100:g} %% of its last value")
    powerup.add_argument("--least", type=float, default=0.0,
                         help="the least current of an output that is taken as running, A")
    change = commands.add_parser("code-change", help="how far every output strays from the new code's operating "
                                 "current between a settling time and a hold time after each change of the code")
    change.add_argument("--design", type=Path, required=True, help="the cell's design.toml")
    change.add_argument("--settle", type=float, default=CHANGE_SETTLE,
                        help=f"s after each change that the window opens (default {CHANGE_SETTLE:g})")
    change.add_argument("--hold", type=float, default=HOLD,
                        help=f"s after each change that the window closes (default {HOLD:g})")
    change.add_argument("--least", type=float, default=0.0,
                        help="the least operating current of an output that is taken as running, A")
    for command in (codes, powerup, change):
        command.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = run_folder(arguments.folder)
        if arguments.command == "codes":
            figures = measure_codes(folder, arguments.design)
        elif arguments.command == "powerup":
            figures = measure_powerup(folder, arguments.least)
        else:
            figures = measure_code_change(folder, arguments.design, arguments.hold, arguments.settle,
                                          arguments.least)
    except SimulationError as error:
        print(f"bias_measure: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
