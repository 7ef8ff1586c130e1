"""Running generated Magic Tcl scripts, and the schematic reading that the layout generators share."""

from __future__ import annotations

import os
import subprocess
from pathlib import Path

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po_0p35"
MIM = "sky130_fd_pr__cap_mim_m3_1"

HERE = Path(__file__).resolve().parent
# the row placer that bias_trim uses, and the tiles' procedures
ROWS_LIBRARY = HERE / "rows.tcl"
TILES_LIBRARY = HERE / "tiles.tcl"
# Generated scripts source their library through this variable, so they hold no path of the checkout.
LIBRARY_VARIABLE = "CUAL_MAGIC_LIBRARY"


class LayoutError(RuntimeError):
    """The schematic has no layout rule, or Magic did not write the GDS file."""


def netlist_devices(text: str, subcircuit: str | None = None) -> tuple[list[str], list[tuple[str, str, list[str], dict]]]:
    """A subcircuit's ports and its devices as (name, model, nodes, parameters).

    Without a name the text holds one subcircuit; with one, only that subcircuit is read."""
    ports: list[str] | None = None
    devices = []
    inside = subcircuit is None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if subcircuit is None or fields[1] == subcircuit:
                inside = True
                ports = fields[2:]
            continue
        if keyword == ".ends":
            if subcircuit is not None and inside:
                break
            continue
        if inside and fields[0][0] in "Xx":
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices.append((fields[0], nodes.pop(), nodes, parameters))
    if ports is None:
        raise LayoutError(f"the netlist holds no subcircuit {subcircuit or ''}".rstrip())
    return ports, devices


def magic_gds(cell: str, script_text: str, out_dir: Path, library: Path) -> Path:
    """Run one generated layout script in Magic and return the GDS it wrote."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / f"{cell}.tcl"
    script.write_text(script_text)
    gds = out_dir / f"{cell}.gds"
    log = out_dir / f"{cell}.magic.log"
    gds.unlink(missing_ok=True)

    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not rcfile.is_file():
        raise LayoutError(f"Magic start-up file {rcfile} is missing; is PDK_ROOT set?")

    # Magic reads its console once the script ends, so it gets an empty one and stops.
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    environment = {**os.environ, LIBRARY_VARIABLE: str(Path(library).resolve())}
    try:
        result = subprocess.run(command, cwd=out_dir, stdin=subprocess.DEVNULL, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise LayoutError("magic is not on PATH") from error
    log.write_text(result.stdout)

    if result.returncode != 0 or not gds.is_file():
        last_lines = "\n".join(result.stdout.splitlines()[-20:])
        reason = f"exit status {result.returncode}" if result.returncode else "no GDS written"
        raise LayoutError(f"Magic failed on {script} ({reason}), log in {log}:\n{last_lines}")
    return gds
