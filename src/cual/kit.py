"""Files of the process kit that are not loaded through sky130.lib.spice."""

from __future__ import annotations

import re
from pathlib import Path

from .ngspice import SimulationError, combined, pdk_root

SPIRALS = ("sky130_fd_pr__ind_03_90", "sky130_fd_pr__ind_05_125", "sky130_fd_pr__ind_05_220")


def spice_folder() -> Path:
    return pdk_root() / "libs.ref" / "sky130_fd_pr" / "spice"


def spiral_model(name: str, folder: Path | None = None) -> Path:
    """The model file that defines one spiral subcircuit."""
    path = Path(folder or spice_folder()) / f"{name}.model.spice"
    if not path.is_file():
        raise SimulationError(f"spiral model file {path} is missing (no subcircuit '{name}' without it)")
    return path


def mim_density() -> float:
    """Nominal cap_mim_m3_1 capacitance per plate area, F/um2."""
    path = combined() / "continuous" / "parameters_cap_nom.spice"
    if not path.is_file():
        raise SimulationError(f"kit file {path} is missing")
    match = re.search(r"^\.param\s+sw_cap_mim_ca\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor",
                      path.read_text(), re.M)
    if not match:
        raise SimulationError(f"{path}: no nominal sw_cap_mim_ca")
    value = float(match.group(1))
    if value <= 0:
        raise SimulationError(f"{path}: sw_cap_mim_ca is {value}")
    return value
