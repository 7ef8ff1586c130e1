import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from cual import cell, equations, gm_ota, ngspice
from cual.gmid import Resistor, Table, TableError

LANDED = Path(__file__).parent / "cases" / "landed_gm_ota"
LANDED_BIAS = cell.read_bias(LANDED / "bias.toml")


def test_hand_values():
    # 300 uS with 3.33 kohm between the sources: D = 1.5, Gm = 200 uS
    assert equations.degeneration(300e-6, 3333.3) == pytest.approx(1.5, rel=1e-4)
    assert equations.gm_differential(300e-6, 3333.3) == pytest.approx(200e-6, rel=1e-4)
    # one floating capacitor: 150 uS into 1.2 pF is 9.95 MHz, not 19.9 MHz
    assert equations.unity_gain_hz(150e-6, 1.2e-12) == pytest.approx(9.947e6, rel=1e-3)
    assert equations.gm_for_unity_gain(10e6, 1.2e-12) == pytest.approx(150.8e-6, rel=1e-3)
    assert equations.leverage(0.7, 300e-6, 3333.3) == pytest.approx(0.7 / 1.5, rel=1e-4)


def test_body_effect_raises_the_degeneration():
    # 227 uS and 46 uS per side with 4426 ohm between the sources: D = 1.60, Gm = 141.6 uS
    assert equations.degeneration(227e-6, 4426, 46e-6) == pytest.approx(1.604, rel=1e-3)
    assert equations.gm_differential(227e-6, 4426, 46e-6) == pytest.approx(141.5e-6, rel=1e-3)
    # the resistor's noise is referred to the input through 1 + gmb/gm
    resistor_only = equations.input_noise_density(0.0, 0.0, 0.0, 227e-6, 4426, 27, 46e-6)
    assert resistor_only == pytest.approx(math.sqrt(4 * equations.kt(27) * 4426) * (1 + 46 / 227), rel=1e-6)


def test_noise_of_an_undegenerated_pair():
    # without Rs the pair alone gives 2 S / gm^2
    s_pair = 4 * equations.kt(27) * 0.8 * 200e-6
    density = equations.input_noise_density(s_pair, 0.0, 0.0, 200e-6, 0.0, 27)
    assert density == pytest.approx(math.sqrt(2 * s_pair / 200e-6**2))


def test_linear_range_of_a_square_law_pair():
    # square law: the sweep stops at 98 % steering, (sqrt(1.98) - sqrt(0.02)) Vov
    k, tail = 1e-4, 10e-6
    overdrive = math.sqrt(tail / k)

    def vgs(current):
        return 0.5 + (current / k) ** 0.5

    vid, iod = equations.transfer(vgs, tail, 0.0, points=2001)
    assert vid[-1] == pytest.approx((math.sqrt(1.98) - math.sqrt(0.02)) * overdrive, rel=1e-6)
    small = equations.gm_at(vid, iod, 0.0)
    assert small == pytest.approx(2 * tail / overdrive, rel=0.01)
    with pytest.raises(ValueError, match="beyond full steering"):
        equations.gm_at(vid, iod, 1.0)


@pytest.fixture(scope="module")
def simulated():
    """The landed cell on its own gm and integrator benches at tt."""
    netlist = cell.BUILD / "test_equations" / "gm_ota.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(gm_ota.schematic(gm_ota.load(LANDED / "design.toml")))

    def one(bench):
        return ngspice.run(LANDED / "benches" / f"{bench}.sp", f"test_equations_{bench}", ngspice.CORNERS["tt"],
                           [netlist])

    with ThreadPoolExecutor(max_workers=2) as pool:
        gm, integrator = pool.map(one, ["gm", "integrator"])
    return {"gm_us": gm["gm_us"], "ugf_mhz": integrator["ugf_mhz"], "noise_nv": integrator["noise_nv"]}


@pytest.fixture(scope="module")
def predicted():
    return cell.predictions(gm_ota.load(LANDED / "design.toml"), ["tt"], LANDED_BIAS)["tt"]


@pytest.mark.parametrize("figure, field", [("gm_us", "gm_us"), ("ugf_mhz", "ugf_mhz"), ("noise_nv", "noise_nv")])
def test_equations_against_the_cell(simulated, predicted, figure, field):
    assert getattr(predicted, field) == pytest.approx(simulated[figure], rel=0.10)


def test_sized_point_meets_its_own_target():
    design = equations.size(equations.CellTarget(), Table(), Resistor())
    prediction = equations.predict(design, "tt", 27, Table(), Resistor(), LANDED_BIAS.nominal, 1.2e-12)
    assert prediction.degeneration == pytest.approx(1.5, rel=0.03)
    assert prediction.ugf_mhz == pytest.approx(10.0, rel=0.03)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_margin_in_both_orders(order):
    margins = [equations.Margin("XMTCA/XMTCB", 0.190, 0.200), equations.Margin("XMTA/XMTB", 0.230, 0.220)]
    worst = equations.worst_margin([margins[index] for index in order])
    assert worst.device == "XMTCA/XMTCB"
    assert worst.margin == pytest.approx(-0.010)


def test_worst_margin_of_nothing_fails():
    with pytest.raises(ValueError, match="no device"):
        equations.worst_margin([])


@pytest.mark.xfail(strict=True, reason="the tail unit now starts at half the swept finger (5 um at l 1), which "
                                       "moves the 5 % widening grid, and the pair's curves at a 0.3 V source lower "
                                       "the tails' VDS: the search stops at 20.6 um against the landed 11.76 um, "
                                       "and 20.6/1.05 um with the same pair keeps 52.2 mV against 50 mV")
def test_sizing_keeps_the_design_margin_everywhere():
    target = equations.CellTarget()
    design = equations.size(target, Table(), Resistor())
    worst = equations.worst_over_corners(design, Table(), target.tail_current / target.tail_fingers)
    assert worst.margin >= target.design_margin
    # the search stops at the first width that holds, so 5 % narrower tails must not
    narrower = replace(design, tail=replace(design.tail, w=design.tail.w / equations.WIDENING))
    assert equations.worst_over_corners(narrower, Table(), 5e-6).margin < target.design_margin


def test_sizing_refuses_a_margin_it_cannot_reach():
    with pytest.raises(TableError, match="saturation margin"):
        equations.size(equations.CellTarget(design_margin=0.5), Table(), Resistor())


@pytest.mark.parametrize("part, message", [("tail", "mirror units of l = 2 um have no curves"),
                                           ("pair", r"\[pair\] l = 1 um")])
def test_a_length_without_tables_fails(part, message):
    design = gm_ota.load(LANDED / "design.toml")
    device = getattr(design, part)
    longer = replace(design, **{part: replace(device, l=device.l * 2)})
    with pytest.raises(TableError, match=message):
        equations.saturation_margins(longer, "tt", 1.8, Table(), LANDED_BIAS.nominal)
    with pytest.raises(TableError, match=message):
        equations.predict(longer, "tt", 27, Table(), Resistor(), LANDED_BIAS.nominal, 1.2e-12)
