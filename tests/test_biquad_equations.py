"""Biquad equations against ngspice runs of a behavioural biquad with ideal transconductors."""

import functools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from cual import equations, ngspice

DECKS = Path(__file__).resolve().parent / "cases" / "biquad"
CELLS = ("in", "q", "1", "fb")

# A resistor R across a node's two lines carries v/R out of P and into N, so
# i_P - i_N = 2 v / R against the 2 s C term of a floating C: g = 2 / R.
# With no conductance the resistor is left in at 2e-20 S.
OPEN = 1e20

# Q = 5 settles with tau = Q / (pi f0), 1.6 periods: 40 periods leave e^-25.
PERIODS = 48
MEASURED = 8
STEPS = 400


@dataclass(frozen=True)
class Design:
    name: str
    gm_in: float
    gm_q: float
    gm_1: float
    gm_fb: float
    c_a_float: float
    c_a_ground: float
    c_b_float: float
    g_a: float = 0.0
    g_b: float = 0.0

    def biquad(self) -> equations.Biquad:
        c_a = equations.node_capacitance(self.c_a_float, self.c_a_ground)
        return equations.Biquad(self.gm_in, self.gm_q, self.gm_1, self.gm_fb, c_a, self.c_b_float,
                                self.g_a, self.g_b)

    def gm(self, cell: str) -> float:
        return {"in": self.gm_in, "q": self.gm_q, "1": self.gm_1, "fb": self.gm_fb}[cell]

    def values(self) -> dict[str, float]:
        return {
            "gm_in": self.gm_in, "gm_q": self.gm_q, "gm_1": self.gm_1, "gm_fb": self.gm_fb,
            "c_a_float": self.c_a_float, "c_a_ground": self.c_a_ground, "c_b_float": self.c_b_float,
        }


EVEN = Design("even", 144e-6, 48e-6, 240e-6, 240e-6, 1.7e-12, 0.0, 1.7e-12)

# node B scaled by 0.6 in Gm_1 and 1 / 0.6 in Gm_fb, and 0.2 pF per line from A to ground
SCALED = Design("scaled", 90e-6, 40e-6, 0.6 * 210e-6, 210e-6 / 0.6, 1.5e-12, 0.2e-12, 1.9e-12)

LOADED_A = replace(EVEN, name="loaded_a", g_a=0.1 * EVEN.gm_q)
LOADED_B = replace(EVEN, name="loaded_b", g_b=0.1 * EVEN.gm_q)


def deck(name: str, values: dict[str, float], temp_c: float | None = None) -> str:
    lines = (DECKS / name).read_text().splitlines()
    header = [".param " + " ".join(f"{key}={value:.9g}" for key, value in values.items())]
    if temp_c is not None:
        header.append(f".temp {temp_c:g}")
    return "\n".join([lines[0], *header, *lines[1:]]) + "\n"


def run_linear(design: Design, run_name: str, kappas: dict[str, float], temp_c: float) -> ngspice.Result:
    values = design.values()
    values["r_a"] = 2 / design.g_a if design.g_a else OPEN
    values["r_b"] = 2 / design.g_b if design.g_b else OPEN
    values.update({f"kappa_{cell}": kappas[cell] for cell in CELLS})
    values["f_noise"] = equations.biquad_f0(design.biquad())
    return ngspice.run(deck("linear.sp", values, temp_c), run_name)


def peak_and_bandwidth(frequency: np.ndarray, gain: np.ndarray) -> dict[str, float]:
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if peak in (0, len(magnitude) - 1):
        raise AssertionError(f"the peak of |v_A| is at the end of the sweep, {frequency[peak]:.4g} Hz")

    # parabola through the three points about the peak
    offset = frequency[peak - 1:peak + 2] - frequency[peak]
    a, b, c = np.polyfit(offset, magnitude[peak - 1:peak + 2], 2)
    f0 = frequency[peak] - b / (2 * a)
    h0 = c - b * b / (4 * a)

    # -3 dB edges
    level = h0 / math.sqrt(2)
    low = np.flatnonzero(magnitude[:peak] < level)
    high = np.flatnonzero(magnitude[peak:] < level)
    if not len(low) or not len(high):
        raise AssertionError("a -3 dB edge is outside the sweep")
    below, above = low[-1], peak + high[0]
    f_low = np.interp(level, magnitude[below:below + 2], frequency[below:below + 2])
    f_high = np.interp(level, magnitude[above - 1:above + 1][::-1], frequency[above - 1:above + 1][::-1])
    return {"f0": f0, "q": f0 / (f_high - f_low), "h0": h0}


@functools.cache
def simulated_ac(design: Design) -> dict[str, float]:
    result = run_linear(design, f"test_biquad_ac_{design.name}", dict.fromkeys(CELLS, 1.0), 27.0)
    data = np.loadtxt(result.folder / "ac.txt")
    return peak_and_bandwidth(data[:, 0], data[:, 1] + 1j * data[:, 2])


def predicted_ac(design: Design) -> dict[str, float]:
    biquad = design.biquad()
    return {"f0": equations.biquad_f0(biquad), "q": equations.biquad_q(biquad), "h0": equations.biquad_h0(biquad)}


@pytest.mark.parametrize("figure", ["f0", "q", "h0"])
@pytest.mark.parametrize("design", [EVEN, SCALED], ids=lambda design: design.name)
def test_ac_figures(design, figure):
    assert predicted_ac(design)[figure] == pytest.approx(simulated_ac(design)[figure], rel=0.02)


@pytest.mark.parametrize("design", [LOADED_A, LOADED_B], ids=lambda design: design.name)
def test_q_with_a_node_conductance(design):
    assert predicted_ac(design)["q"] == pytest.approx(simulated_ac(design)["q"], rel=0.05)


@pytest.mark.parametrize("design, kappas, temp_c", [
    (EVEN, dict.fromkeys(CELLS, 5.0), 125.0),
    (SCALED, {"in": 4.0, "q": 6.0, "1": 5.0, "fb": 3.0}, -40.0),
], ids=["even", "scaled"])
def test_input_noise_at_f0(design, kappas, temp_c):
    result = run_linear(design, f"test_biquad_noise_{design.name}", kappas, temp_c)
    biquad = design.biquad()
    densities = {cell: equations.output_noise_current(kappas[cell], design.gm(cell), temp_c) for cell in CELLS}
    predicted = equations.biquad_noise(biquad, densities, equations.biquad_f0(biquad))
    assert predicted == pytest.approx(result["noise_in"], rel=0.10)


def third_harmonic_ratio(time: np.ndarray, voltage: np.ndarray, f0: float) -> float:
    """HD3 over the last MEASURED whole periods, resampled on a uniform grid."""
    period = 1 / f0
    count = MEASURED * STEPS
    grid = (PERIODS - MEASURED) * period + np.arange(count) * period / STEPS
    spectrum = np.fft.rfft(np.interp(grid, time, voltage))
    return abs(spectrum[3 * MEASURED] / spectrum[MEASURED])


def simulated_hd3(design: Design, c3: dict[str, float], v_in: float, run_name: str) -> float:
    f0 = equations.biquad_f0(design.biquad())
    values = design.values()
    values.update({f"c3_{cell}": c3.get(cell, 0.0) for cell in CELLS})
    values.update({"v_peak": v_in, "f_drive": f0, "t_step": 1 / (f0 * STEPS), "t_stop": PERIODS / f0})
    result = ngspice.run(deck("cubic.sp", values), run_name)
    data = np.loadtxt(result.folder / "tran.txt")
    return third_harmonic_ratio(data[:, 0], data[:, 1], f0)


def predicted_hd3(design: Design, c3: dict[str, float], v_in: float) -> float:
    biquad = design.biquad()
    thirds = {cell: equations.cubic_third(design.gm(cell), value) for cell, value in c3.items()}
    return equations.biquad_hd3(biquad, thirds, v_in, equations.biquad_f0(biquad))


# At c3 = 3 /V^2 each cell also loses 3/4 c3 v^2, about 5 %, of its Gm at
# node A's 150 mV, which detunes and undamps the Q = 5 loop.  With all four
# cells cubic their harmonics partly cancel, so the terms the first-order sum
# leaves out weigh more than with Gm_fb alone.
@pytest.mark.parametrize("c3, name", [
    pytest.param(dict.fromkeys(CELLS, 3.0), "all", marks=pytest.mark.xfail(strict=True, reason=(
        "all four cells cubic, c3 = 3 /V^2: ngspice HD3 0.319 %, biquad_hd3 0.435 %, 36 % above; "
        "the gap closes to 1.4 % at c3 = 0.25"))),
    ({"fb": 3.0}, "fb"),
    (dict.fromkeys(CELLS, 0.25), "all_small"),
], ids=["all", "fb", "all_small"])
def test_hd3_at_f0(c3, name):
    v_in = 0.05
    simulated = simulated_hd3(EVEN, c3, v_in, f"test_biquad_hd3_{name}")
    assert predicted_hd3(EVEN, c3, v_in) == pytest.approx(simulated, rel=0.15)


def test_unknown_noise_source_fails():
    with pytest.raises(ValueError, match="gm_q"):
        equations.biquad_noise(EVEN.biquad(), {"in": 1e-24, "gm_q": 1e-24}, 10e6)


def test_unknown_node_fails():
    with pytest.raises(ValueError, match="'c'"):
        equations.transimpedance(EVEN.biquad(), "c", 10e6)


def test_unknown_distorting_cell_fails():
    with pytest.raises(ValueError, match="out"):
        equations.biquad_hd3(EVEN.biquad(), {"out": equations.cubic_third(1e-4, 1.0)}, 0.05, 10e6)


def test_deck_missing_a_value_fails():
    values = EVEN.values()
    del values["c_b_float"]
    values.update({"r_a": OPEN, "r_b": OPEN, "f_noise": 10e6})
    values.update({f"kappa_{cell}": 1.0 for cell in CELLS})
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck("linear.sp", values), "test_biquad_missing_value")
