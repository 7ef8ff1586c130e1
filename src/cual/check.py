"""The biquad's benches on its schematic at tt, ss and ff, outside sign-off, with the figures against the limits."""

from __future__ import annotations

import math
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import biquad_measure, ngspice, thd
from .bias_trim import BLOCK as BIAS_BLOCK

PROJECT = Path(__file__).resolve().parents[2]
BENCHES = PROJECT / "benches" / "biquad"
LIMITS = PROJECT / "signoff" / "biquad.limits.toml"
CORNERS = ("tt", "ss", "ff")
TARGET_HZ = 1e7
THD_CYCLES = 10


class CheckError(ngspice.SimulationError):
    """A limits file or bench that the check cannot use."""


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    vdd: float | None = None

    def met(self, value: float) -> bool:
        if not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def limit(self) -> str:
        parts = []
        if self.minimum is not None:
            parts.append(f">= {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"<= {self.maximum:g}")
        return ", ".join(parts)


def read_rows(path: Path = LIMITS, benches: tuple[str, ...] = ("trim", "noise", "thd")) -> list[Row]:
    """The limits file's rows on the given benches, leaving out those sampled for mismatch."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"limits file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    rows = []
    for spec in data.get("spec", []):
        figure = spec.get("figure", "")
        if "." not in figure:
            raise CheckError(f"{path}: row {spec.get('name')!r} has no bench.figure")
        bench, name = figure.split(".", 1)
        if bench not in benches or "samples" in spec:
            continue
        if "min" not in spec and "max" not in spec:
            raise CheckError(f"{path}: row {spec.get('name')!r} has no limit")
        vdd = spec.get("at", {}).get("vdd")
        rows.append(Row(spec["name"], bench, name, spec.get("min"), spec.get("max"), vdd))
    if not rows:
        raise CheckError(f"{path}: no row on the benches {', '.join(benches)}")
    return rows


def run_bench(bench: str, corner: ngspice.Corner, schematic: Path) -> dict[str, float]:
    """One bench at one corner, with the figures its post step would print under sign-off."""
    deck = BENCHES / f"{bench}.sp"
    label = f"check_{bench}_{corner.name}_{corner.vdd:g}"
    result = ngspice.run(deck, label, corner, includes=[BIAS_BLOCK / "bias_trim.spice", schematic])
    figures = {name: values[-1] for name, values in result.values.items()}
    shutil.copyfile(result.folder / "deck.log", result.folder / "run.log")
    if bench == "trim":
        figures.update(biquad_measure.measure_trim(result.folder, TARGET_HZ))
    elif bench == "thd":
        figures.update(thd.measure(result.folder, THD_CYCLES))
    return figures


def check(schematic: Path, rows: list[Row], corners: tuple[str, ...] = CORNERS,
          workers: int = 4) -> dict[tuple[str, str], float]:
    """Every row's figure at every corner, as {(row, corner): value}."""
    jobs = {}
    for row in rows:
        for name in corners:
            corner = ngspice.CORNERS[name]
            if row.vdd is not None:
                corner = replace(corner, vdd=float(row.vdd))
            jobs.setdefault((row.bench, corner), []).append(row)

    def one(job):
        bench, corner = job
        return job, run_bench(bench, corner, schematic)

    values = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for (bench, corner), figures in pool.map(one, jobs):
            for row in jobs[(bench, corner)]:
                if row.figure not in figures:
                    raise CheckError(f"bench {bench} at {corner.name} printed no {row.figure}")
                values[(row.name, corner.name)] = figures[row.figure]
    return values


def table(rows: list[Row], values: dict[tuple[str, str], float], corners: tuple[str, ...] = CORNERS) -> str:
    lines = [f"{'row':16} {'limit':18} " + " ".join(f"{corner:>12}" for corner in corners) + "  met"]
    for row in rows:
        cells, met = [], True
        for corner in corners:
            value = values.get((row.name, corner), math.nan)
            met = met and row.met(value)
            cells.append(f"{value:12.5g}")
        lines.append(f"{row.name:16} {row.limit():18} " + " ".join(cells) + ("  yes" if met else "  NO"))
    return "\n".join(lines)
