"""Bounding boxes of the kit's drawn spiral coils, read by KLayout and by Magic."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

PROJECT = Path(__file__).resolve().parents[2]
RUNS = PROJECT / "build" / "runs"

COILS = ("sky130_fd_pr__rf_test_coil1", "sky130_fd_pr__rf_test_coil2", "sky130_fd_pr__rf_test_coil3")

CELL_RE = re.compile(r"^[\w.$-]+$")


class CoilError(RuntimeError):
    """A coil layout that is missing or that a reader could not measure."""


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def width(self) -> float:
        return self.right - self.left

    @property
    def height(self) -> float:
        return self.top - self.bottom

    @property
    def area(self) -> float:
        return self.width * self.height


def kit() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")


def kit_gds() -> Path:
    gds = kit() / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
    if not gds.is_file():
        raise CoilError(f"kit layout {gds} is missing (set PDK_ROOT and PDK)")
    return gds


def _check_gds(gds: Path) -> Path:
    gds = Path(gds)
    if not gds.is_file():
        raise CoilError(f"layout {gds} is missing")
    return gds.resolve()


def boxes_klayout(gds: Path, cells: tuple[str, ...] = COILS) -> dict[str, Box]:
    gds = _check_gds(gds)
    layout = db.Layout()
    layout.read(str(gds))

    boxes = {}
    for name in cells:
        cell = layout.cell(name)
        if cell is None:
            raise CoilError(f"cell {name} is not in {gds}")
        box = cell.dbbox()
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise CoilError(f"cell {name} in {gds} has an empty box")
        boxes[name] = Box(box.left, box.bottom, box.right, box.top)
    return boxes


def magic_script(gds: Path, cells: tuple[str, ...]) -> str:
    # load of an absent cell makes a new empty one with box 0 0 1 1, so ask first
    return "\n".join([
        "gds readonly true",
        "gds rescale false",
        f"gds read {{{gds}}}",
        f"foreach c {{{' '.join(cells)}}} {{",
        '    if {[cellname list exists $c] eq "0"} { puts "MISSING $c"; continue }',
        "    load $c",
        "    select top cell",
        '    puts "BOX $c [box values] [cif scale out]"',
        "}",
        "quit -noprompt",
    ]) + "\n"


def parse_magic_boxes(text: str, cells: tuple[str, ...] = COILS, source: str = "magic") -> dict[str, Box]:
    boxes = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "MISSING" and len(fields) == 2 and fields[1] in cells:
            raise CoilError(f"cell {fields[1]} is not in the layout Magic read")
        if fields[0] != "BOX":
            continue
        if len(fields) != 7:
            raise CoilError(f"{source}:{number}: a BOX line needs a cell, four edges and a scale: {line.strip()}")
        name = fields[1]
        try:
            left, bottom, right, top, scale = (float(field) for field in fields[2:])
        except ValueError:
            raise CoilError(f"{source}:{number}: cannot read the box of {name}: {line.strip()}") from None
        # Magic prints the scale in single precision, 0.004999999888 for 0.005
        scale = round(scale, 9)
        box = Box(left * scale, bottom * scale, right * scale, top * scale)
        if not (box.width > 0 and box.height > 0):
            raise CoilError(f"{source}:{number}: cell {name} has an empty box: {line.strip()}")
        boxes[name] = box

    for name in cells:
        if name not in boxes:
            raise CoilError(f"{source}: no BOX line for cell {name}")
    return {name: boxes[name] for name in cells}


def boxes_magic(gds: Path, cells: tuple[str, ...] = COILS, folder: Path | None = None) -> dict[str, Box]:
    gds = _check_gds(gds)
    for name in cells:
        if not CELL_RE.match(name):
            raise CoilError(f"cell name {name!r} cannot go into a Magic script")

    root = kit()
    rcfile = root / "libs.tech" / "magic" / f"{root.name}.magicrc"
    if not rcfile.is_file():
        raise CoilError(f"Magic start-up file {rcfile} is missing (set PDK_ROOT and PDK)")

    # run folder
    folder = Path(folder) if folder else RUNS / "coils_magic"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    script = folder / "coils.tcl"
    script.write_text(magic_script(gds, cells))
    output = folder / "magic.txt"

    # Magic
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise CoilError("magic is not on PATH") from error
    output.write_text(result.stdout)
    if result.returncode != 0:
        last_lines = "\n".join(result.stdout.splitlines()[-20:])
        raise CoilError(f"Magic failed on {script} (exit status {result.returncode}), "
                        f"output in {output}:\n{last_lines}")

    return parse_magic_boxes(result.stdout, cells, str(output))
