"""The biquad's trim, noise and THD benches on its schematic at tt, ss and ff, run once for the session."""

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cual import biquad, biquad_measure, ngspice, thd

PROJECT = Path(__file__).resolve().parents[1]
SCHEMATIC = biquad.BLOCK / "biquad.spice"
BIAS = PROJECT / "blocks" / "bias_trim" / "bias_trim.spice"
BENCHES = PROJECT / "benches" / "biquad"
NAMES = ("trim", "noise", "thd")
CORNERS = ("tt", "ss", "ff")
TARGET_HZ = 1e7
THD_CYCLES = 10


def run_one(bench: str, corner: str) -> tuple[ngspice.Result, dict[str, float]]:
    """One bench at one corner, with the figures that its sign-off post step prints."""
    result = ngspice.run(BENCHES / f"{bench}.sp", f"test_schematic_{bench}_{corner}", ngspice.CORNERS[corner],
                         includes=[BIAS, SCHEMATIC])
    shutil.copyfile(result.folder / "deck.log", result.folder / "run.log")
    figures = {}
    if bench == "trim":
        figures = biquad_measure.measure_trim(result.folder, TARGET_HZ)
    elif bench == "thd":
        figures = thd.measure(result.folder, THD_CYCLES)
    return result, figures


def run_all() -> dict[tuple[str, str], tuple[ngspice.Result, dict[str, float]]]:
    jobs = [(bench, corner) for corner in CORNERS for bench in NAMES]
    # the slow transients first, so that two workers end together
    jobs.sort(key=lambda job: NAMES.index(job[0]), reverse=True)
    workers = max(1, min(len(jobs), os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: run_one(*job), jobs))
    return dict(zip(jobs, done))
