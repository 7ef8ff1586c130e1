"""Saturation margin V_DS - V_DSAT of every transistor of a cell, read from ngspice's `show`."""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

SCALES = (0.5, 1.0, 2.0)
PARAMETERS = ("vds", "vdsat")
MARKER_RE = re.compile(r"^saturation at bias scale (\S+)\s*$")
FET_RE = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.IGNORECASE)
NUMBER_RE = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
NOT_FINITE_RE = re.compile(r"^[-+]?(nan|inf|infinity)$", re.IGNORECASE)


class SaturationError(ValueError):
    """A log or netlist from which the margins cannot be read."""


@dataclass(frozen=True)
class Transistor:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str

    @property
    def shorted(self) -> bool:
        return self.drain == self.source

    @property
    def key(self) -> tuple[str, str, frozenset[str]]:
        return self.polarity, self.gate, frozenset((self.drain, self.source))


@dataclass(frozen=True)
class Margin:
    scale: float
    device: str
    instance: str
    vds: float
    vdsat: float

    @property
    def margin_mv(self) -> float:
        # Magic may swap drain and source, and a pfet's vds is stored with its sign flipped.
        return (abs(self.vds) - self.vdsat) * 1e3


# log

def _number(text: str, where: str) -> float:
    if not NUMBER_RE.match(text) and not NOT_FINITE_RE.match(text):
        raise SaturationError(f"{where}: cannot read the number '{text}'")
    value = float(text)
    if not math.isfinite(value):
        raise SaturationError(f"{where}: '{text}' is not finite")
    return value


def _instance(name: str, instance: str, where: str) -> str:
    prefix = f"m.{instance.lower()}."
    if not name.lower().startswith(prefix):
        raise SaturationError(f"{where}: device {name} is not inside instance {instance}")
    rest = name[len(prefix):]
    if "." not in rest:
        raise SaturationError(f"{where}: device name {name} is cut before the end of its instance name")
    return rest.split(".", 1)[0].lower()


def _block(lines: list[str], start: int, path: Path, instance: str,
           values: dict[str, tuple[float, float]]) -> int:
    """Read one `show` block from its device row and return the index after it."""
    where = f"{path}:{start + 1}"
    devices = [_instance(name, instance, where) for name in lines[start].split()[1:]]
    rows: dict[str, list[float]] = {}

    index = start + 1
    while index < len(lines) and lines[index].strip():
        row_where = f"{path}:{index + 1}"
        fields = lines[index].split()
        name, cells = fields[0], fields[1:]
        if len(cells) != len(devices):
            raise SaturationError(f"{row_where}: row '{name}' has {len(cells)} columns for {len(devices)} devices")
        if name in PARAMETERS:
            rows[name] = [_number(cell, row_where) for cell in cells]
        elif name != "model":
            raise SaturationError(f"{row_where}: unexpected row '{name}' in a show block")
        index += 1

    for parameter in PARAMETERS:
        if parameter not in rows:
            raise SaturationError(f"{where}: show block without a {parameter} row")
    for column, device in enumerate(devices):
        if device in values:
            raise SaturationError(f"{where}: device {device} shown twice at one bias scale")
        values[device] = (rows["vds"][column], rows["vdsat"][column])
    return index


def read_log(path: Path, instance: str) -> dict[float, dict[str, tuple[float, float]]]:
    """vds and vdsat of each device of the instance, by bias scale."""
    path = Path(path)
    if not path.is_file():
        raise SaturationError(f"log {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    scales: dict[float, dict[str, tuple[float, float]]] = {}
    marker_lines: dict[float, int] = {}
    current = None

    index = 0
    while index < len(lines):
        line = lines[index]
        marker = MARKER_RE.match(line.strip())
        if marker:
            scale = _number(marker.group(1), f"{path}:{index + 1}")
            if scale in scales:
                raise SaturationError(f"{path}:{index + 1}: bias scale {scale:g} appears twice")
            current = scales[scale] = {}
            marker_lines[scale] = index + 1
            index += 1
        elif current is not None and line.split()[:1] == ["device"]:
            index = _block(lines, index, path, instance, current)
        else:
            index += 1

    if not scales:
        raise SaturationError(f"{path}: no line 'saturation at bias scale'")
    for scale, values in scales.items():
        if not values:
            raise SaturationError(f"{path}:{marker_lines[scale]}: no show block after bias scale {scale:g}")
    return scales


# netlist

def _logical_lines(path: Path) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_netlist(path: Path, cell: str) -> list[Transistor]:
    """The MOSFETs of one subcircuit, shorted dummies included."""
    path = Path(path)
    if not path.is_file():
        raise SaturationError(f"netlist {path} is missing")
    transistors: list[Transistor] = []
    found = inside = False

    for number, line in _logical_lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue

        nodes = [field for field in fields[1:] if "=" not in field]
        if not nodes or not FET_RE.match(nodes[-1]):
            continue
        model = nodes[-1].lower()
        nets = [net.lower() for net in nodes[:-1]]
        if len(nets) != 4:
            raise SaturationError(f"{path}:{number}: {fields[0]} has {len(nets)} nets, "
                                  "drain, gate, source and body expected")
        if "pfet" in model:
            polarity = "pfet"
        elif "nfet" in model:
            polarity = "nfet"
        else:
            raise SaturationError(f"{path}:{number}: cannot tell the polarity of {model}")
        transistors.append(Transistor(fields[0], polarity, nets[0], nets[1], nets[2]))

    if not found:
        raise SaturationError(f"{path}: no subcircuit {cell}")
    if not transistors:
        raise SaturationError(f"{path}: subcircuit {cell} holds no transistor")
    names = [transistor.name.lower() for transistor in transistors]
    if len(set(names)) != len(names):
        twice = sorted({name for name in names if names.count(name) > 1})
        raise SaturationError(f"{path}: transistor {', '.join(twice)} appears twice in {cell}")
    return transistors


def schematic_names(transistors: list[Transistor], schematic: Path, cell: str) -> dict[str, str]:
    """Each transistor's name in the schematic, found by polarity, gate and drain and source nets."""
    by_key: dict[tuple, list[str]] = {}
    for device in read_netlist(schematic, cell):
        if not device.shorted:
            by_key.setdefault(device.key, []).append(device.name)

    names = {}
    for transistor in transistors:
        if transistor.shorted:
            continue
        if transistor.key not in by_key:
            raise SaturationError(
                f"{schematic}: no {transistor.polarity} with gate {transistor.gate} between "
                f"{transistor.drain} and {transistor.source}, as {transistor.name} has")
        names[transistor.name.lower()] = "/".join(by_key[transistor.key])
    return names


# margins

def margins(log: Path, netlist: Path, cell: str, instance: str, schematic: Path | None = None,
            scales: tuple[float, ...] | None = SCALES) -> dict[float, list[Margin]]:
    """The margin of every transistor but the shorted ones, by bias scale."""
    values = read_log(log, instance)
    transistors = read_netlist(netlist, cell)
    if schematic is None:
        names = {transistor.name.lower(): transistor.name for transistor in transistors}
    else:
        names = schematic_names(transistors, schematic, cell)

    if scales is not None and sorted(values) != sorted(scales):
        found = ", ".join(f"{scale:g}" for scale in values)
        wanted = ", ".join(f"{scale:g}" for scale in scales)
        raise SaturationError(f"{log}: bias scales {found} in the log, {wanted} expected")

    known = {transistor.name.lower() for transistor in transistors}
    measured = {transistor.name.lower() for transistor in transistors if not transistor.shorted}
    result = {}
    for scale, devices in values.items():
        for device in devices:
            if device not in known:
                raise SaturationError(f"{log}: device {device} at bias scale {scale:g} is not in "
                                      f"subcircuit {cell} of {netlist}")
        missing = sorted(measured - set(devices))
        if missing:
            raise SaturationError(f"{log}: transistor {', '.join(missing)} of {netlist} is missing "
                                  f"from the log at bias scale {scale:g}")
        result[scale] = [Margin(scale, names[device], device, *devices[device])
                         for device in sorted(measured)]
    return result


def worst(log: Path, netlist: Path, cell: str, instance: str, schematic: Path | None = None,
          scales: tuple[float, ...] | None = SCALES) -> dict[float, Margin]:
    """The least margin at each bias scale."""
    return {scale: min(entries, key=lambda entry: (entry.margin_mv, entry.instance))
            for scale, entries in margins(log, netlist, cell, instance, schematic, scales).items()}


def describe(margin: Margin) -> str:
    device = margin.device
    if margin.instance != device.lower():
        device += f" ({margin.instance})"
    return (f"worst at bias scale {margin.scale:g}: {device}, vds {abs(margin.vds) * 1e3:.1f} mV, "
            f"vdsat {margin.vdsat * 1e3:.1f} mV, margin {margin.margin_mv:.1f} mV")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cual.saturation", description=__doc__)
    parser.add_argument("--log", type=Path, help="ngspice output (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--netlist", type=Path, help="netlist simulated (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--schematic", type=Path, help="schematic whose device names are printed")
    arguments = parser.parse_args(argv)

    try:
        log = arguments.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise SaturationError("no log: give --log or set SIGNOFF_DIR")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        netlist = arguments.netlist
        if netlist is None:
            if not os.environ.get("SIGNOFF_NETLIST"):
                raise SaturationError("no netlist: give --netlist or set SIGNOFF_NETLIST")
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        results = worst(log, netlist, arguments.cell, arguments.instance, arguments.schematic)
    except SaturationError as error:
        print(f"saturation: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"saturation: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for scale in sorted(results):
        print(f"sat_margin_mv = {results[scale].margin_mv:.4g}")
        print(describe(results[scale]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
