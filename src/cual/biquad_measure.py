"""Figures of the biquad trim bench, read from a sign-off run folder after ngspice."""

from __future__ import annotations

import argparse
import math
import re
import sys
from collections.abc import Iterable, Sequence
from dataclasses import dataclass
from pathlib import Path

from .ngspice import FIGURE_RE, SimulationError, parse_figures, print_figures, signoff_folder

CODES = 16
LOG = "run.log"
SWEPT = ("f0", "q")
CODE_NAME_RE = re.compile(r"^(f0|q)_(\d+)$")
SUPPLY_NAMES = ("idd_code", "idd_tuned")


class MeasureError(SimulationError):
    """A biquad run folder from which the figures cannot be read."""


@dataclass(frozen=True)
class Supply:
    """The supply current the bench measured once, at the code it found nearest its target."""

    current_ua: float
    code: int
    code_line: int


# Arithmetic

def _finite(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_target(target) -> float:
    if not _finite(target) or target <= 0:
        raise MeasureError(f"target f0 {target!r} is not a positive frequency")
    return float(target)


def _fits(value, allow_zero: bool) -> bool:
    return _finite(value) and (value >= 0 if allow_zero else value > 0)


def _kind(allow_zero: bool) -> str:
    return "a finite number of zero or more" if allow_zero else "a positive finite number"


def check_sweep(values: Sequence[float], figure: str) -> list[float]:
    values = list(values)
    if len(values) != CODES:
        raise MeasureError(f"{len(values)} values of {figure}, {CODES} expected")
    for code, value in enumerate(values):
        if not _fits(value, allow_zero=False):
            raise MeasureError(f"{figure} at code {code} is {value!r}, not {_kind(allow_zero=False)}")
    return [float(value) for value in values]


def tuned_code(f0s: Sequence[float], target: float) -> int:
    """The code whose f0 lies nearest the target, the lower code on a tie.

    The target must lie within the sweep, since a trim that never crosses it
    cannot tune, however near its end code comes.
    """
    f0s = check_sweep(f0s, "f0")
    target = check_target(target)

    lowest, highest = min(f0s), max(f0s)
    if not lowest <= target <= highest:
        raise MeasureError(f"f0 runs from {lowest!r} Hz to {highest!r} Hz over the codes "
                           f"and never crosses the target {target!r} Hz")

    # min keeps the first of equal keys, which is the lower code
    return min(range(CODES), key=lambda code: abs(f0s[code] / target - 1))


def check_rising(f0s: Sequence[float]) -> None:
    """Fail unless f0 rises strictly from each code to the next.

    The noise and THD benches find their code by a bisection that assumes
    this, so a fold or a flat step could tune them at another code than ours.
    """
    faults = [f"from code {code} ({f0s[code]!r} Hz) to code {code + 1} ({f0s[code + 1]!r} Hz)"
              for code in range(CODES - 1) if not f0s[code + 1] > f0s[code]]
    if faults:
        raise MeasureError(f"f0 does not rise strictly with the code {'; '.join(faults)}")


def trim_figures(f0s: Sequence[float], qs: Sequence[float], target: float) -> dict[str, float]:
    f0s = check_sweep(f0s, "f0")
    qs = check_sweep(qs, "q")
    code = tuned_code(f0s, target)
    check_rising(f0s)

    steps = [f0s[c + 1] / f0s[c] - 1 for c in range(CODES - 1)]
    return {
        "code": code,
        "f0_err_pct": abs(f0s[code] / target - 1) * 100,
        "step_max_pct": max(steps) * 100,
        "f0_lowest_hz": min(f0s),
        "f0_highest_hz": max(f0s),
        "q_tuned": qs[code],
    }


# Files

def read_figures(path: Path, names: Iterable[str]) -> dict[str, tuple[float, int]]:
    """The named figures of an ngspice log as {name: (value, line)}, each printed exactly once.

    Names are matched in lower case. Other `name = value` lines are left alone,
    so a bench may print what it likes beside the figures we read.
    """
    names = list(names)
    wanted = {name.lower() for name in names}
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror or error}") from None

    # blank the other lines, so parse_figures checks only ours and keeps the line numbers
    kept = []
    for number, line in enumerate(text.splitlines(), 1):
        figure = FIGURE_RE.match(line)
        assignment = re.match(r"^\s*([A-Za-z_]\w*)\s*=", line)
        if figure and figure.group(1).lower() in wanted:
            kept.append(line)
        elif assignment and assignment.group(1).lower() in wanted:
            raise MeasureError(f"{path}:{number}: cannot read the value of '{assignment.group(1)}': {line.strip()}")
        else:
            kept.append("")
    try:
        parse_figures("\n".join(kept), str(path))
    except SimulationError as error:
        raise MeasureError(str(error)) from None

    found: dict[str, tuple[float, int]] = {}
    for number, line in enumerate(kept, 1):
        match = FIGURE_RE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise MeasureError(f"{path}:{number}: {name} is printed again, first on line {found[name][1]}")
        found[name] = (float(match.group(2)), number)

    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError(f"{path}: no figure {', '.join(missing)}")
    return found


def _code_names() -> list[str]:
    return [f"{figure}_{code:02d}" for figure in SWEPT for code in range(CODES)]


def read_trim(path: Path) -> tuple[list[float], list[float], Supply]:
    """f0 in Hz and q at every code of a trim log, and the supply current at the bench's tuned code."""
    names = _code_names()
    figures = read_figures(path, names + list(SUPPLY_NAMES))

    # a code printed as f0_5 or f0_16 means the deck sweeps other codes than we read
    text = path.read_text(errors="replace")
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE_RE.match(line)
        if match and CODE_NAME_RE.match(match.group(1).lower()) and match.group(1).lower() not in names:
            raise MeasureError(f"{path}:{number}: {match.group(1)} is not a code from 00 to {CODES - 1}")

    def sweep(figure: str) -> list[float]:
        values = []
        for code in range(CODES):
            name = f"{figure}_{code:02d}"
            value, number = figures[name]
            if not _fits(value, allow_zero=False):
                raise MeasureError(f"{path}:{number}: {name} = {value!r} is not {_kind(allow_zero=False)}")
            values.append(value)
        return values

    f0s = sweep("f0")
    qs = sweep("q")

    # supply at the bench's own nearest code
    code, code_line = figures["idd_code"]
    if not (code.is_integer() and 0 <= code < CODES):
        raise MeasureError(f"{path}:{code_line}: idd_code = {code!r} is not a whole number from 0 to {CODES - 1}")
    current, current_line = figures["idd_tuned"]
    if not _fits(current, allow_zero=True):
        raise MeasureError(f"{path}:{current_line}: idd_tuned = {current!r} is not {_kind(allow_zero=True)}")

    return f0s, qs, Supply(current, int(code), code_line)


# Commands

def measure_trim(folder: Path, target: float) -> dict[str, float]:
    target = check_target(target)
    log = Path(folder) / LOG
    f0s, qs, supply = read_trim(log)
    try:
        figures = trim_figures(f0s, qs, target)
    except MeasureError as error:
        raise MeasureError(f"{log}: {error}") from None

    # A mismatch fails, since the current would belong to another code. The bench
    # picks from unrounded f0s and we from the printed ones, so a near tie can split us.
    if supply.code != figures["code"]:
        raise MeasureError(f"{log}:{supply.code_line}: the bench measured idd_tuned at idd_code = {supply.code}, "
                           f"but the code tuned nearest {target!r} Hz is {figures['code']}")
    figures["idd_ua"] = supply.current_ua
    return figures


def run_folder(folder: Path | None) -> Path:
    return signoff_folder(folder, MeasureError)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cual.biquad_measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    trim = commands.add_parser("trim", help="the code tuned nearest the target f0, the trim's steps and range, "
                               "and q and supply current at the tuned code")
    trim.add_argument("--f0", type=float, required=True, help="target centre frequency, Hz")
    trim.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = run_folder(arguments.folder)
        result = measure_trim(folder, arguments.f0)
    except SimulationError as error:
        print(f"biquad_measure: {error}", file=sys.stderr)
        return 1

    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
