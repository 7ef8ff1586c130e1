"""The cell's noise equations against .noise at ss, for the landed cell and one with four times the gate area."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from cual import cell, equations, gm_ota, ngspice
from cual.gmid import PAIR, Table

from comparison import TOLERANCE, relative_error

CORNER = ngspice.CORNERS["ss"]
GATE_AREA = 4
RUNS = cell.BUILD / "test_cell_noise"
DECK = Path(__file__).parent / "cases" / "cell_noise" / "noise_gm.sp"
LANDED = Path(__file__).parent / "cases" / "landed_gm_ota"
BIAS = cell.read_bias(LANDED / "bias.toml")


def widened(design: gm_ota.Design, factor: float) -> gm_ota.Design:
    return replace(design, pair=replace(design.pair, w=design.pair.w * factor))


DESIGNS = {"landed": gm_ota.load(LANDED / "design.toml"),
           "wide": widened(gm_ota.load(LANDED / "design.toml"), GATE_AREA)}


def write_netlist(design: gm_ota.Design, name: str) -> Path:
    RUNS.mkdir(parents=True, exist_ok=True)
    netlist = RUNS / f"{name}.spice"
    netlist.write_text(gm_ota.schematic(design))
    return netlist


@pytest.fixture(scope="module")
def simulated():
    """noise_nv and gm_us of each design at ss, and of the landed cell from its own benches at 5 uA."""
    netlists = {name: write_netlist(design, name) for name, design in DESIGNS.items()}
    jobs = [("landed", DECK), ("wide", DECK),
            ("landed_integrator", LANDED / "benches" / "integrator.sp"), ("landed_gm", LANDED / "benches" / "gm.sp")]

    def one(job):
        name, deck = job
        design = name.split("_")[0]
        return ngspice.run(deck, f"test_cell_noise_{name}", CORNER, [netlists[design]])

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip((name for name, _ in jobs), pool.map(one, jobs)))
    figures = {name: {"noise_nv": results[name]["noise_nv"], "gm_us": results[name]["gm_us"]}
               for name in DESIGNS}
    figures["benches"] = {"noise_nv": results["landed_integrator"]["noise_nv"],
                          "gm_us": results["landed_gm"]["gm_us"]}
    return figures


@pytest.fixture(scope="module")
def predicted():
    return {name: cell.predictions(design, [CORNER.name], BIAS)[CORNER.name] for name, design in DESIGNS.items()}


def test_the_deck_measures_what_the_benches_do(simulated):
    assert simulated["landed"]["noise_nv"] == pytest.approx(simulated["benches"]["noise_nv"], rel=1e-3)
    assert simulated["landed"]["gm_us"] == pytest.approx(simulated["benches"]["gm_us"], rel=1e-3)


def test_wide_pair_density_lies_in_the_table():
    table = Table()
    densities = {}
    for name, design in DESIGNS.items():
        _, tail_current, _ = equations.branch_currents(design, CORNER.name, table, BIAS.nominal)
        densities[name] = tail_current / (design.pair.w * design.pair.fingers)
    assert densities["wide"] == pytest.approx(densities["landed"] / GATE_AREA)
    table.at_density(CORNER.name, PAIR, densities["wide"])


@pytest.mark.parametrize("name", list(DESIGNS))
def test_noise_at_ss(simulated, predicted, name):
    noise, simulated_noise = predicted[name].noise_nv, simulated[name]["noise_nv"]
    assert relative_error(noise, simulated_noise) <= TOLERANCE, (
        f"{name}: equations {noise:.2f} nV/rtHz, .noise {simulated_noise:.2f} nV/rtHz")


@pytest.mark.parametrize("name", list(DESIGNS))
def test_kappa_at_ss(simulated, predicted, name):
    kappa = equations.kappa(predicted[name].noise_nv * 1e-9, predicted[name].gm_us * 1e-6, CORNER.temp)
    simulated_kappa = equations.kappa(simulated[name]["noise_nv"] * 1e-9, simulated[name]["gm_us"] * 1e-6,
                                      CORNER.temp)
    assert relative_error(kappa, simulated_kappa) <= TOLERANCE, (
        f"{name}: kappa {kappa:.2f} from the equations, {simulated_kappa:.2f} from the cell")


def test_deck_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no cell\n")
    with pytest.raises(ngspice.SimulationError, match="unknown subckt.*gm_ota"):
        ngspice.run(DECK, "test_cell_noise_no_cell", CORNER, [netlist])
