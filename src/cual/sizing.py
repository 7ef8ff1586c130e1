"""First cut of the biquad from the design equations and the gm/Id tables alone."""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import equations, gm_ota, kit
from .equations import Biquad
from .gmid import CAPACITOR_SIDES, PAIR, Resistor, Table, TableError, capacitance
from .ngspice import CORNERS
from .target import Target

PROJECT = Path(__file__).resolve().parents[2]
LIMITS = PROJECT / "signoff" / "biquad.limits.toml"
BLOCK = PROJECT / "blocks" / "biquad"

BENCH_LOAD = 0.2e-12
ELECTRON = 1.602176634e-19
# The drawn boxes (width, height) in um: the block's tiles at the committed point, as cual.layout.tiles
# places them and as `signoff run signoff/biquad.toml` measured them at commit 353defb (gm_core.area_um2,
# node_a.area_um2 and node_b.area_um2 are their products), and bias_trim from the run at commit 7c619cc
# (bias_trim.area_um2 = 30852)
GM_CORE_BOX = (16.76, 17.205)
NODE_A_BOX = (25.25, 110.71)
NODE_B_BOX = (23.25, 88.035)
BIAS_TRIM_BOX = (89.6, 344.33)
# the units that those tiles serve at the committed point, 13 gm_core and their two nodes
DRAWN_UNITS = 13
TRANSCONDUCTORS = ("in", "q", "1", "fb")


class SizingError(ValueError):
    """A first cut that cannot be made from the target and the tables."""


# one transconductor unit at one corner and bias

@dataclass
class CellPoint:
    corner: str
    i_bias: float
    tail: float
    gm: float
    degeneration: float
    leverage: float
    gout: float
    groups: dict[str, float]
    c_in: float
    c_out: float
    transfer: object = field(repr=False)

    @property
    def noise(self) -> float:
        return math.sqrt(sum(self.groups.values()))

    @property
    def pair_current(self) -> float:
        return 2 * self.tail


def cell_point(design: gm_ota.Design, corner: str, table: Table, resistor: Resistor, i_bias: float) -> CellPoint:
    here = equations.read_cell(design, corner, table, resistor, i_bias)
    tail_current, rs, gm, gmb = here.tail_current, here.rs, here.gm, here.gmb
    pair_w = design.pair.w * design.pair.fingers
    groups = equations.noise_groups(
        here.pair["sid_per_um"] * pair_w,
        here.tail["sid_per_um"] * design.tail.w * design.tail.nf,
        here.load["sid_per_um"] * design.load.w * design.load.nf
        + here.control["sid_per_um"] * design.control.w * design.control.nf,
        gm, rs, CORNERS[corner].temp, gmb, here.pair["sid_thermal_per_um"] * pair_w)

    def transfer():
        return equations.pair_transfer(design, corner, table, resistor, i_bias)

    c_out = (here.pair["cdrain_per_um"] * pair_w + here.load["cdrain_per_um"] * design.load.w * design.load.nf
             + here.control["cdrain_per_um"] * design.control.w * design.control.nf)
    return CellPoint(corner, i_bias, tail_current, equations.gm_differential(gm, rs, gmb),
                     equations.degeneration(gm, rs, gmb), equations.leverage(here.a, gm, rs, gmb), here.gout, groups,
                     here.pair["cgg_per_um"] * pair_w, c_out, transfer)


def unit_gate_area(design: gm_ota.Design) -> float:
    """Gate area of one unit as its netlist draws it, um2."""
    _, devices = gm_ota._schematic_devices(design)
    return sum(float(parameters["w"]) * float(parameters["l"]) for _, model, _, parameters in devices
               if model in (gm_ota.NFET, gm_ota.PFET))


# the biquad from units of one cell

@dataclass(frozen=True)
class Units:
    """How many units of the cell make each transconductor."""

    gm_in: int
    gm_q: int
    gm_1: int
    gm_fb: int

    def of(self, name: str) -> int:
        return {"in": self.gm_in, "q": self.gm_q, "1": self.gm_1, "fb": self.gm_fb}[name]

    @property
    def total(self) -> int:
        return self.gm_in + self.gm_q + self.gm_1 + self.gm_fb


def mim_ratio(corner: str) -> float:
    """MIM capacitance at a corner over its typical value."""
    side = CAPACITOR_SIDES[1]
    return capacitance(corner, side) / capacitance("tt", side)


@dataclass(frozen=True)
class Plan:
    """A biquad made of units of one cell, with its floating capacitors at the typical corner."""

    cell: gm_ota.Design
    units: Units
    c_float_a: float
    c_float_b: float
    overhead: float
    arrangement: str = "pair bias"


def biquad_of(plan: Plan, point: CellPoint, gain: float = 1.0) -> Biquad:
    """The biquad with every unit at one operating point; gain is a current-gain stage's I_out/I_in."""
    units = plan.units
    ratio = mim_ratio(point.corner)
    gm = point.gm * gain
    gout = point.gout * gain
    to_ground_a = ((units.gm_q + units.gm_1) * point.c_in + (units.gm_in + units.gm_q + units.gm_fb) * point.c_out
                   + BENCH_LOAD)
    to_ground_b = units.gm_fb * point.c_in + units.gm_1 * point.c_out
    return Biquad(units.gm_in * gm, units.gm_q * gm, units.gm_1 * gm, units.gm_fb * gm,
                  equations.node_capacitance(plan.c_float_a * ratio, to_ground_a),
                  equations.node_capacitance(plan.c_float_b * ratio, to_ground_b),
                  (units.gm_in + units.gm_q + units.gm_fb) * gout, units.gm_1 * gout)


# the two arrangements
#
# "pair bias": the code scales every unit's bias, so the pairs' current, D and
# linear range move with it.  "gain stage": every pair keeps the bias's
# reference current and a translinear current-gain stage after it (weak-
# inversion diodes and pair) multiplies its output current by K, which the
# code sets.

ARRANGEMENTS = ("pair bias", "gain stage")
# bias scales each arrangement's pairs must keep their margins at: the trim's
# whole range, or the fixed reference current's drift over the corners
PAIR_SCALES = {"pair bias": equations.BIAS_SCALES, "gain stage": (0.8, 1.0, 1.25)}
TRIM_STEP = 0.045
GRID = np.geomspace(0.25, 4.0, 97)


def reference_currents(plan: Plan, table: Table, resistor: Resistor, i_tt: float) -> dict[str, float]:
    """The bias's current at a fixed code at each corner: it holds the pair's gm Rs at its tt value."""
    design = plan.cell

    def gm_rs(corner: str, i_bias: float) -> float:
        _, tail_current, _ = equations.branch_currents(design, corner, table, i_bias)
        pair = table.at_density(corner, PAIR, tail_current / (design.pair.w * design.pair.fingers))
        return pair["gm_over_id"] * tail_current * resistor.resistance(corner, design.degeneration.l)

    goal = gm_rs("tt", i_tt)
    currents = {}
    for corner in CORNERS:
        low, high = i_tt / 4, i_tt * 4
        for _ in range(60):
            middle = math.sqrt(low * high)
            if gm_rs(corner, middle) < goal:
                low = middle
            else:
                high = middle
        currents[corner] = math.sqrt(low * high)
    return currents


@dataclass
class Operating:
    """The biquad at one corner and one trim multiplier."""

    corner: str
    multiplier: float
    point: CellPoint
    gain: float
    biquad: Biquad

    @property
    def f0(self) -> float:
        return equations.biquad_f0(self.biquad)


class Model:
    """One arrangement of a plan, with the bias's reference current at each corner."""

    def __init__(self, plan: Plan, table: Table, resistor: Resistor, i_tt: float):
        self.plan, self.table, self.resistor = plan, table, resistor
        self.i_tt = i_tt
        self.reference = reference_currents(plan, table, resistor, i_tt)
        self._curves: dict[str, np.ndarray] = {}

    @classmethod
    def centred(cls, plan: Plan, table: Table, resistor: Resistor, i_guess: float, target_hz: float) -> "Model":
        """The model whose tt tuned code sits at a multiplier of 1.

        With the trim in the pairs' bias that sets the bias's tt current. With a
        gain stage the pairs keep i_guess, and the tt tuned gain is found instead.
        """
        model = cls(plan, table, resistor, i_guess)
        if plan.arrangement == "pair bias":
            model = cls(plan, table, resistor, i_guess * model.tuned("tt", target_hz).multiplier)
        return model

    def operating(self, corner: str, multiplier: float) -> Operating:
        if self.plan.arrangement == "pair bias":
            point = cell_point(self.plan.cell, corner, self.table, self.resistor, self.reference[corner] * multiplier)
            gain = 1.0
        else:
            point = cell_point(self.plan.cell, corner, self.table, self.resistor, self.reference[corner])
            gain = multiplier
        return Operating(corner, multiplier, point, gain, biquad_of(self.plan, point, gain))

    def f0_function(self, corner: str):
        """f0 against the multiplier, tabled once and read on log axes."""
        if corner not in self._curves:
            self._curves[corner] = np.array([self.operating(corner, level).f0 for level in GRID])
        values = np.log(self._curves[corner])
        grid = np.log(GRID)

        def f0(multiplier: float) -> float:
            where = math.log(multiplier)
            if not grid[0] <= where <= grid[-1]:
                raise SizingError(f"trim multiplier {multiplier:.3g} at {corner} is beyond the tabled range")
            return float(math.exp(np.interp(where, grid, values)))

        return f0

    def tuned(self, corner: str, target_hz: float) -> Operating:
        function = self.f0_function(corner)
        low, high = GRID[0], GRID[-1]
        if not function(low) <= target_hz <= function(high):
            raise SizingError(f"{corner}: no multiplier from {low:g} to {high:g} tunes f0 to {target_hz:g} Hz")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if function(middle) < target_hz:
                low = middle
            else:
                high = middle
        return self.operating(corner, math.sqrt(low * high))

    # figures of one unit

    def unit_noise(self, here: Operating) -> dict[str, float]:
        """Input-referred noise of one unit (V^2/Hz) by device group."""
        groups = dict(here.point.groups)
        if self.plan.arrangement == "gain stage":
            groups["loads"] /= here.gain
            groups["gain stage"] = (2 * ELECTRON * here.point.pair_current * (1 + 1 / here.gain)
                                    / here.point.gm ** 2)
        return groups

    def unit_current(self, here: Operating) -> float:
        """Supply current of one unit, with the load-bias and CMFB branches at `overhead` of the current they serve."""
        pairs = here.point.pair_current
        if self.plan.arrangement == "pair bias":
            return pairs * (1 + self.plan.overhead)
        return pairs + here.gain * pairs * (1 + self.plan.overhead)

    def unit_third(self, here: Operating):
        third = equations.transfer_third(*here.point.transfer())
        return lambda amplitude: here.gain * third(amplitude)


# figures at the tuned code

@dataclass
class CornerFigures:
    corner: str
    here: Operating
    q: float
    h0: float
    noise_nv: float
    noise_groups: dict[str, float]
    thd_pct: float
    idd_ua: float
    swing_a_mv: float
    swing_b_mv: float
    margin: equations.Margin
    leverage: float


def output_devices(margins: list[equations.Margin], swing: float) -> list[equations.Margin]:
    """Margins with the devices on a node's lines given its peak swing per line."""
    moved = []
    for margin in margins:
        if margin.device in ("XM1/XM2", "XMPA/XMPB", "XMPCA/XMPCB"):
            margin = replace(margin, vds=margin.vds - swing)
        moved.append(margin)
    return moved


def corner_figures(model: Model, target: Target, corner: str) -> CornerFigures:
    here = model.tuned(corner, target.f0_hz)
    plan, biquad = model.plan, here.biquad
    f0 = equations.biquad_f0(biquad)
    v_in = target.thd_input_mvppd / 2 / 1000
    temp = CORNERS[corner].temp

    unit = model.unit_noise(here)
    unit_total = sum(unit.values())
    big_gm = here.point.gm * here.gain
    densities = {name: plan.units.of(name) * big_gm ** 2 * unit_total for name in TRANSCONDUCTORS}
    noise = equations.biquad_noise(biquad, densities, f0)
    groups = {name: noise ** 2 * value / unit_total for name, value in unit.items()}

    third = model.unit_third(here)
    thirds = {name: (lambda amplitude, count=plan.units.of(name): count * third(amplitude))
              for name in TRANSCONDUCTORS}
    hd3 = equations.biquad_hd3(biquad, thirds, v_in, f0)

    bias = 6 * here.point.i_bias
    idd = plan.units.total * model.unit_current(here) + bias

    inputs = equations.biquad_inputs(biquad, v_in, f0)
    swing_a, swing_b = abs(inputs["q"]), abs(inputs["fb"])
    margins = [margin for margin in equations.saturation_margins(plan.cell, corner, CORNERS[corner].vdd,
                                                                 model.table, here.point.i_bias)
               if margin.device not in equations.CMFB_DEVICES]
    worst = equations.worst_margin(output_devices(margins, max(swing_a, swing_b) / 2))

    leverage = equations.trim_leverage(model.f0_function(corner), here.multiplier)
    return CornerFigures(corner, here, equations.biquad_q(biquad), equations.biquad_h0(biquad), noise * 1e9,
                         groups, hd3 * 100, idd * 1e6, swing_a * 2e3, swing_b * 2e3, worst, leverage)


# rows and their margins

@dataclass(frozen=True)
class Limit:
    name: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""


def read_limits(path: Path = LIMITS) -> dict[str, Limit]:
    """The specification's rows, by name."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"limits {path} are missing")
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    limits = {}
    for row in rows:
        if "name" not in row or ("min" not in row and "max" not in row):
            raise SizingError(f"{path}: a [[spec]] row without a name or a limit")
        limits[row["name"]] = Limit(row["name"], row.get("min"), row.get("max"), row.get("unit", ""))
    return limits


@dataclass(frozen=True)
class Row:
    """One predicted figure at one corner against its limit."""

    name: str
    corner: str
    value: float
    minimum: float | None
    maximum: float | None
    unit: str

    def _distances(self) -> list[tuple[float, float]]:
        """Distance inside each limit, with the limit."""
        distances = []
        if self.minimum is not None:
            distances.append((self.value - self.minimum, self.minimum))
        if self.maximum is not None:
            distances.append((self.maximum - self.value, self.maximum))
        if not distances:
            raise SizingError(f"row {self.name} has no limit")
        return distances

    @property
    def margin(self) -> float:
        """Distance inside the nearer limit, in the figure's unit; negative when past it."""
        return min(self._distances())[0]

    @property
    def relative(self) -> float:
        """The margin over the size of the limit it is taken from."""
        distance, limit = min(self._distances())
        return distance / abs(limit)

    @property
    def met(self) -> bool:
        return self.margin >= 0


def worst_row(rows: list[Row]) -> Row:
    if not rows:
        raise SizingError("no rows to take the worst of")
    return min(rows, key=lambda row: (row.relative, row.name, row.corner))


def worst_electrical(rows: list[Row]) -> Row:
    """The worst row other than the area."""
    return worst_row([row for row in rows if row.name != "area"])


def ranking(rows: list[Row]) -> tuple[float, float]:
    """Sort key of a choice's rows, best first: the worst electrical row's relative margin, then the area.

    The area is kept out of the first key because with the cells as drawn every grid point misses it by
    about three times, so it would be every point's worst row and pick the point on its own.
    """
    areas = [row.value for row in rows if row.name == "area"]
    if len(areas) != 1:
        raise SizingError(f"{len(areas)} area rows; ranking needs exactly one")
    return -worst_electrical(rows).relative, areas[0]


# the first cut

@dataclass(frozen=True)
class Choice:
    """The first cut's free variables."""

    arrangement: str
    degeneration: float
    gm_over_id: float
    c_float: float
    units: Units
    node_b: float = 1.0
    overhead: float = 0.5


@dataclass
class Candidate:
    choice: Choice
    plan: Plan
    model: Model
    corners: dict[str, CornerFigures]
    levels: list[float]
    trim: list[equations.TrimCorner]
    area: float
    rows: list[Row]

    @property
    def worst(self) -> Row:
        return worst_row(self.rows)

    @property
    def met(self) -> bool:
        return all(row.met for row in self.rows)


def unit_cell(choice: Choice, f0_hz: float, table: Table, resistor: Resistor) -> tuple[gm_ota.Design, float]:
    """The unit transconductor and its bias current for a choice.

    A loop transconductor is units.gm_1 units, so one unit carries 1/gm_1 of
    2 w0 C_A. C_A holds the devices' own capacitance, so the unit is sized
    three times over, each time with the node capacitance of the last.
    """
    c_node = choice.c_float * choice.node_b + BENCH_LOAD / 2
    for _ in range(3):
        gm_unit = equations.gm_for_unity_gain(f0_hz, c_node) / choice.units.gm_1
        tail = choice.degeneration * gm_unit / choice.gm_over_id
        tail_fingers, load_fingers, control_fingers = FINGERS[choice.overhead]
        cell_target = equations.CellTarget(f0_hz=f0_hz, c_float=c_node / choice.units.gm_1,
                                           degeneration=choice.degeneration, tail_current=tail,
                                           tail_fingers=tail_fingers, tail_l=TAIL_LENGTH, load_fingers=load_fingers,
                                           control_fingers=control_fingers)
        design = equations.size(cell_target, table, resistor, cmfb=False,
                                scales=PAIR_SCALES[choice.arrangement])
        i_bias = tail / cell_target.tail_fingers
        plan = plan_of(choice, design)
        c_node = biquad_of(plan, cell_point(design, "tt", table, resistor, i_bias)).c_a
    return design, i_bias


def plan_of(choice: Choice, design: gm_ota.Design) -> Plan:
    """Node B scaled by node_b: C_A down and C_B up by the same factor, so their product holds."""
    return Plan(design, choice.units, choice.c_float * choice.node_b, choice.c_float / choice.node_b,
                choice.overhead, choice.arrangement)


def area_estimate(plan: Plan, density: float) -> float:
    """MIM plates, the units scaled by gate area from the drawn tiles (a gm_core each and their share of
    the two node tiles), and the drawn bias_trim once."""
    drawn = gm_ota.load()
    # The first cut carries the CMFB pair at its first width only, and the nodes draw it as gm_ota does,
    # so each unit is counted with gm_ota's own CMFB devices.
    unit = replace(plan.cell, cmfb=drawn.cmfb)
    tiles = DRAWN_UNITS * math.prod(GM_CORE_BOX) + math.prod(NODE_A_BOX) + math.prod(NODE_B_BOX)
    per_gate = tiles / (DRAWN_UNITS * unit_gate_area(drawn))
    units = plan.units.total * unit_gate_area(unit) * per_gate
    mim = (plan.c_float_a + plan.c_float_b) / (density * 1e-12) * 1e-12
    return mim + units + math.prod(BIAS_TRIM_BOX)


def trim_for(model: Model, f0_hz: float, kind: str, step: float = TRIM_STEP) -> tuple[list[float], list]:
    """Levels of one kind of trim, the tt tuned code at 7 or 8, whichever leaves more room at the worst corner."""
    f0_of = {corner: model.f0_function(corner) for corner in CORNERS}
    best = None
    for code in (7, 8):
        if kind == "thermometer":
            levels = equations.size_thermometer(f0_of, step, code, 1.0)
        elif kind == "cascade":
            levels = equations.size_cascade(f0_of, step, code, 1.0)
        elif kind == "binary":
            levels = equations.size_binary(f0_of, step, code, 1.0)
        else:
            raise SizingError(f"no trim of kind '{kind}'")
        corners = equations.trim_corners(levels, f0_of, f0_hz)
        room = min(min(item.f0[-1] / f0_hz, f0_hz / item.f0[0]) for item in corners)
        if best is None or room > best[0]:
            best = (room, levels, corners)
    return best[1], best[2]


def candidate(choice: Choice, target: Target, limits: dict[str, Limit], table: Table, resistor: Resistor,
              density: float) -> Candidate:
    design, i_bias = unit_cell(choice, target.f0_hz, table, resistor)
    plan = plan_of(choice, design)
    model = Model.centred(plan, table, resistor, i_bias, target.f0_hz)

    # The unit was sized about its first bias, and the trim centres it about
    # another, so its tails are widened until they keep the margin there too.
    margin = equations.CellTarget().design_margin
    for _ in range(equations.WIDENING_STEPS):
        worst = equations.worst_over_corners(design, table, model.i_tt, equations.CMFB_DEVICES,
                                             PAIR_SCALES[choice.arrangement])
        if worst.margin >= margin:
            break
        design = replace(design, tail=replace(design.tail, w=equations.snap(design.tail.w * equations.WIDENING)))
        plan = plan_of(choice, design)
        model = Model.centred(plan, table, resistor, model.i_tt, target.f0_hz)
    else:
        raise SizingError(f"{worst.device} keeps only {worst.margin * 1e3:.0f} mV at the centred bias")
    corners = {corner: corner_figures(model, target, corner) for corner in target.corners}
    kind = "thermometer" if choice.arrangement == "pair bias" else "cascade"
    levels, trim = trim_for(model, target.f0_hz, kind)
    area = area_estimate(plan, density)
    return Candidate(choice, plan, model, corners, levels, trim, area,
                     rows_of(corners, trim, area, target, limits))


def first_cut(choice: Choice, target: Target, limits: dict[str, Limit] | None = None) -> Candidate:
    """One choice evaluated in full, with the tables read afresh."""
    return candidate(choice, target, limits or read_limits(), Table(), Resistor(), kit.mim_density())


def _count(value, name: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} = {value!r} is not a positive whole number")
    return value


def _number(value, name: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} is not a positive number")
    return float(value)


def _checked_choice(arrangement: tuple[str, object], picked: dict, prefix: str, counts: list,
                    unit_names: list[str]) -> Choice:
    """A choice from its arrangement (key and value), its figures under `prefix` and its four unit counts."""
    if picked["overhead"] not in OVERHEADS:
        raise ValueError(f"{prefix}overhead = {picked['overhead']!r} is not one of "
                         f"{', '.join(map(str, OVERHEADS))}")
    key, arrangement = arrangement
    if arrangement not in ARRANGEMENTS:
        raise ValueError(f"{key} = {arrangement!r} is not one of {', '.join(ARRANGEMENTS)}")
    if len(counts) != 4:
        raise ValueError(f"{len(counts)} unit counts, not 4")
    units = Units(*(_count(value, name) for value, name in zip(counts, unit_names)))
    figures = {key: _number(picked[key], prefix + key)
               for key in ("degeneration", "gm_over_id", "c_float", "node_b", "overhead")}
    return Choice(arrangement, figures["degeneration"], figures["gm_over_id"], figures["c_float"], units,
                  figures["node_b"], figures["overhead"])


def _refused(path: Path, error: Exception) -> SizingError:
    return SizingError(f"{path}: not a design point written by cual size ({type(error).__name__}: {error})")


def recorded_choice(path: Path) -> Choice:
    """The choice a design.toml written by design_text records.

    The arrangement must be one that cual sizes, each unit count a positive whole number and every
    other figure a positive finite number; anything else is refused with the file and the key named.
    """
    names = ["gm_in", "gm_q", "gm_1", "gm_fb"]
    try:
        data = tomllib.loads(Path(path).read_text())
        units = data["units"]
        return _checked_choice(("arrangement", data["arrangement"]), data["choice"], "choice.",
                               [units[name] for name in names], [f"units.{name}" for name in names])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise _refused(path, error) from None


def recorded_attempt(path: Path) -> Choice:
    """The other arrangement's choice that the [attempt] table of such a design.toml records, checked alike."""
    try:
        attempt = tomllib.loads(Path(path).read_text())["attempt"]
        counts = attempt["units"]
        if not isinstance(counts, list):
            raise TypeError(f"attempt.units = {counts!r} is not a list")
        return _checked_choice(("attempt.arrangement", attempt["arrangement"]), attempt, "attempt.", counts,
                               [f"attempt.units[{index}]" for index in range(len(counts))])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise _refused(path, error) from None


def rows_of(corners: dict[str, CornerFigures], trim: list, area: float, target: Target,
            limits: dict[str, Limit]) -> list[Row]:
    def limit(name: str) -> Limit:
        if name not in limits:
            raise SizingError(f"the specification has no row '{name}'")
        return limits[name]

    rows = []
    for item in trim:
        if item.corner not in corners:
            continue
        for name, value in [("f0_tuned", abs(item.error) * 100), ("trim_step", item.step_max * 100),
                            ("trim_low", item.f0[0]), ("trim_high", item.f0[-1])]:
            spec = limit(name)
            rows.append(Row(name, item.corner, value, spec.minimum, spec.maximum, spec.unit))
    for corner, figures in corners.items():
        rows += [
            Row("q_tuned", corner, figures.q, target.q_min, target.q_max, ""),
            Row("supply_current", corner, figures.idd_ua, None, target.supply_current_ua, "uA"),
            Row("noise", corner, figures.noise_nv, None, target.noise_nv, "nV/rtHz"),
            Row("thd", corner, figures.thd_pct, None, target.thd_pct, "%"),
        ]
    if "ss" in corners:
        rows.append(Row("headroom", "ss", corners["ss"].margin.margin * 1e3,
                        equations.CellTarget().design_margin * 1e3, None, "mV"))
    rows.append(Row("area", "all", area, None, target.area_um2, "um2"))
    return rows


DEGENERATIONS = (1.3, 1.5, 1.7, 2.0)
# The pairs' linear range sets the top: at gm/Id 22 THD at the ff tuned code
# passes 1 % at every capacitor tried (3.3 to 4.2 pF).
GM_OVER_ID = (16.0, 18.0, 19.0, 20.0, 21.0)
# Noise falls and supply current rises with the capacitor (Gm = 2 w0 C);
# the first grid stopped at 3 pF, where noise at ss missed by 5.5 nV/rtHz.
FLOATING = (1.8e-12, 2.4e-12, 2.8e-12, 3.0e-12, 3.2e-12, 3.4e-12, 3.6e-12, 3.8e-12, 4.2e-12)
UNIT_SETS = (Units(2, 1, 5, 5), Units(3, 1, 5, 5), Units(3, 1, 6, 6), Units(3, 1, 7, 7), Units(4, 2, 10, 10),
             Units(5, 2, 10, 10), Units(4, 2, 11, 11), Units(5, 2, 11, 11), Units(6, 2, 11, 11), Units(5, 2, 12, 12))
NODE_B = (1.0, 0.9, 0.8)
# Each main tail is three or six mirror units. The fixed loads' bias tail is
# one unit, and each CMFB tail and the steered diode are as many units as each
# steered load, which carries a third of a tail, so the overhead is 3 units
# against 6 (a half) or 5 against 12. Six-unit tails with one steered unit (a
# sixth) settled the common mode 3 times slower after extraction, and with a
# 1:2 steered mirror overshot by half.
OVERHEADS = (0.5, 5 / 12)
FINGERS = {0.5: (3, 2, 1), 5 / 12: (6, 4, 2)}
TAIL_LENGTH = 4.0


def choices(arrangement: str) -> list[Choice]:
    return [Choice(arrangement, degeneration, gm_over_id, c_float, units, node_b, overhead)
            for degeneration in DEGENERATIONS for gm_over_id in GM_OVER_ID for c_float in FLOATING
            for units in UNIT_SETS for node_b in NODE_B for overhead in OVERHEADS]


_WORKER: dict = {}


def _evaluate(job) -> tuple[Choice, list[Row] | str]:
    choice, target, limits = job
    if not _WORKER:
        _WORKER.update(table=Table(), resistor=Resistor(), density=kit.mim_density())
    try:
        found = candidate(choice, target, limits, _WORKER["table"], _WORKER["resistor"], _WORKER["density"])
    except (SizingError, TableError, equations.TrimError) as error:
        return choice, str(error)
    return choice, found.rows


def search(target: Target, arrangement: str, workers: int, limits: dict[str, Limit] | None = None,
           grid: list[Choice] | None = None) -> tuple[list[tuple[Choice, list[Row]]], list[tuple[Choice, str]]]:
    """Every choice that could be sized with its rows, best first by `ranking`, and the choices that could
    not be sized."""
    from concurrent.futures import ProcessPoolExecutor

    limits = limits or read_limits()
    grid = grid or choices(arrangement)
    jobs = [(choice, target, limits) for choice in grid]
    scored, failed = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for choice, outcome in pool.map(_evaluate, jobs, chunksize=4):
            if isinstance(outcome, str):
                failed.append((choice, outcome))
            else:
                scored.append((choice, outcome))
    if not scored:
        raise SizingError(f"no choice of {len(grid)} could be sized; the first said: {failed[0][1]}")
    scored.sort(key=lambda item: ranking(item[1]))
    return scored, failed


# the three trims at one model

TRIM_KINDS = ("thermometer", "cascade", "binary")


@dataclass
class TrimChoice:
    kind: str
    levels: list[float] | None
    corners: list[equations.TrimCorner]
    misses: list[str]
    why: str = ""

    @property
    def met(self) -> bool:
        return self.levels is not None and not self.misses


def trim_choices(model: Model, f0_hz: float, step: float = TRIM_STEP, limit: float = 0.05) -> list[TrimChoice]:
    """Each kind of trim sized for `step` at its worst corner, and what it misses against `limit`."""
    found = []
    for kind in TRIM_KINDS:
        try:
            levels, corners = trim_for(model, f0_hz, kind, step)
        except (equations.TrimError, SizingError) as error:
            found.append(TrimChoice(kind, None, [], [], str(error)))
            continue
        found.append(TrimChoice(kind, levels, corners, equations.trim_misses(corners, limit)))
    return found


# the record and the printed table

def limit_text(row: Row) -> str:
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}"
    if row.minimum is not None:
        return f">= {row.minimum:g}"
    return f"<= {row.maximum:g}"


def _figure(value: float) -> str:
    return f"{value:.4g}"


def table_text(found: Candidate) -> str:
    """Every row at every corner, with its margin in brackets and MISS past its limit."""
    order = list(dict.fromkeys(row.name for row in found.rows))
    places = list(dict.fromkeys(row.corner for row in found.rows))
    table = {}
    for row in found.rows:
        flag = "" if row.met else " MISS"
        table.setdefault((row.name, row.corner), f"{_figure(row.value)} ({row.margin:+.3g}){flag}")
    width = max(22, max(len(cell) for cell in table.values()) + 2)
    lines = [f"{'row':16}{'unit':9}{'limit':16}" + "".join(f"{place:{width}}" for place in places)]
    for name in order:
        first = next(row for row in found.rows if row.name == name)
        lines.append(f"{name:16}{first.unit:9}{limit_text(first):16}"
                     + "".join(f"{table.get((name, place), ''):{width}}" for place in places))
    return "\n".join(line.rstrip() for line in lines)


def operating_text(found: Candidate) -> str:
    """The transconductor at each corner's tuned code.

    The linear range is the pair's differential input at which its incremental Gm has fallen by 10 %."""
    lines = [f"{'corner':8}{'multiplier':>11}{'IB uA':>8}{'pair uA':>9}{'D':>7}{'Gm uS':>8}{'linear mV':>11}"
             f"{'leverage':>10}{'kappa':>8}{'H0':>6}{'Q':>6}{'A mVppd':>9}{'B mVppd':>9}"]
    for corner, figures in found.corners.items():
        here = figures.here
        gm = here.point.gm * here.gain
        kappa = equations.kappa(math.sqrt(sum(found.model.unit_noise(here).values())), gm, CORNERS[corner].temp)
        linear = equations.linear_range(*here.point.transfer())
        lines.append(f"{corner:8}{here.multiplier:11.3f}{here.point.i_bias * 1e6:8.2f}"
                     f"{here.point.pair_current * 1e6:9.2f}{here.point.degeneration:7.2f}{gm * 1e6:8.1f}"
                     f"{linear * 1e3:11.0f}{figures.leverage:10.3f}{kappa:8.2f}{figures.h0:6.2f}{figures.q:6.2f}"
                     f"{figures.swing_a_mv:9.0f}{figures.swing_b_mv:9.0f}")
    return "\n".join(lines)


def noise_text(found: Candidate) -> str:
    """The biquad's input-referred noise at f0 by device group at each corner's tuned code, in nV/rtHz.

    Each group's share of the power is its share of one unit's, since every
    unit sits at one operating point; the shares add in power, not in nV."""
    names = list(dict.fromkeys(name for figures in found.corners.values() for name in figures.noise_groups))
    widths = [max(12, len(name) + 2) for name in names]
    lines = [f"{'corner':8}" + "".join(f"{name:>{width}}" for name, width in zip(names, widths)) + f"{'total':>10}"]
    for corner, figures in found.corners.items():
        lines.append(f"{corner:8}" + "".join(f"{math.sqrt(figures.noise_groups.get(name, 0.0)) * 1e9:{width}.1f}"
                                             for name, width in zip(names, widths))
                     + f"{figures.noise_nv:10.1f}")
    return "\n".join(lines)


def _miss_text(row: Row) -> str:
    return f"{row.name} at {row.corner}: {row.value:.4g} {row.unit}".rstrip()


def design_text(found: Candidate, other: tuple[Choice, list[Row]] | None, command: str) -> str:
    """blocks/biquad/design.toml: the chosen point, its trim, its predicted rows, and the other arrangement's best."""
    choice, plan, model = found.choice, found.plan, found.model
    lines = [f"# Generated by `{command}` (cual.sizing) from the design equations; do not edit.",
             'block = "biquad"', f'arrangement = "{choice.arrangement}"', "",
             "[choice]",
             f"degeneration = {choice.degeneration}", f"gm_over_id = {choice.gm_over_id}",
             f"c_float = {choice.c_float:.4g}", f"node_b = {choice.node_b}", f"overhead = {choice.overhead}", "",
             "[units]",
             f"gm_in = {plan.units.gm_in}", f"gm_q = {plan.units.gm_q}", f"gm_1 = {plan.units.gm_1}",
             f"gm_fb = {plan.units.gm_fb}", "",
             "[capacitors]",
             f"c_float_a = {plan.c_float_a:.4g}", f"c_float_b = {plan.c_float_b:.4g}"]
    for name, part in plan.cell.to_dict().items():
        if name == "cmfb":
            lines += ["", "# first width only: each node's common-mode loop is sized with the node"]
        lines += ["", f"[cell.{name}]"] + [f"{key} = {value}" for key, value in part.items()]
    lines += ["", "[bias]", "# one unit's current at the tt tuned code", f"i_unit = {model.i_tt:.4g}",
              "# a reference that holds gm Rs, at that same code at each corner",
              "fixed_code = { " + ", ".join(f"{corner} = {current:.4g}" for corner, current in model.reference.items())
              + " }"]
    levels = found.levels
    lines += ["", "[trim]", f'kind = "{"thermometer" if choice.arrangement == "pair bias" else "cascade"}"',
              f"tuned_code_tt = {[item for item in found.trim if item.corner == 'tt'][0].tuned_code}",
              "levels = [" + ", ".join(f"{level:.5g}" for level in levels) + "]",
              "segments = [" + ", ".join(f"{later - earlier:.5g}" for earlier, later in zip(levels, levels[1:])) + "]"]
    for row in found.rows:
        lines += ["", "[[row]]", f'name = "{row.name}"', f'corner = "{row.corner}"', f"value = {row.value:.5g}"]
        if row.minimum is not None:
            lines.append(f"min = {row.minimum:g}")
        if row.maximum is not None:
            lines.append(f"max = {row.maximum:g}")
        lines += [f"margin = {row.margin:.4g}", f"met = {str(row.met).lower()}"]
    if other is not None:
        other_choice, other_rows = other
        worst = worst_electrical(other_rows)
        lines += ["", "[attempt]", f'arrangement = "{other_choice.arrangement}"',
                  f"degeneration = {other_choice.degeneration}", f"gm_over_id = {other_choice.gm_over_id}",
                  f"c_float = {other_choice.c_float:.4g}", f"node_b = {other_choice.node_b}",
                  f"overhead = {other_choice.overhead}",
                  f"units = [{other_choice.units.gm_in}, {other_choice.units.gm_q}, {other_choice.units.gm_1}, "
                  f"{other_choice.units.gm_fb}]",
                  "# the worst row other than the area, which ranks the search",
                  f'worst_row = "{worst.name} at {worst.corner}"', f"worst_value = {worst.value:.5g}",
                  f"worst_margin = {worst.margin:.4g}",
                  "misses = [" + ", ".join(f'"{_miss_text(row)}"' for row in other_rows if not row.met) + "]"]
    return "\n".join(lines) + "\n"
