"""Design equations of the source-degenerated transconductor and its sizing."""

from __future__ import annotations

import math
from dataclasses import dataclass, replace

import numpy as np

from . import gm_ota, gmid
from .ngspice import CORNERS
from .gmid import CMFB, CONTROL, LOAD, PAIR, TAIL, Resistor, Table, TableError, mirror

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# inputs and outputs of the cell rest here, and the trim moves the bias over this range
VCM = gmid.VCM
BIAS_SCALES = (0.5, 1.0, 2.0)

# the tail unit grows by this factor per step until every device keeps its margin
WIDENING = 1.05
# The kit's narrowest finger is 0.42 um, but ngspice finds no model bin for a
# finger of exactly 0.42 um written as w and nf, so units stay clear of it.
MIN_WIDTH = 0.5
WIDENING_STEPS = 60


def kt(temp_c: float) -> float:
    return BOLTZMANN * (temp_c + KELVIN)


# transconductance

def degeneration(gm: float, rs: float, gmb: float = 0.0) -> float:
    """D = 1 + (gm + gmb) Rs / 2, with gm and gmb of one side and Rs between the two sources.

    The pair's bulk is on VSS, so each source that Rs moves also moves its
    threshold. Without that body effect (gmb = 0) this is 1 + gm Rs / 2.
    """
    return 1.0 + (gm + gmb) * rs / 2.0


def gm_differential(gm: float, rs: float, gmb: float = 0.0) -> float:
    """Differential transconductance (dIp - dIn)/vid of the degenerated pair."""
    return gm / degeneration(gm, rs, gmb)


def unity_gain_hz(gm_diff: float, c_float: float) -> float:
    """One side's current Gm*vid/2 charges a floating capacitor, so the integrator has unity gain at Gm/(2 C)."""
    return gm_diff / (2.0 * c_float) / (2.0 * math.pi)


def gm_for_unity_gain(f_hz: float, c_float: float) -> float:
    return 2.0 * c_float * 2.0 * math.pi * f_hz


# output conductance

def output_conductance(gds_pair: float, gm_pair: float, rs: float, gds_load: float, gmb_pair: float = 0.0) -> float:
    """Differential output conductance (dIp - dIn)/dvod, which equals one side's conductance.

    Half of Rs degenerates each device, so its drain conductance falls by D.
    """
    return gds_pair / degeneration(gm_pair, rs, gmb_pair) + gds_load


# trim leverage

def leverage(a: float, gm: float, rs: float, gmb: float = 0.0) -> float:
    """d ln Gm / d ln I of the degenerated pair, from a = d ln gm / d ln I of one device."""
    return a / degeneration(gm, rs, gmb)


def log_slope(x: np.ndarray, y: np.ndarray, at: float) -> float:
    """d ln y / d ln x at x = at, by a centred difference on the interpolated curve."""
    lx, ly = np.log(x), np.log(y)
    step = 0.05
    here = math.log(at)
    if not lx[0] <= here - step and here + step <= lx[-1]:
        raise TableError(f"{at:.3g} lies too near the end of the table for a slope")
    return float((np.interp(here + step, lx, ly) - np.interp(here - step, lx, ly)) / (2 * step))


# noise

def noise_groups(s_pair: float, s_tail: float, s_load: float, gm_pair: float, rs: float, temp_c: float,
                 gmb_pair: float = 0.0, s_pair_thermal: float | None = None) -> dict[str, float]:
    """Input-referred differential noise (V^2/Hz) of the cell by device group.

    s_* are drain current noise densities (A^2/Hz) of one side's pair, tail and
    loads. Common-mode feedback noise reaches both loads alike and cancels.
    Rs's own noise moves the sources, so body effect scales it by 1 + gmb/gm.
    With s_pair_thermal the pair is split into its thermal and flicker parts.
    """
    d = degeneration(gm_pair, rs, gmb_pair)
    big_gm = gm_pair / d
    pair = 2 * s_pair / d**2 / big_gm**2
    groups = {
        "pairs": pair,
        "tails": 2 * s_tail * ((d - 1) / d) ** 2 / big_gm**2,
        "loads": 2 * s_load / big_gm**2,
        "resistor": 4 * kt(temp_c) * rs * (1 + gmb_pair / gm_pair) ** 2,
    }
    if s_pair_thermal is not None:
        thermal = min(pair, 2 * s_pair_thermal / d**2 / big_gm**2)
        del groups["pairs"]
        groups = {"pairs, thermal": thermal, "pairs, flicker": pair - thermal, **groups}
    return groups


def input_noise_density(s_pair: float, s_tail: float, s_load: float, gm_pair: float, rs: float,
                        temp_c: float, gmb_pair: float = 0.0) -> float:
    """Input-referred differential noise density (V/rtHz) of the cell."""
    return math.sqrt(sum(noise_groups(s_pair, s_tail, s_load, gm_pair, rs, temp_c, gmb_pair).values()))


# large signal

def transfer(vgs_of_current, tail: float, rs: float, points: int = 401) -> tuple[np.ndarray, np.ndarray]:
    """Differential input against differential output current, from one device's VGS(I).

    Each side carries tail + i and tail - i, and i flows through Rs.
    """
    fraction = np.linspace(-0.98, 0.98, points)
    current = fraction * tail
    vid = vgs_of_current(tail + current) - vgs_of_current(tail - current) + current * rs
    return vid, 2 * current


def gm_at(vid: np.ndarray, iod: np.ndarray, at: float) -> float:
    if not vid[0] <= at <= vid[-1]:
        raise ValueError(f"{at * 1e3:.0f} mV is beyond full steering ({vid[-1] * 1e3:.0f} mV)")
    slope = np.gradient(iod, vid)
    return float(np.interp(at, vid, slope))


def linear_range(vid: np.ndarray, iod: np.ndarray, drop: float = 0.1) -> float:
    """Differential input at which the incremental Gm has fallen by `drop` from its value at zero."""
    slope = np.gradient(iod, vid)
    centre = float(np.interp(0.0, vid, slope))
    positive = vid >= 0
    below = np.nonzero(slope[positive] < (1 - drop) * centre)[0]
    if len(below) == 0:
        return float(vid[-1])
    return float(vid[positive][below[0]])


# sizing

@dataclass(frozen=True)
class CellTarget:
    f0_hz: float = 10e6
    c_float: float = 1.2e-12
    degeneration: float = 1.5
    tail_current: float = 15e-6
    tail_fingers: int = 3
    load_fingers: int = 2
    control_fingers: int = 1
    pair_fingers: int = 2
    pair_l: float = 0.5
    tail_l: float = 1.0
    load_l: float = 2.0
    control_l: float = 0.5
    tail_gm_over_id: float = 10.0
    load_gm_over_id: float = 8.0
    control_gm_over_id: float = 8.0
    # Long, and no wider than the headroom of its tail needs, so that the
    # common-mode loop keeps its phase margin.
    cmfb_step: float = 0.5
    cmfb_l: float = 3.0
    design_margin: float = 0.05
    corner: str = "tt"


def snap(value: float, grid: float = 0.01) -> float:
    return round(round(value / grid) * grid, 4)


def mirrored_current(table: Table, corner: str, i_bias: float, unit_w: float, fingers: int,
                     length: float = TAIL.l) -> float:
    """Current of a tail of `fingers` units mirrored from the diode unit carrying i_bias.

    The diode sits at VDS = VGS and the tail at the pair's source voltage, so
    the two do not carry quite the same current per micron.
    """
    tail, diode = mirror(length)
    vgs = table.at_density(corner, diode, i_bias / unit_w)["vgs"]
    return fingers * unit_w * table.at_vgs(corner, tail, vgs)["id_per_um"]


CMFB_DEVICES = ("XMTCA/XMTCB", "XMC1/XMC3", "XMC2/XMC4")


def size(target: CellTarget, table: Table, resistor: Resistor, cmfb: bool = True,
         scales: tuple[float, ...] = BIAS_SCALES) -> gm_ota.Design:
    """The design point from the equations and the tables at the typical corner.

    The tail unit starts at its gm/Id target, no narrower than half the swept
    finger, and is widened until every device keeps the design margin at every
    corner and bias scale. Without cmfb the
    common-mode pair keeps its first width and its devices are left out of the
    margins, for a unit whose node shares one loop with other units.
    """
    unit_current = target.tail_current / target.tail_fingers
    tail_bias = mirror(target.tail_l)[0]
    tail = table.at_gm_over_id(target.corner, tail_bias, target.tail_gm_over_id)
    # Fingers far narrower than the swept ones carry less current per micron
    # than the curves say, so every unit is held to half the swept width.
    tail_w = max(MIN_WIDTH, tail_bias.w / 2, snap(unit_current / tail["id_per_um"]))
    skip = () if cmfb else CMFB_DEVICES
    for _ in range(WIDENING_STEPS):
        design = _sized_point(target, table, resistor, tail_w, cmfb)
        worst = worst_over_corners(design, table, unit_current, skip, scales)
        if worst.margin >= target.design_margin:
            return design
        tail_w = snap(tail_w * WIDENING)
    raise TableError(f"{worst.device} keeps only {worst.margin * 1e3:.0f} mV of saturation margin with tail units "
                     f"{tail_w:g} um wide, against {target.design_margin * 1e3:.0f} mV")


def _sized_point(target: CellTarget, table: Table, resistor: Resistor, tail_w: float,
                 cmfb: bool = True) -> gm_ota.Design:
    corner = target.corner
    unit_current = target.tail_current / target.tail_fingers
    tail_current = mirrored_current(table, corner, unit_current, tail_w, target.tail_fingers, target.tail_l)

    big_gm = gm_for_unity_gain(target.f0_hz, target.c_float)
    gm = target.degeneration * big_gm
    pair = table.at_gm_over_id(corner, PAIR, gm / tail_current)
    pair_w = tail_current / pair["id_per_um"]
    # Fingers near the swept width, since wider ones carry more current per
    # micron and have more drain conductance than its curves say; an even
    # number a side for the common-centroid row.
    fingers = max(target.pair_fingers, 2 * round(pair_w / PAIR.w / 2))
    if fingers > gm_ota.MAX_PAIR_FINGERS:
        raise TableError(f"the pair needs {fingers} fingers a side of {PAIR.w:g} um, "
                         f"more than the {gm_ota.MAX_PAIR_FINGERS} the schematic names")
    gmb = pair["gmb_over_id"] * tail_current
    rs = 2 * (target.degeneration - 1) / (gm + gmb)

    load = table.at_gm_over_id(corner, LOAD, target.load_gm_over_id)
    control = table.at_gm_over_id(corner, CONTROL, target.control_gm_over_id)

    design = gm_ota.Design(
        pair=gm_ota.Pair(snap(pair_w / fingers), target.pair_l, fingers),
        degeneration=gm_ota.Resistor(snap(resistor.length(corner, rs))),
        tail=gm_ota.Device(tail_w, target.tail_l, target.tail_fingers),
        load=gm_ota.Device(max(MIN_WIDTH, LOAD.w / 2, snap(unit_current / load["id_per_um"])), target.load_l,
                           target.load_fingers),
        control=gm_ota.Device(max(MIN_WIDTH, CONTROL.w / 2, snap(unit_current / control["id_per_um"])),
                              target.control_l, target.control_fingers),
        cmfb=gm_ota.Device(target.cmfb_step, target.cmfb_l),
    )
    if not cmfb:
        return design
    return replace(design, cmfb=gm_ota.Device(cmfb_width(design, table, unit_current, target.cmfb_step),
                                              target.cmfb_l))


def cmfb_width(design: gm_ota.Design, table: Table, i_bias: float, step: float) -> float:
    """The narrowest CMFB pair whose VGS stays at or below the input pair's at every corner and bias scale.

    Each CMFB tail is at the main tails' current density, so it then has at
    least the main tails' drain voltage. Wider only costs phase margin
    in the common-mode loop, which sees little but the cell's own capacitance.
    """
    def excess(width: float) -> float:
        excesses = []
        for corner in CORNERS:
            for scale in BIAS_SCALES:
                unit_current = mirrored_current(table, corner, i_bias * scale, design.tail.w, 1, design.tail.l)
                tail_current = unit_current * design.tail.nf
                pair = table.at_density(corner, PAIR, tail_current / (design.pair.w * design.pair.fingers))
                cmfb = table.at_density(corner, CMFB, unit_current * design.control.nf / 2 / width)
                excesses.append(cmfb["vgs"] - pair["vgs"])
        return max(excesses)

    width = max(step, snap(CMFB.w / 2))
    for _ in range(WIDENING_STEPS):
        if excess(width) <= 0:
            return snap(width)
        width += step
    raise TableError(f"the CMFB pair needs more than {width:g} um to sit no deeper than the input pair")


@dataclass(frozen=True)
class Prediction:
    corner: str
    gm_us: float
    degeneration: float
    leverage: float
    gout_us: float
    ugf_mhz: float
    gm50_ratio: float
    gm150_ratio: float
    linear_mv: float
    noise_nv: float
    idd_ua: float
    sat_margin_mv: float
    # over the trim's range, and at the first cut's swing at the ff tuned code
    leverage_low: float = math.nan
    leverage_high: float = math.nan
    gm_swing_ratio: float = math.nan


def check_lengths(design: gm_ota.Design) -> None:
    """The tables hold one length per device, so a design of another length would be read wrongly."""
    try:
        mirror(design.tail.l)
    except TableError as error:
        raise TableError(f"[tail] {error}") from None
    for part, bias in [("pair", PAIR), ("load", LOAD), ("control", CONTROL), ("cmfb", CMFB)]:
        length = getattr(design, part).l
        if not math.isclose(length, bias.l):
            raise TableError(f"[{part}] l = {length:g} um, but its gm/Id curves are at l = {bias.l:g} um")


def branch_currents(design: gm_ota.Design, corner: str, table: Table, i_bias: float) -> tuple[float, float, float]:
    """One mirror unit's current, each tail's, and what the steered load of each output carries."""
    unit_current = mirrored_current(table, corner, i_bias, design.tail.w, 1, design.tail.l)
    tail_current = mirrored_current(table, corner, i_bias, design.tail.w, design.tail.nf, design.tail.l)
    control_current = tail_current - unit_current * design.load.nf
    if control_current <= 0:
        raise TableError(f"{corner}: the fixed loads carry more than the tails, so the feedback has no range")
    return unit_current, tail_current, control_current


def pair_transfer(design: gm_ota.Design, corner: str, table: Table, resistor: Resistor,
                  i_bias: float) -> tuple[np.ndarray, np.ndarray]:
    """The degenerated pair's differential output current against its differential input."""
    _, tail_current, _ = branch_currents(design, corner, table, i_bias)
    pair_w = design.pair.w * design.pair.fingers
    pair = table.at_density(corner, PAIR, tail_current / pair_w)
    rs = resistor.resistance(corner, design.degeneration.l)
    gm = pair["gm_over_id"] * tail_current
    gmb = pair["gmb_over_id"] * tail_current
    curve = table.curve(corner, PAIR)

    def vgs_of_current(current):
        return np.interp(np.log(current / pair_w), np.log(curve["id_per_um"]), curve["vgs"])

    # body effect adds gmb/gm of the resistor's drop to the threshold difference
    return transfer(vgs_of_current, tail_current, rs * (1 + gmb / gm))


def swing_ratio(design: gm_ota.Design, corner: str, table: Table, resistor: Resistor, i_bias: float,
                swing: float) -> float:
    """The lesser incremental Gm at +swing and -swing, over Gm at zero."""
    vid, iod = pair_transfer(design, corner, table, resistor, i_bias)
    return min(gm_at(vid, iod, swing), gm_at(vid, iod, -swing)) / gm_at(vid, iod, 0.0)


@dataclass(frozen=True)
class CellReading:
    """One cell's branch currents, each device's table row, Rs and the pair's small-signal figures."""

    unit_current: float
    tail_current: float
    control_current: float
    fixed_current: float
    pair: dict
    tail: dict
    load: dict
    control: dict
    rs: float
    gm: float
    gmb: float
    a: float
    gout: float


def read_cell(design: gm_ota.Design, corner: str, table: Table, resistor: Resistor, i_bias: float) -> CellReading:
    """The cell at one corner and bias, read from the tables."""
    check_lengths(design)
    unit_current, tail_current, control_current = branch_currents(design, corner, table, i_bias)
    fixed_current = unit_current * design.load.nf
    pair_w = design.pair.w * design.pair.fingers
    pair = table.at_density(corner, PAIR, tail_current / pair_w)
    tail = table.at_density(corner, mirror(design.tail.l)[0], tail_current / (design.tail.w * design.tail.nf))
    load = table.at_density(corner, LOAD, unit_current / design.load.w)
    control = table.at_density(corner, CONTROL, control_current / (design.control.w * design.control.nf))
    rs = resistor.resistance(corner, design.degeneration.l)

    gm = pair["gm_over_id"] * tail_current
    gmb = pair["gmb_over_id"] * tail_current
    curve = table.curve(corner, PAIR)
    a = log_slope(curve["id_per_um"], curve["gm_over_id"] * curve["id_per_um"], tail_current / pair_w)
    gout = output_conductance(pair["gds_over_id"] * tail_current, gm, rs,
                              load["gds_over_id"] * fixed_current + control["gds_over_id"] * control_current, gmb)
    return CellReading(unit_current, tail_current, control_current, fixed_current, pair, tail, load, control, rs,
                       gm, gmb, a, gout)


def predict(design: gm_ota.Design, corner: str, temp_c: float, table: Table, resistor: Resistor,
            i_bias: float, c_float: float) -> Prediction:
    """The cell's figures at one corner for a given bias current."""
    here = read_cell(design, corner, table, resistor, i_bias)
    unit_current, tail_current, rs, gm, gmb = here.unit_current, here.tail_current, here.rs, here.gm, here.gmb
    pair_w = design.pair.w * design.pair.fingers
    big_gm = gm_differential(gm, rs, gmb)

    vid, iod = pair_transfer(design, corner, table, resistor, i_bias)
    small = gm_at(vid, iod, 0.0)
    noise = input_noise_density(
        here.pair["sid_per_um"] * pair_w,
        here.tail["sid_per_um"] * design.tail.w * design.tail.nf,
        here.load["sid_per_um"] * design.load.w * design.load.nf
        + here.control["sid_per_um"] * design.control.w * design.control.nf,
        gm, rs, temp_c, gmb)
    return Prediction(
        corner=corner,
        gm_us=big_gm * 1e6,
        degeneration=degeneration(gm, rs, gmb),
        leverage=leverage(here.a, gm, rs, gmb),
        gout_us=here.gout * 1e6,
        ugf_mhz=unity_gain_hz(big_gm, c_float) / 1e6,
        gm50_ratio=min(gm_at(vid, iod, 0.05), gm_at(vid, iod, -0.05)) / small,
        gm150_ratio=min(gm_at(vid, iod, 0.15), gm_at(vid, iod, -0.15)) / small,
        linear_mv=linear_range(vid, iod) * 1e3,
        noise_nv=noise * 1e9,
        idd_ua=(i_bias + 2 * tail_current + (1 + 2 * design.control.nf) * unit_current) * 1e6,
        sat_margin_mv=min(worst_margin(saturation_margins(design, corner, CORNERS[corner].vdd, table,
                                                          i_bias * scale)).margin
                          for scale in BIAS_SCALES) * 1e3,
    )


# saturation margin

@dataclass(frozen=True)
class Margin:
    """|VDS| - VDSAT of one device or group of equal devices, in volts."""

    device: str
    vds: float
    vdsat: float

    @property
    def margin(self) -> float:
        return self.vds - self.vdsat


def saturation_margins(design: gm_ota.Design, corner: str, vdd: float, table: Table, i_bias: float,
                       vcm: float = VCM) -> list[Margin]:
    """Every device's margin with inputs and outputs at the common mode.

    Node voltages come from the tables' VGS at each device's density. Each CMFB
    tail and the steered diode XMPD are as many units as each steered load, so
    the CMFB pairs each carry half that and XMPD one unit per unit.
    """
    check_lengths(design)
    unit_current, tail_current, control_current = branch_currents(design, corner, table, i_bias)

    pair = table.at_density(corner, PAIR, tail_current / (design.pair.w * design.pair.fingers))
    tail_bias, diode_bias = mirror(design.tail.l)
    tail = table.at_density(corner, tail_bias, tail_current / (design.tail.w * design.tail.nf))
    unit = table.at_density(corner, tail_bias, unit_current / design.tail.w)
    diode = table.at_density(corner, diode_bias, i_bias / design.tail.w)
    cmfb = table.at_density(corner, CMFB, unit_current * design.control.nf / 2 / design.cmfb.w)
    load = table.at_density(corner, LOAD, unit_current / design.load.w)
    control = table.at_density(corner, CONTROL, control_current / (design.control.w * design.control.nf))
    steered_diode = table.at_density(corner, CONTROL, unit_current / design.control.w)

    source = vcm - pair["vgs"]
    cmfb_source = vcm - cmfb["vgs"]
    vbp = vdd - load["vgs"]
    cmd = vdd - steered_diode["vgs"]
    return [
        Margin("XMB", diode["vgs"], diode["vdsat"]),
        Margin("XMTA/XMTB", source, tail["vdsat"]),
        Margin("XMTCA/XMTCB", cmfb_source, unit["vdsat"]),
        Margin("XMTF", vbp, unit["vdsat"]),
        Margin("XM1/XM2", vcm - source, pair["vdsat"]),
        Margin("XMPF", load["vgs"], load["vdsat"]),
        Margin("XMPA/XMPB", vdd - vcm, load["vdsat"]),
        Margin("XMPD", steered_diode["vgs"], steered_diode["vdsat"]),
        Margin("XMPCA/XMPCB", vdd - vcm, control["vdsat"]),
        Margin("XMC1/XMC3", vdd - cmfb_source, cmfb["vdsat"]),
        Margin("XMC2/XMC4", cmd - cmfb_source, cmfb["vdsat"]),
    ]


def worst_margin(margins: list[Margin]) -> Margin:
    if not margins:
        raise ValueError("no device to take a margin from")
    return min(margins, key=lambda margin: margin.margin)


def worst_over_corners(design: gm_ota.Design, table: Table, i_bias: float, skip: tuple[str, ...] = (),
                       scales: tuple[float, ...] = BIAS_SCALES) -> Margin:
    """The least margin over every corner at its own supply and every bias scale, leaving out `skip`."""
    worst = []
    for corner in CORNERS.values():
        for scale in scales:
            margins = saturation_margins(design, corner.name, corner.vdd, table, i_bias * scale)
            margin = worst_margin([margin for margin in margins if margin.device not in skip])
            worst.append(replace(margin, device=f"{margin.device} at {corner.name}, {scale:g} x bias"))
    return worst_margin(worst)


def kappa(density: float, big_gm: float, temp_c: float) -> float:
    """Noise factor of a transconductor: the square of its input-referred density is 4kT kappa / Gm."""
    return density ** 2 * big_gm / (4 * kt(temp_c))


# biquad
#
# Each node is differential with a floating capacitor.  Per node, in
# differential terms: sum of Gm_k v_k = v_X (2 s C_X + g_X), where C_X is the
# floating capacitance plus half of each side's capacitance to ground, and g_X
# the node's differential output conductance.  Gm_in and Gm_q drive A from the
# input and from A, Gm_1 drives B from A, and Gm_fb drives A from B, inverted.

@dataclass(frozen=True)
class Biquad:
    gm_in: float
    gm_q: float
    gm_1: float
    gm_fb: float
    c_a: float
    c_b: float
    g_a: float = 0.0
    g_b: float = 0.0


def node_capacitance(c_float: float, c_to_ground: float) -> float:
    """Differential capacitance of a node: the floating part plus half of each side's capacitance to ground."""
    return c_float + c_to_ground / 2


def biquad_denominator(biquad: Biquad, s: complex) -> complex:
    return ((2 * s * biquad.c_a + biquad.gm_q + biquad.g_a) * (2 * s * biquad.c_b + biquad.g_b)
            + biquad.gm_1 * biquad.gm_fb)


def biquad_f0(biquad: Biquad) -> float:
    omega_squared = ((biquad.gm_1 * biquad.gm_fb + (biquad.gm_q + biquad.g_a) * biquad.g_b)
                     / (4 * biquad.c_a * biquad.c_b))
    return math.sqrt(omega_squared) / (2 * math.pi)


def biquad_q(biquad: Biquad) -> float:
    omega = 2 * math.pi * biquad_f0(biquad)
    bandwidth = biquad.g_b / (2 * biquad.c_b) + (biquad.gm_q + biquad.g_a) / (2 * biquad.c_a)
    return omega / bandwidth


def biquad_gain(biquad: Biquad, f_hz: float) -> complex:
    """v_A / v_in, the bandpass output."""
    s = 2j * math.pi * f_hz
    return biquad.gm_in * (2 * s * biquad.c_b + biquad.g_b) / biquad_denominator(biquad, s)


def biquad_h0(biquad: Biquad) -> float:
    return abs(biquad_gain(biquad, biquad_f0(biquad)))


def lowpass_ratio(biquad: Biquad, f_hz: float) -> complex:
    """v_B / v_A."""
    s = 2j * math.pi * f_hz
    return biquad.gm_1 / (2 * s * biquad.c_b + biquad.g_b)


def transimpedance(biquad: Biquad, node: str, f_hz: float) -> complex:
    """v_A per unit of differential current put into node A or node B."""
    s = 2j * math.pi * f_hz
    if node == "a":
        return (2 * s * biquad.c_b + biquad.g_b) / biquad_denominator(biquad, s)
    if node == "b":
        return -biquad.gm_fb / biquad_denominator(biquad, s)
    raise ValueError(f"no node '{node}' in the biquad")


BIQUAD_NODES = {"in": "a", "q": "a", "fb": "a", "1": "b"}


def biquad_noise(biquad: Biquad, densities: dict[str, float], f_hz: float) -> float:
    """Input-referred density (V/rtHz) at f_hz from each transconductor's output noise current (A^2/Hz).

    Keys are in, q, 1 and fb. The noise of Gm_1 enters node B, the rest node A.
    """
    output = 0.0
    for name, density in densities.items():
        if name not in BIQUAD_NODES:
            raise ValueError(f"no transconductor '{name}' in the biquad")
        output += density * abs(transimpedance(biquad, BIQUAD_NODES[name], f_hz)) ** 2
    return math.sqrt(output) / abs(biquad_gain(biquad, f_hz))


def output_noise_current(kappa_value: float, big_gm: float, temp_c: float) -> float:
    """A transconductor's differential output noise current density, 4kT kappa Gm."""
    return 4 * kt(temp_c) * kappa_value * big_gm


# Sign of each transconductor's current into its node: Gm_q damps A and Gm_fb
# closes the loop inverted.
BIQUAD_SIGNS = {"in": 1.0, "q": -1.0, "1": 1.0, "fb": -1.0}


def biquad_inputs(biquad: Biquad, v_in: float, f_hz: float) -> dict[str, complex]:
    """Phasor of each transconductor's differential input for a peak input v_in."""
    v_a = biquad_gain(biquad, f_hz) * v_in
    v_b = lowpass_ratio(biquad, f_hz) * v_a
    return {"in": complex(v_in), "q": v_a, "1": v_a, "fb": v_b}


def cubic_third(big_gm: float, c3: float):
    """Third-harmonic output current of i = Gm (v - c3 v^3) for a peak input v."""
    return lambda amplitude: -big_gm * c3 * amplitude ** 3 / 4


def transfer_third(vid: np.ndarray, iod: np.ndarray, points: int = 256):
    """Third-harmonic output current of a tabled transfer curve for a peak input v."""
    angle = 2 * math.pi * np.arange(points) / points

    def third(amplitude: float) -> float:
        if amplitude > vid[-1] or -amplitude < vid[0]:
            raise ValueError(f"{amplitude * 1e3:.0f} mV peak is beyond full steering ({vid[-1] * 1e3:.0f} mV)")
        current = np.interp(amplitude * np.cos(angle), vid, iod)
        return float(2 * np.mean(current * np.cos(3 * angle)))

    return third


def biquad_hd3(biquad: Biquad, thirds: dict[str, object], v_in: float, f_hz: float) -> float:
    """Third harmonic over fundamental at node A, each cell's harmonic current taken one at a time.

    `thirds` maps in, q, 1 and fb to a function of peak input giving that
    cell's third-harmonic output current.  Harmonics that pass through a second
    nonlinear cell are left out, which holds while each is small.
    """
    inputs = biquad_inputs(biquad, v_in, f_hz)
    v_a = inputs["q"]
    harmonic = 0j
    for name, third in thirds.items():
        if name not in BIQUAD_NODES:
            raise ValueError(f"no transconductor '{name}' in the biquad")
        phasor = inputs[name]
        current = BIQUAD_SIGNS[name] * third(abs(phasor)) * (phasor / abs(phasor)) ** 3
        harmonic += transimpedance(biquad, BIQUAD_NODES[name], 3 * f_hz) * current
    return abs(harmonic) / abs(v_a)


# trim
#
# A code selects a current multiplier m on the bias's reference current, and
# f0 at each corner is a rising function of m.  Sixteen levels are made three
# ways: four binary-weighted cells added, four switched-ratio mirrors in
# cascade, or the code decoded to fifteen thermometer segments.

TRIM_CODES = 16


class TrimError(ValueError):
    """A set of trim levels that is not a rising list of sixteen positive multipliers."""


def binary_levels(base: float, step: float) -> list[float]:
    return [base + code * step for code in range(TRIM_CODES)]


def cascade_levels(base: float, ratios: tuple[float, float, float, float]) -> list[float]:
    """Stage k multiplies the current by ratios[k] when bit k of the code is set."""
    return [base * math.prod(ratio for bit, ratio in enumerate(ratios) if code >> bit & 1)
            for code in range(TRIM_CODES)]


def thermometer_levels(base: float, segments: list[float]) -> list[float]:
    if len(segments) != TRIM_CODES - 1:
        raise TrimError(f"{len(segments)} thermometer segments, {TRIM_CODES - 1} expected")
    return [base + sum(segments[:code]) for code in range(TRIM_CODES)]


def check_levels(levels: list[float]) -> None:
    if len(levels) != TRIM_CODES:
        raise TrimError(f"{len(levels)} trim levels, {TRIM_CODES} expected")
    if any(not math.isfinite(level) or level <= 0 for level in levels):
        raise TrimError("every trim level must be a positive number")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise TrimError("trim levels must rise with the code")


def steps(values: list[float]) -> list[float]:
    """Relative change from each code to the next."""
    return [later / earlier - 1 for earlier, later in zip(values, values[1:])]


@dataclass(frozen=True)
class TrimCorner:
    corner: str
    f0: tuple[float, ...]
    target_hz: float

    @property
    def span(self) -> float:
        return self.f0[-1] / self.f0[0]

    @property
    def step_max(self) -> float:
        return max(steps(list(self.f0)))

    @property
    def tuned_code(self) -> int:
        return min(range(len(self.f0)), key=lambda code: abs(self.f0[code] - self.target_hz))

    @property
    def error(self) -> float:
        return self.f0[self.tuned_code] / self.target_hz - 1

    @property
    def reaches(self) -> bool:
        return self.f0[0] <= self.target_hz <= self.f0[-1]


def trim_corners(levels: list[float], f0_of: dict, target_hz: float) -> list[TrimCorner]:
    """f0 at every code and corner; f0_of maps a corner to f0 as a function of the multiplier."""
    check_levels(levels)
    if not f0_of:
        raise TrimError("no corner to place the trim levels at")
    return [TrimCorner(corner, tuple(function(level) for level in levels), target_hz)
            for corner, function in f0_of.items()]


def worst_step(corners: list[TrimCorner]) -> tuple[str, int, float]:
    """The largest step over every corner: its corner, the code it leaves, and its size."""
    if not corners:
        raise TrimError("no corner to take a step from")
    found = []
    for item in corners:
        values = steps(list(item.f0))
        code = max(range(len(values)), key=values.__getitem__)
        found.append((item.corner, code, values[code]))
    return max(found, key=lambda entry: (entry[2], entry[0], -entry[1]))


def trim_leverage(function, level: float, ratio: float = 1.01) -> float:
    """d ln f0 / d ln m at one level."""
    return math.log(function(level * ratio) / function(level / ratio)) / (2 * math.log(ratio))


def _solve_ratio(rises, step: float) -> float:
    """The multiplier ratio at which rises(ratio), increasing, equals 1 + step.

    The bracket grows from a few steps up, so that f0 is never asked for far
    beyond the levels it sizes.
    """
    low, high = 1.0, 1.0 + step
    while rises(high) < 1 + step:
        low, high = high, high * (1 + step)
        if high > 4:
            raise TrimError(f"no ratio up to 4 gives a step of {step:.1%}")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if rises(middle) > 1 + step:
            high = middle
        else:
            low = middle
    return low


def size_thermometer(f0_of: dict, step: float, tuned_code: int, centre: float) -> list[float]:
    """Levels whose every step is `step` at its worst corner, with the centre corner on target at tuned_code.

    Each thermometer segment is then the difference of two levels, sized from
    the leverage at its own code.
    """
    levels = [centre]
    for _ in range(tuned_code + 1, TRIM_CODES):
        here = levels[-1]
        levels.append(here * _solve_ratio(
            lambda ratio: max(function(here * ratio) / function(here) for function in f0_of.values()), step))
    for _ in range(tuned_code):
        here = levels[0]
        levels.insert(0, here / _solve_ratio(
            lambda ratio: max(function(here) / function(here / ratio) for function in f0_of.values()), step))
    return levels


def size_cascade(f0_of: dict, step: float, tuned_code: int, centre: float) -> list[float]:
    """One ratio r for every stage (r, r^2, r^4, r^8), the largest whose worst step is `step`."""
    def worst(ratio: float) -> float:
        levels = [centre * ratio ** (code - tuned_code) for code in range(TRIM_CODES)]
        return 1 + max(max(steps([function(level) for level in levels])) for function in f0_of.values())

    ratio = _solve_ratio(worst, step)
    return [centre * ratio ** (code - tuned_code) for code in range(TRIM_CODES)]


def size_binary(f0_of: dict, step: float, tuned_code: int, centre: float) -> list[float]:
    """Base and cell weight of four binary cells, the largest weight whose worst step is `step`."""
    def levels_for(fraction: float) -> list[float]:
        base = centre / (1 + tuned_code * fraction)
        return binary_levels(base, base * fraction)

    def worst(ratio: float) -> float:
        levels = levels_for(ratio - 1)
        return 1 + max(max(steps([function(level) for level in levels])) for function in f0_of.values())

    return levels_for(_solve_ratio(worst, step) - 1)


def trim_misses(corners: list[TrimCorner], step_limit: float, span: float | None = None) -> list[str]:
    """Why a set of levels fails: a step past the limit or falling, a corner not reached, or too little span."""
    if not corners:
        raise TrimError("no corner to judge the trim levels at")
    misses = []
    for item in corners:
        if not all(math.isfinite(value) and value > 0 for value in item.f0):
            misses.append(f"{item.corner}: f0 is not a positive number at every code")
            continue
        for code, value in enumerate(steps(list(item.f0))):
            if value <= 0:
                misses.append(f"{item.corner}: code {code} to {code + 1} does not raise f0")
            elif value > step_limit:
                misses.append(f"{item.corner}: code {code} to {code + 1} steps f0 by {value:.2%}, "
                              f"past {step_limit:.2%}")
        if not item.reaches:
            misses.append(f"{item.corner}: f0 from {item.f0[0]:.4g} to {item.f0[-1]:.4g} Hz misses "
                          f"{item.target_hz:.4g} Hz")
        if span is not None and item.span < span:
            misses.append(f"{item.corner}: span {item.span:.3f}, below {span:.3f}")
    return misses
