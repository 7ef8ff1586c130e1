"""The rebuilt gm_ota against its equations at the first cut's bias, and the readers of its bench inputs and logs."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from cual import cell, equations, gm_ota, gmid, ngspice

from comparison import TOLERANCE, relative_error

CORNERS = ("tt", "ss")
RUNS = cell.BUILD / "test_rebuilt_cell"
CASES = Path(__file__).parent / "cases" / "rebuilt_gm_ota"
PREDICTED = {figure.name: figure.predicted for figure in cell.FIGURES}
COMPARED = ("gm_us", "leverage", "leverage_low", "leverage_high", "gm_swing_p", "gm_swing_m", "kappa")
# Misses of the equations against the simulation, as (corner, figure): reason
# comparisons that miss the tolerance, with their figures: none at the committed design point
MISSES: dict[tuple[str, str], str] = {}


class BenchError(ValueError):
    """A bench parameter that is missing, set twice or unreadable."""


def significant(value: float) -> float:
    return float(f"{value:.4g}")


# bench parameters

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text: str, where: str) -> float:
    match = SPICE_NUMBER.match(text)
    if not match:
        raise BenchError(f"{where}: cannot read the number '{text}'")
    number, scale = match.groups()
    return float(number) * (SCALES[scale.lower()] if scale else 1.0)


def statements(text: str) -> list[str]:
    """The deck's lines with every continuation joined to the line it continues."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def parameter(paths: list[Path], name: str) -> float:
    """One .param of the decks read together, as ngspice sees them in one run."""
    values = []
    for path in paths:
        for statement in statements(Path(path).read_text()):
            if statement.lower().startswith(".param"):
                values += [(path, value) for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", statement[6:])
                           if key.lower() == name]
    if not values:
        raise BenchError(f"no .param {name} in {', '.join(map(str, paths))}")
    if len(values) > 1:
        raise BenchError(f".param {name} is set {len(values)} times, in {', '.join(str(path) for path, _ in values)}")
    path, value = values[0]
    return spice_number(value, f"{path} .param {name}")


@pytest.mark.parametrize("bench", cell.BENCH_NAMES)
def test_every_bench_runs_at_the_tt_tuned_bias(bench):
    paths = [gm_ota.BLOCK / "bias.spice", cell.BENCHES / f"{bench}.sp"]
    assert significant(parameter(paths, "ibias")) == significant(cell.read_bias().nominal)


@pytest.mark.parametrize("name, field", [("ibias_low", "lowest"), ("ibias_high", "highest"),
                                         ("ibias_ff", "ff_tuned"), ("swing", "swing")])
def test_gm_bench_runs_at_the_trims_ends_and_the_first_cuts_swing(name, field):
    paths = [gm_ota.BLOCK / "bias.spice", cell.BENCHES / "gm.sp"]
    assert significant(parameter(paths, name)) == significant(getattr(cell.read_bias(), field))


@pytest.mark.parametrize("name, value", [("ibias", 1.226e-6), ("ibias_low", 0.7334e-6), ("ibias_high", 2.375e-6),
                                         ("swing", 0.09035), ("vcm", 0.95)])
def test_parameters_read_across_a_continuation(name, value):
    assert parameter([CASES / "params_good.sp"], name) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("deck, message", [
    ("params_no_ibias.sp", "no .param ibias"),
    ("params_garbled.sp", "cannot read the number '1.2x6u'"),
    ("params_expression.sp", r"cannot read the number '\{2\*iref\}'"),
    ("params_twice.sp", "set 2 times"),
])
def test_an_unreadable_bias_parameter_fails(deck, message):
    with pytest.raises(BenchError, match=message):
        parameter([CASES / deck], "ibias")


def test_a_bias_parameter_in_both_files_fails():
    with pytest.raises(BenchError, match="set 2 times"):
        parameter([gm_ota.BLOCK / "bias.spice", CASES / "params_good.sp"], "ibias")


@pytest.mark.parametrize("value, other, same", [(1.2264e-6, 1.226e-6, True), (1.2266e-6, 1.226e-6, False),
                                               (1.226e-6, 1.2266e-6, False)])
def test_four_figures_just_either_side_of_a_rounding(value, other, same):
    assert (significant(value) == significant(other)) is same


# bench logs

def bench_figures(result: ngspice.Result, bench: str) -> dict[str, float]:
    """Every figure of one bench, reduced as the cell's characterisation reduces it."""
    return {figure.name: cell.reduce(result.all(figure.name), figure.worst, figure.name)
            for figure in cell.FIGURES if figure.bench == bench}


def logged(name: str) -> ngspice.Result:
    path = CASES / name
    return ngspice.Result(path.parent, ngspice.parse_figures(path.read_text(), str(path)))


def test_gm_log_gives_every_figure():
    figures = bench_figures(logged("gm_tt.out"), "gm")
    assert set(figures) == {figure.name for figure in cell.FIGURES if figure.bench == "gm"}
    assert figures["leverage_low"] == 0.6248104
    assert figures["leverage_high"] == 0.3672305
    assert figures["gm_swing_p"] == figures["gm_swing_m"] == 0.9672588


@pytest.mark.parametrize("log, message", [
    ("gm_no_leverage_low.out", "printed no figure 'leverage_low'"),
    ("gm_empty_leverage_low.out", "printed no figure 'leverage_low'"),
    ("gm_garbled_leverage_low.out", "cannot read the value of 'leverage_low'"),
    ("gm_nan_leverage_low.out", "cannot read the value of 'leverage_low'"),
    ("gm_twice_leverage_low.out", "leverage_low was printed 2 times"),
])
def test_gm_log_without_one_readable_leverage_low_fails(log, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        bench_figures(logged(log), "gm")


# mirror lengths

def test_mirror_of_an_untabled_length_names_the_tabled_ones():
    tabled = ", ".join(f"{length:g}" for length in gmid.MIRRORS)
    with pytest.raises(gmid.TableError, match=f"l = 2 um have no curves; tabled lengths are {tabled}$"):
        gmid.mirror(2.0)


@pytest.mark.parametrize("length, curves", [(1.0, (gmid.TAIL, gmid.DIODE)), (4.0, (gmid.TAIL_LONG, gmid.DIODE_LONG)),
                                            (4.0 + 1e-10, (gmid.TAIL_LONG, gmid.DIODE_LONG))])
def test_mirror_picks_the_curves_of_its_length(length, curves):
    assert gmid.mirror(length) == curves


@pytest.mark.parametrize("length", [4.0 + 1e-8, 4.0 - 1e-8])
def test_mirror_just_off_a_tabled_length_fails(length):
    with pytest.raises(gmid.TableError, match="tabled lengths are"):
        gmid.mirror(length)


@pytest.mark.parametrize("length", [1.0, 4.0])
def test_lengths_pass_a_tail_of_a_tabled_length(length):
    design = gm_ota.load()
    equations.check_lengths(replace(design, tail=replace(design.tail, l=length)))


def test_lengths_refuse_a_tail_of_two():
    design = gm_ota.load()
    with pytest.raises(gmid.TableError, match="mirror units of l = 2 um have no curves"):
        equations.check_lengths(replace(design, tail=replace(design.tail, l=2.0)))


# equations against the simulation

@pytest.fixture(scope="module")
def simulated() -> dict[str, dict[str, float]]:
    """The committed cell on the project's gm and integrator benches at its own bias, at tt and ss."""
    RUNS.mkdir(parents=True, exist_ok=True)
    netlist = RUNS / "gm_ota.spice"
    netlist.write_text(gm_ota.schematic(gm_ota.load()))
    parameters = RUNS / "bias.spice"
    parameters.write_text(cell.bias_text(cell.read_bias()))
    jobs = [(corner, bench) for corner in CORNERS for bench in ("gm", "integrator")]

    def one(job):
        corner, bench = job
        result = ngspice.run(cell.BENCHES / f"{bench}.sp", f"test_rebuilt_cell_{bench}_{corner}",
                             ngspice.CORNERS[corner], [parameters, netlist])
        return job, bench_figures(result, bench)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(pool.map(one, jobs))
    figures = {}
    for corner in CORNERS:
        gm, integrator = results[(corner, "gm")], results[(corner, "integrator")]
        kappa = equations.kappa(integrator["noise_nv"] * 1e-9, gm["gm_us"] * 1e-6, ngspice.CORNERS[corner].temp)
        figures[corner] = {**gm, "kappa": kappa}
    return figures


@pytest.fixture(scope="module")
def predicted() -> dict[str, dict[str, float]]:
    figures = {}
    for corner, prediction in cell.predictions(gm_ota.load(), list(CORNERS), cell.read_bias()).items():
        kappa = equations.kappa(prediction.noise_nv * 1e-9, prediction.gm_us * 1e-6, ngspice.CORNERS[corner].temp)
        figures[corner] = {name: kappa if name == "kappa" else getattr(prediction, PREDICTED[name])
                           for name in COMPARED}
    return figures


def comparisons() -> list:
    cases = []
    for corner in CORNERS:
        for name in COMPARED:
            reason = MISSES.get((corner, name))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            cases.append(pytest.param(corner, name, marks=marks, id=f"{corner}-{name}"))
    return cases


@pytest.mark.parametrize("corner, name", comparisons())
def test_equations_against_the_rebuilt_cell(simulated, predicted, corner, name):
    expected, measured = predicted[corner][name], simulated[corner][name]
    assert relative_error(expected, measured) <= TOLERANCE, (
        f"{corner} {name}: equations {expected:.4g}, simulation {measured:.4g}")

