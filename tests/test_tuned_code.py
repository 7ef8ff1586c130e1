"""The first cut's tuned codes (bias, degeneration, supply current) against a DC sweep of the gm_ota bias."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from cual import cell, equations, gm_ota, ngspice, sizing
from cual.gmid import Resistor, Table

from comparison import TOLERANCE, relative_error

TARGET_HZ = 10e6
C_FLOAT = 1.2e-12
OVERHEAD = 0.5
I_GUESS = 5e-6
CORNERS = ("tt", "ss", "ff")
FIGURES = ("i_bias_ua", "degeneration", "idd_ua")
DECK = Path(__file__).parent / "cases" / "tuned_code" / "bias_sweep.sp"
LANDED = Path(__file__).parent / "cases" / "landed_gm_ota"
RUNS = cell.BUILD / "test_tuned_code"


class SweepError(ValueError):
    """A sweep that we cannot read, or that does not hold the asked value."""


def sorted_sweep(bias, values) -> tuple[np.ndarray, np.ndarray]:
    bias, values = np.asarray(bias, dtype=float), np.asarray(values, dtype=float)
    if bias.ndim != 1 or bias.shape != values.shape:
        raise SweepError(f"{bias.size} bias points against {values.size} values")
    if bias.size < 2:
        raise SweepError("a sweep needs two points at least")
    if not (np.all(np.isfinite(bias)) and np.all(np.isfinite(values))):
        raise SweepError("the sweep holds a value that is not finite")
    if np.any(bias <= 0) or np.any(values <= 0):
        raise SweepError("the sweep is read on log axes, so every bias and value must be positive")
    order = np.argsort(bias)
    bias, values = bias[order], values[order]
    if np.any(np.diff(bias) == 0):
        raise SweepError("the sweep repeats a bias")
    return bias, values


def bias_at(bias, values, goal: float) -> float:
    """The bias at which the swept values equal goal, read on log axes."""
    bias, values = sorted_sweep(bias, values)
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise SweepError("the values do not rise or fall steadily over the sweep, so goal may be met twice")
    if not (math.isfinite(goal) and values.min() <= goal <= values.max()):
        raise SweepError(f"the sweep from {values[0]:.4g} to {values[-1]:.4g} does not reach {goal:.4g}")
    if steps[0] < 0:
        bias, values = bias[::-1], values[::-1]
    return float(np.exp(np.interp(math.log(goal), np.log(values), np.log(bias))))


def value_at(bias, values, at: float) -> float:
    """The swept values at one bias inside the sweep, read on log axes."""
    bias, values = sorted_sweep(bias, values)
    if not (math.isfinite(at) and bias[0] <= at <= bias[-1]):
        raise SweepError(f"bias {at:.4g} lies outside the sweep from {bias[0]:.4g} to {bias[-1]:.4g}")
    return float(np.exp(np.interp(math.log(at), np.log(bias), np.log(values))))


def tuned_figures(here: sizing.Operating, result: ngspice.Result, design: gm_ota.Design) -> dict:
    """Each figure as (equations, simulation), the simulation read where its Gm meets the equations' Gm."""
    table, resistor = Table(), Resistor()
    bias = result.all("ibias_ua")
    goal = here.point.gm * 1e6
    i_bias = bias_at(bias, result.all("gm_us"), goal)
    side_gm = value_at(bias, result.all("side_gm_us"), i_bias)
    side_gmb = value_at(bias, result.all("side_gmb_us"), i_bias)
    rs = result["rs_ohm"]
    prediction = equations.predict(design, here.corner, ngspice.CORNERS[here.corner].temp, table, resistor,
                                   here.point.i_bias, C_FLOAT)
    return {
        "gm_us": (goal, goal),
        "i_bias_ua": (here.point.i_bias * 1e6, i_bias),
        "degeneration": (here.point.degeneration, side_gm / goal),
        "idd_ua": (prediction.idd_ua, value_at(bias, result.all("idd_ua"), i_bias)),
        "tail_ua": (here.point.tail * 1e6, value_at(bias, result.all("tail_ua"), i_bias)),
        "rs_ohm": (resistor.resistance(here.corner, design.degeneration.l), rs),
        "formula": (equations.degeneration(side_gm * 1e-6, rs, side_gmb * 1e-6), side_gm / goal),
    }


@pytest.fixture(scope="module")
def design() -> gm_ota.Design:
    return gm_ota.load(LANDED / "design.toml")


@pytest.fixture(scope="module")
def model(design):
    plan = sizing.Plan(design, sizing.Units(1, 1, 1, 1), C_FLOAT, C_FLOAT, OVERHEAD)
    return sizing.Model.centred(plan, Table(), Resistor(), I_GUESS, TARGET_HZ)


@pytest.fixture(scope="module")
def netlist(design) -> Path:
    RUNS.mkdir(parents=True, exist_ok=True)
    path = RUNS / "gm_ota.spice"
    path.write_text(gm_ota.schematic(design))
    return path


@pytest.fixture(scope="module")
def sweeps(netlist) -> dict[str, ngspice.Result]:
    def one(corner):
        return ngspice.run(DECK, f"test_tuned_code_{corner}", ngspice.CORNERS[corner], [netlist])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CORNERS, pool.map(one, CORNERS)))


@pytest.fixture(scope="module")
def figures(model, sweeps, design) -> dict[str, dict]:
    return {corner: tuned_figures(model.tuned(corner, TARGET_HZ), sweeps[corner], design) for corner in CORNERS}


# the deck

def test_probe_is_the_cells_degeneration(design):
    match = re.search(r"^Xrprobe\s.*\bl=(\S+)", DECK.read_text(), re.M)
    assert match, f"{DECK} has no probe resistor"
    assert float(match.group(1)) == pytest.approx(design.degeneration.l)


def test_deck_measures_what_the_bench_does(sweeps, netlist):
    bench = ngspice.run(LANDED / "benches" / "gm.sp", "test_tuned_code_bench", ngspice.CORNERS["tt"], [netlist])
    sweep = sweeps["tt"]
    at = cell.read_bias(LANDED / "bias.toml").nominal * 1e6
    assert value_at(sweep.all("ibias_ua"), sweep.all("gm_us"), at) == pytest.approx(bench["gm_us"], rel=2e-3)


@pytest.mark.parametrize("corner", CORNERS)
def test_sweep_prints_every_point(sweeps, corner):
    counts = {name: len(sweeps[corner].all(name))
              for name in ("ibias_ua", "gm_us", "idd_ua", "side_gm_us", "side_gmb_us", "tail_ua")}
    assert set(counts.values()) == {20}, counts


def test_deck_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell\n")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt.*gm_ota"):
        ngspice.run(DECK, "test_tuned_code_no_cell", ngspice.CORNERS["tt"], [netlist])


# equations against the sweep

@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("corner", CORNERS)
def test_tuned_code(figures, corner, figure):
    predicted, simulated = figures[corner][figure]
    assert relative_error(predicted, simulated) <= TOLERANCE, (
        f"{corner} {figure}: equations {predicted:.4g}, simulation {simulated:.4g}")


@pytest.mark.parametrize("corner", CORNERS)
def test_degeneration_formula_on_the_simulated_pair(figures, corner):
    formula, simulated = figures[corner]["formula"]
    assert relative_error(formula, simulated) <= TOLERANCE, (
        f"{corner}: 1 + (gm + gmb) Rs / 2 = {formula:.4g} from the pair's own figures, gm / Gm = {simulated:.4g}")


@pytest.mark.parametrize("corner", CORNERS)
def test_probe_resistance_is_the_resistor_table(figures, corner):
    table, probe = figures[corner]["rs_ohm"]
    assert relative_error(table, probe) <= TOLERANCE, f"{corner}: table {table:.1f} ohm, probe {probe:.1f} ohm"


def test_ss_carries_about_twice_the_tt_current(figures):
    predicted = figures["ss"]["idd_ua"][0] / figures["tt"]["idd_ua"][0]
    simulated = figures["ss"]["idd_ua"][1] / figures["tt"]["idd_ua"][1]
    assert relative_error(predicted, simulated) <= TOLERANCE, (
        f"ss over tt supply current: equations {predicted:.3f}, simulation {simulated:.3f}")


# reading the sweep

BIAS = [1.0, 4.0, 16.0, 64.0]
GM = [1.0, 2.0, 4.0, 8.0]


@pytest.mark.parametrize("order", [1, -1], ids=["ascending", "descending"])
def test_bias_at_picks_the_bracket_in_either_order(order):
    # Gm grows as the square root of the bias, which the log axes read exactly
    assert bias_at(BIAS[::order], GM[::order], 3.0) == pytest.approx(9.0)
    assert bias_at(BIAS[::order], GM[::order], 1.5) == pytest.approx(2.25)
    assert bias_at(BIAS[::order], GM[::order], 6.0) == pytest.approx(36.0)


def test_bias_at_reads_a_falling_sweep():
    assert bias_at(BIAS, GM[::-1], 3.0) == pytest.approx(64.0 / 9.0)


@pytest.mark.parametrize("goal, expected", [(8.0, 64.0), (1.0, 1.0)])
def test_bias_at_reads_the_ends_of_the_sweep(goal, expected):
    assert bias_at(BIAS, GM, goal) == pytest.approx(expected)


@pytest.mark.parametrize("goal", [8.001, 0.999, math.nan])
def test_bias_at_refuses_a_goal_past_the_sweep(goal):
    with pytest.raises(SweepError, match="does not reach"):
        bias_at(BIAS, GM, goal)


def test_bias_at_refuses_a_gm_the_simulated_sweep_misses(sweeps):
    sweep = sweeps["ss"]
    with pytest.raises(SweepError, match="does not reach"):
        bias_at(sweep.all("ibias_ua"), sweep.all("gm_us"), max(sweep.all("gm_us")) * 1.01)


@pytest.mark.parametrize("at, expected", [(64.0, 8.0), (1.0, 1.0), (9.0, 3.0)])
def test_value_at_reads_inside_the_sweep(at, expected):
    assert value_at(BIAS[::-1], GM[::-1], at) == pytest.approx(expected)


@pytest.mark.parametrize("at", [64.01, 0.99, math.nan])
def test_value_at_refuses_a_bias_past_the_sweep(at):
    with pytest.raises(SweepError, match="outside the sweep"):
        value_at(BIAS, GM, at)


@pytest.mark.parametrize("bias, values, match", [
    (BIAS, GM[:3], "against"),
    ([4.0], [2.0], "two points"),
    (BIAS, [1.0, 2.0, math.nan, 8.0], "not finite"),
    (BIAS, [1.0, 2.0, 0.0, 8.0], "positive"),
    ([1.0, 4.0, 4.0, 64.0], GM, "repeats"),
    (BIAS, [1.0, 3.0, 2.0, 8.0], "steadily"),
])
def test_bias_at_refuses_a_garbled_sweep(bias, values, match):
    with pytest.raises(SweepError, match=match):
        bias_at(bias, values, 1.5)


def test_a_run_without_a_figure_fails(model, sweeps, design, tmp_path):
    values = {name: list(value) for name, value in sweeps["tt"].values.items() if name != "side_gm_us"}
    with pytest.raises(ngspice.SimulationError, match="side_gm_us"):
        tuned_figures(model.tuned("tt", TARGET_HZ), ngspice.Result(tmp_path, values), design)

