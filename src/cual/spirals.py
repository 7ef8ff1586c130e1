"""Benches and figures of the kit's three spiral inductor models."""

from __future__ import annotations

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import coils, kit, ngspice

SPOTS = {"1khz": 1e3, "1mhz": 1e6, "10mhz": 1e7, "100mhz": 1e8, "1ghz": 1e9}
SPOT_NAMES = {"1khz": "1 kHz", "1mhz": "1 MHz", "10mhz": "10 MHz", "100mhz": "100 MHz", "1ghz": "1 GHz"}
SWEEP_START = 1e8
SWEEP_STOP = 1e11
SWEEP_POINTS = 1000  # per decade

# The kit draws no layout for a model, so each model is paired with the drawn
# test coil of the same rank in size.
COIL_OF = dict(zip(kit.SPIRALS, coils.COILS))


class SpiralError(RuntimeError):
    """A spiral bench or figure that cannot be made."""


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    node_a: str
    node_b: str
    value: float


@dataclass
class Figures:
    model: str
    spots: dict[str, tuple[float, float, float]] = field(default_factory=dict)
    srf: float = 0.0
    q_peak: float = 0.0
    f_peak: float = 0.0
    sweep: list[tuple[float, float, float]] = field(default_factory=list, repr=False)

    def value(self, name: str) -> float:
        """A figure by its published name: l_1khz, q_1ghz, r_1mhz, srf, q_peak, f_peak."""
        if name in ("srf", "q_peak", "f_peak"):
            return getattr(self, name)
        match = re.fullmatch(r"([lqr])_(\w+)", name)
        if not match or match.group(2) not in self.spots:
            raise SpiralError(f"{self.model}: no figure '{name}'")
        return self.spots[match.group(2)]["lqr".index(match.group(1))]

    def q_reached(self, q: float) -> float | None:
        """The lowest swept frequency at which Q reaches q, below self-resonance."""
        previous = None
        for frequency, real, imaginary in self.sweep:
            if imaginary <= 0:
                return None
            quality = imaginary / real
            if quality >= q:
                if previous is None:
                    return frequency
                f_low, q_low = previous
                fraction = (q - q_low) / (quality - q_low)
                return 10 ** (math.log10(f_low) + fraction * (math.log10(frequency) - math.log10(f_low)))
            previous = (frequency, quality)
        return None


# subcircuit

def read_subcircuit(path: Path, name: str) -> list[Element]:
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"spiral model file {path} is missing")
    elements = []
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        words = text.split()
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if not inside or not text or text.startswith("*"):
            continue
        if text.lower().startswith(".ends"):
            break
        match = re.fullmatch(r"([RLC]\w*)\s+(\S+)\s+(\S+)\s+(?:[rlc]\s*=\s*)?'?([-+0-9.eE]+)'?", text, re.I)
        if not match:
            raise SpiralError(f"{path}:{number}: cannot read the element: {text}")
        element, node_a, node_b, value = match.groups()
        elements.append(Element(element, element[0].upper(), node_a, node_b, float(value)))
    if not inside:
        raise SpiralError(f"{path}: no subcircuit '{name}'")
    if not elements:
        raise SpiralError(f"{path}: subcircuit '{name}' is empty")
    return elements


def series_path(elements: list[Element], start: str = "a", end: str = "b") -> list[Element]:
    """The winding: the one path of resistors and inductors from start to end."""
    winding = [element for element in elements if element.kind in "RL"]
    paths = []

    def walk(node: str, used: list[Element]) -> None:
        if node == end:
            paths.append(list(used))
            return
        for element in winding:
            if element in used or node not in (element.node_a, element.node_b):
                continue
            following = element.node_b if node == element.node_a else element.node_a
            if any(following in (step.node_a, step.node_b) for step in used) or following == start:
                continue
            walk(following, used + [element])

    walk(start, [])
    if len(paths) != 1:
        raise SpiralError(f"{len(paths)} resistor and inductor paths from {start} to {end}, expected one")
    return paths[0]


def series_resistance(elements: list[Element]) -> float:
    return sum(element.value for element in series_path(elements) if element.kind == "R")


def series_inductance(elements: list[Element]) -> float:
    return sum(element.value for element in series_path(elements) if element.kind == "L")


# benches

def deck(model: str, include: Path | None, spots: dict[str, float] = SPOTS) -> str:
    """Port a driven by 1 A AC, b and sub grounded, ct left open."""
    lines = [f"* spiral {model}: Z seen at port a"]
    if include is not None:
        lines.append(f'.include "{Path(include).resolve()}"')
    lines += ["Iin 0 a dc 0 ac 1",
              f"Xspiral a 0 ct 0 {model}",
              ".control"]
    for label, frequency in spots.items():
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let l_{label} = imag(v(a))/(2*pi*real(frequency))",
                  f"let q_{label} = imag(v(a))/real(v(a))",
                  f"let r_{label} = real(v(a))",
                  f"print l_{label}", f"print q_{label}", f"print r_{label}"]
    lines += [f"ac dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
              "let zr = real(v(a))",
              "let zi = imag(v(a))",
              "meas ac srf when zi=0 cross=1",
              "wrdata sweep.txt zr zi",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(text: str, name: str) -> ngspice.Result:
    """Run a spiral deck, naming the model file when its include is missing."""
    try:
        return ngspice.run(text, name)
    except ngspice.SimulationError as error:
        match = re.search(r"unknown subckt.*?(sky130_fd_pr__ind_\w+)", str(error), re.I)
        if match and match.group(1) in kit.SPIRALS:
            raise SpiralError(f"{name}: the deck does not include the spiral model file "
                              f"{match.group(1)}.model.spice ({error})") from None
        raise


def read_sweep(path: Path) -> list[tuple[float, float, float]]:
    if not path.is_file():
        raise SpiralError(f"sweep file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            frequency, real, again, imaginary = (float(word) for word in words)
        except ValueError:
            raise SpiralError(f"{path}:{number}: cannot read the row: {line.strip()}") from None
        if again != frequency:
            raise SpiralError(f"{path}:{number}: the two columns of frequency differ")
        rows.append((frequency, real, imaginary))
    if len(rows) < 3:
        raise SpiralError(f"{path}: {len(rows)} rows, too few for a peak")
    return rows


def peak(sweep: list[tuple[float, float, float]]) -> tuple[float, float]:
    """Peak Q below self-resonance, refined by a parabola in log frequency."""
    inductive = []
    for row in sweep:
        if row[2] <= 0:
            break
        inductive.append(row)
    if len(inductive) < 3:
        raise SpiralError("fewer than three swept points below self-resonance")
    quality = [imaginary / real for _, real, imaginary in inductive]
    top = max(range(len(quality)), key=quality.__getitem__)
    if top in (0, len(quality) - 1):
        raise SpiralError(f"Q peaks at the sweep's edge, {inductive[top][0]:.4g} Hz")
    x = [math.log10(inductive[index][0]) for index in (top - 1, top, top + 1)]
    y = [quality[index] for index in (top - 1, top, top + 1)]
    curvature = ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])
    if curvature >= 0:
        raise SpiralError("the three highest points of Q do not make a peak")
    slope = (y[1] - y[0]) / (x[1] - x[0]) - curvature * (x[0] + x[1])
    vertex = -slope / (2 * curvature)
    height = y[1] + slope * (vertex - x[1]) + curvature * (vertex ** 2 - x[1] ** 2)
    return 10 ** vertex, height


def characterise(model: str, folder: Path | None = None, spots: dict[str, float] = SPOTS,
                 run_name: str | None = None) -> Figures:
    include = kit.spiral_model(model, folder)
    name = run_name or f"spiral_{model}"
    result = simulate(deck(model, include, spots), name)
    figures = Figures(model)
    for label in spots:
        figures.spots[label] = (result[f"l_{label}"], result[f"q_{label}"], result[f"r_{label}"])
    figures.srf = result["srf"]
    figures.sweep = read_sweep(result.folder / "sweep.txt")
    figures.f_peak, figures.q_peak = peak(figures.sweep)
    return figures


def characterise_all(folder: Path | None = None, spots: dict[str, float] = SPOTS, prefix: str = "spiral",
                     workers: int = 3) -> dict[str, Figures]:
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {model: pool.submit(characterise, model, folder, spots, f"{prefix}_{model}") for model in kit.SPIRALS}
        return {model: job.result() for model, job in jobs.items()}


# published figures

@dataclass(frozen=True)
class Comparison:
    model: str
    name: str
    ours: float
    published: float
    tolerance: float

    @property
    def met(self) -> bool:
        return abs(self.ours - self.published) <= self.tolerance


def tolerance(name: str, published: float) -> float:
    """Half a unit in the fourth significant figure; 0.1 % for the peak's frequency."""
    if published == 0:
        raise SpiralError(f"published figure '{name}' is zero")
    if name == "f_peak":
        return 1e-3 * abs(published)
    return 0.5 * 10 ** (math.floor(math.log10(abs(published))) - 3)


def read_published(path: Path) -> dict[str, dict[str, float]]:
    path = Path(path)
    if not path.is_file():
        raise SpiralError(f"published figures {path} are missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpiralError(f"{path}: {error}") from None
    published = {}
    for model, figures in data.items():
        if model not in kit.SPIRALS or not isinstance(figures, dict):
            raise SpiralError(f"{path}: '{model}' is not a spiral model of the kit")
        for name, value in figures.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value == 0:
                raise SpiralError(f"{path}: [{model}] {name} is not a non-zero number")
        published[model] = {name: float(value) for name, value in figures.items()}
    if not published:
        raise SpiralError(f"{path}: no published figures")
    return published


def compare(figures: dict[str, Figures], published: dict[str, dict[str, float]]) -> list[Comparison]:
    comparisons = []
    for model, values in published.items():
        if model not in figures:
            raise SpiralError(f"no bench figures for {model}")
        for name, value in values.items():
            comparisons.append(Comparison(model, name, figures[model].value(name), value, tolerance(name, value)))
    return comparisons


# the best spiral at a target

@dataclass(frozen=True)
class Choice:
    model: str
    l_f0: float
    q_f0: float
    capacitance: float
    mim_area: float
    coil: str
    coil_area: float
    f_q: float | None

    @property
    def area(self) -> float:
        return self.mim_area + self.coil_area


def choices(figures: dict[str, Figures], f0: float, q: float, coil_areas: dict[str, float],
            density: float, label: str = "f0") -> list[Choice]:
    """Each model resonated at f0 with cap_mim_m3_1; density in F/um2."""
    rows = []
    omega = 2 * math.pi * f0
    for model, figure in figures.items():
        if label not in figure.spots:
            raise SpiralError(f"{model}: not simulated at the target frequency")
        inductance, quality, _ = figure.spots[label]
        if inductance <= 0:
            raise SpiralError(f"{model}: {f0:.4g} Hz is above its self-resonance")
        capacitance = 1 / (omega ** 2 * inductance)
        coil = COIL_OF[model]
        if coil not in coil_areas:
            raise SpiralError(f"no area for {coil}")
        rows.append(Choice(model, inductance, quality, capacitance, capacitance / density, coil,
                           coil_areas[coil], figure.q_reached(q)))
    if not rows:
        raise SpiralError("no spiral figures")
    return rows


def best(rows: list[Choice]) -> Choice:
    """The highest Q at f0; the smaller area on a tie."""
    return max(rows, key=lambda row: (row.q_f0, -row.area))


# tables

def short(model: str) -> str:
    return model.removeprefix("sky130_fd_pr__")


def figure_table(figures: dict[str, Figures]) -> str:
    lines = [f"{'model':<12} {'f':>8} {'L (nH)':>10} {'Q':>12} {'R (ohm)':>10}"]
    for model, figure in figures.items():
        for label, (inductance, quality, resistance) in figure.spots.items():
            if label == "f0":
                continue
            lines.append(f"{short(model):<12} {label:>8} {inductance * 1e9:>10.5f} {quality:>12.6g} {resistance:>10.5f}")
    lines += ["", f"{'model':<12} {'SRF (GHz)':>10} {'peak Q':>8} {'at (GHz)':>9}"]
    for model, figure in figures.items():
        lines.append(f"{short(model):<12} {figure.srf / 1e9:>10.5f} {figure.q_peak:>8.4f} {figure.f_peak / 1e9:>9.5f}")
    return "\n".join(lines)


def choice_table(rows: list[Choice], f0: float, q: float) -> str:
    lines = [f"{'model':<12} {'L (nH)':>8} {'Q':>8} {'C (nF)':>8} {'MIM (mm2)':>10} {'coil':<22} "
             f"{'coil (mm2)':>10} {f'Q={q:g} at (MHz)':>16}"]
    for row in rows:
        reached = f"{row.f_q / 1e6:.1f}" if row.f_q else "never"
        lines.append(f"{short(row.model):<12} {row.l_f0 * 1e9:>8.4f} {row.q_f0:>8.4f} {row.capacitance * 1e9:>8.3f} "
                     f"{row.mim_area / 1e6:>10.3f} {short(row.coil):<22} {row.coil_area / 1e6:>10.4f} {reached:>16}")
    choice = best(rows)
    lines.append(f"best spiral at {f0 / 1e6:g} MHz: {short(choice.model)}, Q {choice.q_f0:.4f} against {q:g}, "
                 f"{choice.area / 1e6:.3f} mm2 with its capacitor")
    return "\n".join(lines)


def comparison_table(comparisons: list[Comparison]) -> str:
    lines = [f"{'model':<12} {'figure':<9} {'ours':>13} {'published':>13} {'allowed':>10}  result"]
    for item in comparisons:
        lines.append(f"{short(item.model):<12} {item.name:<9} {item.ours:>13.6e} {item.published:>13.6e} "
                     f"{item.tolerance:>10.2e}  {'met' if item.met else 'MISSED'}")
    return "\n".join(lines)


def study(f0: float, q: float, folder: Path | None = None) -> tuple[dict[str, Figures], list[Choice], dict]:
    """Every model's figures, each model resonated at f0, and the coils' boxes."""
    figures = characterise_all(folder, {**SPOTS, "f0": f0})
    boxes = coils.boxes_klayout(coils.kit_gds())
    areas = {name: box.area for name, box in boxes.items()}
    return figures, choices(figures, f0, q, areas, kit.mim_density()), boxes


def rst_text(figures: dict[str, Figures], rows: list[Choice], boxes: dict, f0: float, q: float, run: str) -> str:
    """The study's figures as reStructuredText tables for doc/spirals.rst."""
    lines = [f".. Generated by `cual spirals --rst` (cual.spirals) from {run}; do not edit.", ""]

    def table(title: str, header: list[str], body: list[list[str]]) -> None:
        lines.extend([f".. list-table:: {title}", "   :header-rows: 1", ""])
        for row in [header, *body]:
            lines.append(f"   * - {row[0]}")
            lines.extend(f"     - {cell}" for cell in row[1:])
        lines.append("")

    body = []
    for model, figure in figures.items():
        for label, (inductance, quality, resistance) in figure.spots.items():
            if label != "f0":
                body.append([short(model), SPOT_NAMES[label], f"{inductance * 1e9:.5f}", f"{quality:.6g}",
                             f"{resistance:.5f}"])
    table("Inductance, Q and series resistance", ["model", "f", "L (nH)", "Q", "R (ohm)"], body)

    body = [[short(model), f"{figure.srf / 1e9:.5f}", f"{figure.q_peak:.4f}", f"{figure.f_peak / 1e9:.5f}"]
            for model, figure in figures.items()]
    table("Self-resonance and peak Q", ["model", "self-resonance (GHz)", "peak Q", "at (GHz)"], body)

    body = [[short(name), f"{box.width:.3f}", f"{box.height:.3f}", f"{box.area:.1f}"] for name, box in boxes.items()]
    table("Drawn coils", ["cell", "width (um)", "height (um)", "area (um2)"], body)

    body = []
    for row in rows:
        reached = f"{row.f_q / 1e6:.0f}" if row.f_q else "never"
        body.append([short(row.model), f"{row.q_f0:.4f}", f"{row.capacitance * 1e9:.2f}", f"{row.mim_area / 1e6:.2f}",
                     short(row.coil), f"{row.area / 1e6:.2f}", reached])
    table(f"Each spiral resonated at {f0 / 1e6:g} MHz", ["model", "Q", "C (nF)", "MIM (mm2)", "coil",
          "total (mm2)", f"Q = {q:g} from (MHz)"], body)
    return "\n".join(lines)
