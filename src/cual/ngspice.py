"""ngspice runs through spicelib, one run folder and one thread per run."""

from __future__ import annotations

import math
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

PROJECT = Path(__file__).resolve().parents[2]
RUNS = PROJECT / "build" / "runs"
SEED = 12345

# one thread for every ngspice that this process starts
os.environ["OMP_NUM_THREADS"] = "1"


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something we cannot read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str = "tt"
    vdd: float = 1.8
    temp: float = 27.0
    res: str = "typical"
    cap: str = "typical"


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27.0),
    "ss": Corner("ss", "ss", 1.62, 125.0, "high", "high"),
    "ff": Corner("ff", "ff", 1.98, -40.0, "low", "low"),
}


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    if not root.is_dir():
        raise SimulationError(f"no process kit at {root} (set PDK_ROOT and PDK)")
    return root


def combined() -> Path:
    return pdk_root() / "libs.tech" / "combined"


# Lines that void a run.  ngspice keeps going after many of these, so the log
# is scanned rather than trusting the exit code.
ERROR_PATTERNS = [
    r"\berror\b",
    r"unknown subckt",
    r"incomplete or empty netlist",
    r"could not find a valid modelname",
    r"unable to find definition of model",
    r"\bfatal\b",
    r"no such vector",
    r"singular matrix",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"can't find",
    r"cannot open",
    r"could not open",
    r"not found",
    r"measure .* failed",
    r"\bfailed\b",
]
ERROR_RE = re.compile("|".join(ERROR_PATTERNS), re.IGNORECASE)

# Harmless lines that match the patterns above.
# A failed dynamic gmin stepping hands over to true gmin stepping, whose own failure is an error.
BENIGN_RE = re.compile(
    r"^Note: (No compatibility mode selected|Simulation executed)"
    r"|^Warning: Dynamic gmin stepping failed\s*$"
    r"|^\s*$",
    re.IGNORECASE,
)

FIGURE_RE = re.compile(r"^\s*([A-Za-z_][\w.\[\]()@:-]*)\s*=\s*(\S+)\s*$")
NUMBER_RE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass
class Result:
    folder: Path
    values: dict[str, list[float]] = field(default_factory=dict)
    log: str = ""

    def all(self, name: str) -> list[float]:
        if name not in self.values:
            raise SimulationError(f"{self.folder}: the run printed no figure '{name}'")
        return self.values[name]

    def __getitem__(self, name: str) -> float:
        values = self.all(name)
        if len(values) != 1:
            raise SimulationError(f"{self.folder}: figure '{name}' was printed {len(values)} times")
        return values[0]


def corner_header(corner: Corner) -> str:
    """The kit's model section for one corner, with res and cap moved as the corner asks."""
    lib = combined() / "sky130.lib.spice"
    text = lib.read_text()
    match = re.search(rf"^\.lib {corner.process}\s*$(.*?)^\.endl {corner.process}\s*$", text, re.M | re.S)
    if not match:
        raise SimulationError(f"process '{corner.process}' not in {lib}")
    body = match.group(1)
    if corner.res not in ("typical", "high", "low") or corner.cap not in ("typical", "high", "low"):
        raise SimulationError(f"corner {corner.name}: res and cap must be typical, high or low")
    res = "nom" if corner.res == "typical" else corner.res
    cap = "nom" if corner.cap == "typical" else corner.cap
    body = body.replace("parameters_res_nom", f"parameters_res_{res}")
    body = body.replace("parameters_cap_nom", f"parameters_cap_{cap}")
    body = body.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")

    lines = []
    for line in body.splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include:
            path = combined() / include.group(1)
            if not path.is_file():
                raise SimulationError(f"corner {corner.name}: kit file {path} is missing")
            line = f'.include "{path}"'
        lines.append(line)
    lines.append(f".temp {corner.temp:g}")
    lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


def run_folder(name: str) -> Path:
    safe = re.sub(r"[^\w.-]", "_", name)
    folder = RUNS / safe
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def write_spiceinit(folder: Path, seed: int) -> None:
    spinit = combined() / "spinit"
    if not spinit.is_file():
        raise SimulationError(f"kit file {spinit} is missing")
    text = spinit.read_text()
    text += f"\nset num_threads=1\nset rndseed={seed}\n"
    (folder / ".spiceinit").write_text(text)


def compose(deck: str, header: str = "", includes: list[Path] | None = None, seed: int = SEED) -> str:
    """Put the models and cells after the deck's title line.

    ngspice draws the kit's mismatch while it parses, before .spiceinit's
    rndseed takes hold, so the seed must also be an option in the deck.
    """
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError("a deck must begin with a title line")
    extra = [header.rstrip("\n")] if header else []
    for path in includes or []:
        path = Path(path)
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        extra.append(f'.include "{path.resolve()}"')
    extra.append(f".option num_threads=1 seed={seed}")
    return "\n".join([lines[0], *extra, *lines[1:]]) + "\n"


def parse_figures(log: str, source: str = "log") -> dict[str, list[float]]:
    figures: dict[str, list[float]] = {}
    for number, line in enumerate(log.splitlines(), 1):
        match = FIGURE_RE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER_RE.match(value):
            raise SimulationError(f"{source}:{number}: cannot read the value of '{name}': {line.strip()}")
        number_value = float(value)
        if not math.isfinite(number_value):
            raise SimulationError(f"{source}:{number}: '{name}' is not finite: {line.strip()}")
        figures.setdefault(name, []).append(number_value)
    return figures


def scan_errors(log: str, source: str = "log") -> None:
    for number, line in enumerate(log.splitlines(), 1):
        if BENIGN_RE.search(line):
            continue
        if ERROR_RE.search(line):
            raise SimulationError(f"{source}:{number}: ngspice reported: {line.strip()}")


def run(
    deck: str | Path,
    name: str,
    corner: Corner | None = None,
    includes: list[Path] | None = None,
    seed: int = SEED,
) -> Result:
    """Run one deck in its own folder and return the figures it printed.

    `deck` is a path or the deck's text.  With a corner, the kit's models, the
    temperature and the vdd parameter are put in after the title line.
    """
    if isinstance(deck, Path):
        if not deck.is_file():
            raise SimulationError(f"deck {deck} is missing")
        text = deck.read_text()
    else:
        text = deck
    header = corner_header(corner) if corner else ""

    folder = run_folder(name)
    write_spiceinit(folder, seed)
    netlist = folder / "deck.sp"
    netlist.write_text(compose(text, header, includes, seed))

    if not NGspiceSimulator.is_available():
        raise SimulationError("ngspice is not on PATH")
    NGspiceSimulator.set_compatibility_mode("hsa")
    code = NGspiceSimulator.run(netlist, cwd=folder, exe_log=True)

    log_path = folder / "deck.log"
    console = folder / "deck.exe.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    console_text = console.read_text(errors="replace") if console.is_file() else ""
    scan_errors(console_text, str(console))
    scan_errors(log, str(log_path))
    if code != 0:
        raise SimulationError(f"{netlist}: ngspice exited with {code}")
    if not log:
        raise SimulationError(f"{netlist}: ngspice wrote no log")
    return Result(folder, parse_figures(log, str(log_path)), log)


# sign-off post steps

def signoff_folder(folder: Path | None, error: type[SimulationError] = SimulationError) -> Path:
    """The run folder a post step reads: the one given, else $SIGNOFF_DIR."""
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            raise error("no run folder: give --folder or set SIGNOFF_DIR")
        folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise error(f"run folder {folder} is missing")
    return folder


def print_figures(figures: dict[str, float]) -> None:
    # full precision, so that rounding never carries a figure across its limit
    for name, value in figures.items():
        print(f"{name} = {value!r}")
