"""The request file of a block: what is wanted, in which kit, and the figures it must meet."""

from __future__ import annotations

import difflib
import math
import re
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .ngspice import CORNERS

KINDS = ("bandpass", "resonator")
KITS = ("sky130",)


class TargetError(ValueError):
    """A target file that is missing or holds fields we cannot use; every problem found is in the message."""

    def __init__(self, path: Path, problems: list[str]):
        self.path = Path(path)
        self.problems = list(problems)
        super().__init__(f"{path}: " + "; ".join(self.problems))


@dataclass(frozen=True)
class Target:
    kind: str
    kit: str
    f0_hz: float
    q: float
    q_tolerance: float
    vdd: float
    supply_current_ua: float
    area_um2: float
    noise_nv: float
    thd_pct: float
    thd_input_mvppd: float
    corners: tuple[str, ...]
    path: Path

    @property
    def q_min(self) -> float:
        return self.q * (1 - self.q_tolerance)

    @property
    def q_max(self) -> float:
        return self.q * (1 + self.q_tolerance)


FIELDS = [field.name for field in fields(Target) if field.name != "path"]
NUMBERS = [name for name in FIELDS if name not in ("kind", "kit", "corners")]


def load(path: Path) -> Target:
    path = Path(path)
    if not path.is_file():
        raise TargetError(path, ["no such target file"])
    try:
        text = path.read_text(encoding="utf-8")
        data = tomllib.loads(text)
    except UnicodeDecodeError as error:
        raise TargetError(path, [f"not UTF-8 text ({error.reason})"]) from None
    except tomllib.TOMLDecodeError as error:
        raise TargetError(path, [toml_problem(text, error)]) from None

    problems = [unknown_field(name) for name in data if name not in FIELDS]
    for name in FIELDS:
        if name not in data:
            problems.append(f"field '{name}' is missing")
        elif name in NUMBERS:
            problems += number_problems(name, data[name])
        elif name == "kind" and data[name] not in KINDS:
            problems.append(f"field 'kind' must be one of {', '.join(KINDS)}, not {data[name]!r}")
        elif name == "kit" and data[name] not in KITS:
            problems.append(f"field 'kit' must be one of {', '.join(KITS)}, not {data[name]!r}")
        elif name == "corners":
            problems += corner_problems(data[name])
    if problems:
        raise TargetError(path, problems)

    values = {name: float(data[name]) for name in NUMBERS}
    return Target(kind=data["kind"], kit=data["kit"], corners=tuple(data["corners"]), path=path, **values)


def unknown_field(name: str) -> str:
    nearest = difflib.get_close_matches(name, FIELDS, n=1)
    hint = f", did you mean '{nearest[0]}'?" if nearest else ""
    return f"unknown field '{name}'{hint} (the fields are {', '.join(FIELDS)})"


def number_problems(name: str, value) -> list[str]:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return [f"field '{name}' must be a number, not {value!r}"]
    if not math.isfinite(value) or value <= 0:
        return [f"field '{name}' must be a positive number, not {value!r}"]
    if name == "q_tolerance" and value >= 1:
        return [f"field 'q_tolerance' is a fraction of q and must be below 1, not {value!r}"]
    return []


def corner_problems(value) -> list[str]:
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        return [f"field 'corners' must be a list of corner names, not {value!r}"]
    if not value:
        return [f"field 'corners' is empty (the corners are {', '.join(CORNERS)})"]
    problems = [f"field 'corners' names unknown corner '{name}' (the corners are {', '.join(CORNERS)})"
                for name in dict.fromkeys(value) if name not in CORNERS]
    problems += [f"field 'corners' repeats '{name}'"
                 for name in dict.fromkeys(value) if value.count(name) > 1]
    return problems


def toml_problem(text: str, error: tomllib.TOMLDecodeError) -> str:
    """The decoder's complaint, with the field of the line it points at when that line has one."""
    match = re.search(r"at line (\d+)", str(error))
    if match:
        number = int(match.group(1))
        lines = text.splitlines()
        key = re.match(r"\s*([A-Za-z0-9_-]+)\s*=", lines[number - 1]) if number <= len(lines) else None
        if key:
            return f"field '{key.group(1)}' on line {number} is not valid TOML ({error})"
    return f"not valid TOML ({error})"
