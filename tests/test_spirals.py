import math
import re
import shutil
from pathlib import Path

import numpy
import pytest

from cual import kit, ngspice, spirals

PUBLISHED = Path(__file__).resolve().parent / "fixtures" / "spirals_published.toml"
IND_05_220 = "sky130_fd_pr__ind_05_220"

# Published figures that the benches do not reproduce.  The bench and a second
# solver (nodal analysis below) agree with each other on every one of them.
MISSES = {
    (IND_05_220, "srf"): "published 3.52777e9 Hz, the model's zero crossing is 3.52894e9 Hz",
    ("sky130_fd_pr__ind_05_125", "srf"): "published 6.49382e9 Hz, the model's zero crossing is 6.51444e9 Hz",
    (IND_05_220, "f_peak"): "published 1.38835e9 Hz, the refined peak is 1.38595e9 Hz (0.17 %)",
}


@pytest.fixture(scope="module")
def figures():
    return spirals.characterise_all(prefix="test_spiral")


@pytest.fixture(scope="module")
def published():
    return spirals.read_published(PUBLISHED)


def published_cases():
    cases = []
    for model, values in spirals.read_published(PUBLISHED).items():
        for name in values:
            marks = []
            if (model, name) in MISSES:
                marks = [pytest.mark.xfail(strict=True, reason=MISSES[(model, name)])]
            cases.append(pytest.param(model, name, marks=marks, id=f"{spirals.short(model)}-{name}"))
    return cases


@pytest.mark.parametrize("model,name", published_cases())
def test_published_figure_reproduced(figures, published, model, name):
    comparison = spirals.compare({model: figures[model]}, {model: {name: published[model][name]}})[0]
    assert comparison.met, spirals.comparison_table([comparison])


# hand values of ind_05_220: 2.059 + 2.059 + 0.01 + 0.01 ohm, 4.96 + 4.96 nH

def test_series_resistance_by_hand_and_by_bench(figures):
    elements = spirals.read_subcircuit(kit.spiral_model(IND_05_220), IND_05_220)
    names = sorted(element.name for element in spirals.series_path(elements))
    assert names == ["L1", "L3", "R26", "R31", "R4", "R9"]
    assert spirals.series_resistance(elements) == pytest.approx(4.138, rel=1e-3)
    assert figures[IND_05_220].value("r_1khz") == pytest.approx(4.138, rel=1e-3)


def test_inductance_and_q_by_hand(figures):
    elements = spirals.read_subcircuit(kit.spiral_model(IND_05_220), IND_05_220)
    inductance = spirals.series_inductance(elements)
    assert inductance == pytest.approx(9.92e-9, rel=1e-9)
    assert figures[IND_05_220].value("l_1khz") == pytest.approx(9.92e-9, rel=0.01)
    assert figures[IND_05_220].value("q_1mhz") == pytest.approx(2 * math.pi * 1e6 * 9.92e-9 / 4.138, rel=0.01)


def test_low_frequency_inductance_with_the_shunt_capacitors(figures):
    # Each capacitor that shunts the winding takes C R^2 off L at low frequency:
    # C24 across R9 L1 L3 R4 (4.118 ohm), C25 from net23 to ground past 4.128 ohm.
    inductance = 9.92e-9 - 205e-15 * 4.118 ** 2 - 223.7e-15 * 4.128 ** 2
    assert figures[IND_05_220].value("l_1khz") == pytest.approx(inductance, rel=1e-5)


# second solver: nodal analysis of the parsed subcircuit, a driven, b and sub at ground

def nodal_impedance(elements, frequency):
    nodes = sorted({node for element in elements for node in (element.node_a, element.node_b)} - {"b", "sub"})
    index = {node: number for number, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)), complex)
    omega = 2 * math.pi * frequency
    for element in elements:
        admittance = {"R": 1 / element.value, "C": 1j * omega * element.value, "L": 1 / (1j * omega * element.value)}[element.kind]
        ends = [index.get(element.node_a), index.get(element.node_b)]
        for row in ends:
            if row is not None:
                matrix[row, row] += admittance
        if None not in ends:
            matrix[ends[0], ends[1]] -= admittance
            matrix[ends[1], ends[0]] -= admittance
    current = numpy.zeros(len(nodes), complex)
    current[index["a"]] = 1
    return numpy.linalg.solve(matrix, current)[index["a"]]


@pytest.mark.parametrize("model", kit.SPIRALS)
def test_resonance_and_peak_against_nodal_solver(figures, model):
    from scipy.optimize import brentq, minimize_scalar

    elements = spirals.read_subcircuit(kit.spiral_model(model), model)
    figure = figures[model]
    srf = brentq(lambda f: nodal_impedance(elements, f).imag, figure.srf * 0.9, figure.srf * 1.1, xtol=1.0)
    assert figure.srf == pytest.approx(srf, rel=1e-5)

    def minus_q(exponent):
        impedance = nodal_impedance(elements, 10 ** exponent)
        return -impedance.imag / impedance.real

    found = minimize_scalar(minus_q, bounds=(8, math.log10(srf)), method="bounded", options={"xatol": 1e-8})
    assert figure.f_peak == pytest.approx(10 ** found.x, rel=1e-4)
    assert figure.q_peak == pytest.approx(-found.fun, rel=1e-5)
    impedance = nodal_impedance(elements, 1e9)
    assert figure.value("q_1ghz") == pytest.approx(impedance.imag / impedance.real, rel=1e-5)


# the reproduction check

def test_reproduction_check_fails_on_a_changed_model(figures, published, tmp_path):
    for model in kit.SPIRALS:
        shutil.copy(kit.spiral_model(model), tmp_path)
    path = tmp_path / f"{IND_05_220}.model.spice"
    text = path.read_text()
    changed = re.sub(r"^R4 net41 net27 r='2.059'$", "R4 net41 net27 r='2.159'", text, flags=re.M)
    assert changed != text
    path.write_text(changed)

    kit_misses = {(item.model, item.name) for item in spirals.compare(figures, published) if not item.met}
    copy = spirals.characterise_all(tmp_path, prefix="test_spiral_changed")
    copy_misses = {(item.model, item.name) for item in spirals.compare(copy, published) if not item.met}
    assert kit_misses < copy_misses
    assert (IND_05_220, "r_1khz") in copy_misses


def test_tolerance_is_half_a_unit_in_the_fourth_figure():
    assert spirals.tolerance("q_1ghz", 11.6534) == pytest.approx(0.005)
    assert spirals.tolerance("l_1khz", 9.91271e-9) == pytest.approx(5e-13)
    assert spirals.tolerance("f_peak", 6.38263e9) == pytest.approx(6.38263e6)
    inside = spirals.Comparison("m", "q_1ghz", 11.6583, 11.6534, spirals.tolerance("q_1ghz", 11.6534))
    past = spirals.Comparison("m", "q_1ghz", 11.6585, 11.6534, spirals.tolerance("q_1ghz", 11.6534))
    below = spirals.Comparison("m", "q_1ghz", 11.6483, 11.6534, spirals.tolerance("q_1ghz", 11.6534))
    assert inside.met and not past.met and not below.met


def test_published_file_garbled_or_missing(tmp_path):
    with pytest.raises(spirals.SpiralError, match="missing"):
        spirals.read_published(tmp_path / "absent.toml")
    path = tmp_path / "bad.toml"
    path.write_text(f'[{IND_05_220}]\nq_1ghz = "eleven"\n')
    with pytest.raises(spirals.SpiralError, match="q_1ghz"):
        spirals.read_published(path)
    path.write_text("[sky130_fd_pr__ind_nokit]\nq_1ghz = 1.0\n")
    with pytest.raises(spirals.SpiralError, match="ind_nokit"):
        spirals.read_published(path)
    path.write_text(f"[{IND_05_220}\n")
    with pytest.raises(spirals.SpiralError, match="bad.toml"):
        spirals.read_published(path)


def test_compare_names_an_unknown_figure(figures):
    with pytest.raises(spirals.SpiralError, match="q_2ghz"):
        spirals.compare(figures, {IND_05_220: {"q_2ghz": 1.0}})


# loud failures

def test_deck_without_include_names_the_model_file():
    text = spirals.deck(IND_05_220, None)
    with pytest.raises(spirals.SpiralError, match=rf"{IND_05_220}\.model\.spice"):
        spirals.simulate(text, "test_spiral_no_include")


def test_unknown_spiral_name_fails():
    with pytest.raises(ngspice.SimulationError, match=r"sky130_fd_pr__ind_nokit\.model\.spice is missing"):
        spirals.characterise("sky130_fd_pr__ind_nokit")
    text = spirals.deck("sky130_fd_pr__ind_nokit", kit.spiral_model(IND_05_220))
    with pytest.raises(ngspice.SimulationError, match=r"unknown subckt.*ind_nokit"):
        spirals.simulate(text, "test_spiral_unknown_subckt")


def test_garbled_subcircuit_fails(tmp_path):
    path = tmp_path / "bad.model.spice"
    path.write_text(f".subckt {IND_05_220} a b ct sub\nR4 net41 net27 r='two'\n.ends\n")
    with pytest.raises(spirals.SpiralError, match="bad.model.spice:2"):
        spirals.read_subcircuit(path, IND_05_220)
    with pytest.raises(spirals.SpiralError, match="no subcircuit 'sky130_fd_pr__ind_nokit'"):
        spirals.read_subcircuit(kit.spiral_model(IND_05_220), "sky130_fd_pr__ind_nokit")
    path.write_text(f".subckt {IND_05_220} a b ct sub\nR1 a x 1\nR2 a x 1\nL1 x b 1e-9\n.ends\n")
    with pytest.raises(spirals.SpiralError, match="2 resistor and inductor paths"):
        spirals.series_path(spirals.read_subcircuit(path, IND_05_220))


def test_garbled_or_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    with pytest.raises(spirals.SpiralError, match="missing"):
        spirals.read_sweep(path)
    path.write_text(" 1e8 4.1 1e8 6.2\n 1.1e8 4.1 1.1e8 x\n 1.2e8 4.1 1.2e8 7.0\n")
    with pytest.raises(spirals.SpiralError, match="sweep.txt:2"):
        spirals.read_sweep(path)
    path.write_text(" 1e8 4.1 1e8 6.2\n")
    with pytest.raises(spirals.SpiralError, match="too few"):
        spirals.read_sweep(path)


def test_peak_at_the_edge_fails():
    rising = [(1e8 * (1 + index), 1.0, float(index + 1)) for index in range(5)]
    with pytest.raises(spirals.SpiralError, match="edge"):
        spirals.peak(rising)


def test_peak_refined_between_points():
    # Q = 10 - (x - 8.3)^2 in x = log10 f, sampled at 8.0, 8.25, 8.5
    sweep = [(10 ** x, 1.0, 10 - (x - 8.3) ** 2) for x in (8.0, 8.25, 8.5)]
    frequency, quality = spirals.peak(sweep)
    assert frequency == pytest.approx(10 ** 8.3, rel=1e-9)
    assert quality == pytest.approx(10.0, rel=1e-9)


# the best spiral at a target

def choice(model, quality, area):
    return spirals.Choice(model, 1e-9, quality, 1e-9, area, "coil", 0.0, None)


def test_best_takes_the_highest_q_in_either_order():
    low, high = choice("low", 0.1, 1.0), choice("high", 0.2, 5.0)
    assert spirals.best([low, high]) is high
    assert spirals.best([high, low]) is high
    small, large = choice("small", 0.2, 1.0), choice("large", 0.2, 5.0)
    assert spirals.best([large, small]) is small
    assert spirals.best([small, large]) is small


def test_capacitor_at_10_mhz_by_hand():
    # 1/((2 pi 10 MHz)^2 * 9.9128 nH) = 25.553 nF, and at 2 fF/um2 that is 12.777 mm2
    figure = spirals.Figures(IND_05_220, spots={"f0": (9.9128e-9, 0.15, 4.138)})
    row = spirals.choices({IND_05_220: figure}, 10e6, 5.0, {spirals.COIL_OF[IND_05_220]: 1.0}, 2e-15)[0]
    assert row.capacitance == pytest.approx(25.553e-9, rel=1e-3)
    assert row.mim_area == pytest.approx(12.777e6, rel=1e-3)


def test_above_self_resonance_has_no_capacitor():
    figure = spirals.Figures(IND_05_220, spots={"f0": (-1e-9, -3.0, 100.0)})
    with pytest.raises(spirals.SpiralError, match="above its self-resonance"):
        spirals.choices({IND_05_220: figure}, 5e9, 5.0, {spirals.COIL_OF[IND_05_220]: 1.0}, 2e-15)


def test_q_reached_by_bench(figures):
    # ngspice's own meas of Q = 5 on the same sweep gives 341.918 MHz
    assert figures[IND_05_220].q_reached(5.0) == pytest.approx(341.918e6, rel=1e-4)
    assert figures[IND_05_220].q_reached(50.0) is None


def test_mim_density_against_the_capacitor_table():
    from cual.gmid import capacitance

    # the kit's plate grows by 0.15 um each way: C = ca (w + 0.15)(l + 0.15)
    assert kit.mim_density() * (10.15 ** 2) == pytest.approx(capacitance("tt", 10.0), rel=1e-3)


def test_doc_figures_are_the_benches_figures():
    from cual import cell

    doc = Path(__file__).resolve().parents[1] / "doc" / "spirals_figures.rst"
    target = Path(__file__).resolve().parents[1] / "targets" / "bpf_10mhz.toml"
    f0, q = cell.target_number(target, "f0_hz"), cell.target_number(target, "q")
    figures, rows, boxes = spirals.study(f0, q)
    fresh = spirals.rst_text(figures, rows, boxes, f0, q, "this run").splitlines()[1:]
    assert doc.read_text().splitlines()[1:] == fresh
