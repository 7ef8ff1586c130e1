"""The biquad's schematic from its first cut, and its benches against second simulations."""

import re
from pathlib import Path

import pytest

from cual import biquad, ngspice
from cual.gmid import capacitance

from comparison import relative_error

PROJECT = Path(__file__).resolve().parents[1]
SCHEMATIC = biquad.BLOCK / "biquad.spice"
BIAS = PROJECT / "blocks" / "bias_trim" / "bias_trim.spice"
TRIM = PROJECT / "benches" / "biquad" / "trim.sp"


# schematic

def subcircuits(text: str) -> dict[str, list[str]]:
    found, name = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = []
        elif fields[0].lower() == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def test_no_ideal_element_inside_the_block():
    cells = subcircuits(SCHEMATIC.read_text() + BIAS.read_text())
    kit = re.compile(r"^sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po_0p35|res_xhigh_po_0p35|cap_mim_m3_1)$")
    for cell, lines in cells.items():
        for line in lines:
            fields = [field for field in line.split() if "=" not in field]
            assert fields[0][0] in "Xx", f"{cell}: {fields[0]} is not a subcircuit instance"
            model = fields[-1]
            assert kit.match(model) or model in cells, f"{cell}: {fields[0]} is a {model}"


def test_ports_are_the_plans():
    cells = subcircuits(SCHEMATIC.read_text())
    header = next(line for line in SCHEMATIC.read_text().splitlines() if line.startswith(".subckt biquad "))
    assert header.split()[2:] == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
    assert "biquad" in cells


def test_units_follow_the_first_cut():
    units, _, _ = biquad.read_first_cut()
    lines = subcircuits(SCHEMATIC.read_text())["biquad"]
    cores = [line.split()[0] for line in lines if line.split()[-1] == "gm_core"]
    for prefix, count in (("XIN", units.gm_in), ("XQ", units.gm_q), ("XG1_", units.gm_1), ("XFB", units.gm_fb)):
        assert len([name for name in cores if re.fullmatch(rf"{prefix}\d+", name)]) == count


def test_each_capacitor_is_its_first_cut_value_from_the_capacitor_table():
    # a second reading: the two tabled plates give C = a s^2 + b s, solved by hand for a 3.06 pF node
    _, c_a, c_b = biquad.read_first_cut()
    small, large = capacitance("tt", 10.0), capacitance("tt", 24.5)
    b = (large / 24.5 ** 2 - small / 10.0 ** 2) / (1 / 24.5 - 1 / 10.0)
    a = (small - b * 10.0) / 10.0 ** 2
    for total in (c_a, c_b):
        side = biquad.plate_side(total)
        assert biquad.CAPACITOR_UNITS * (a * side ** 2 + b * side) == pytest.approx(total, rel=0.002)


def test_capacitor_units_sit_both_ways_round():
    lines = [line.split() for line in subcircuits(SCHEMATIC.read_text())["mim_array"] if "cap_mim_m3_1" in line]
    for node, (plus, minus) in (("A", ("OUTP", "OUTN")), ("B", ("BP", "BN"))):
        plates = [tuple(fields[1:3]) for fields in lines if fields[0].startswith(f"XC{node}")]
        assert plates.count((plus, minus)) == plates.count((minus, plus)) == biquad.CAPACITOR_UNITS // 2


@pytest.mark.parametrize("old, new, message", [
    ("gm_q = 1", "gm_q = 0", "gm_q"),
    ("gm_q = 1", "gm_q = 1.5", "gm_q"),
    ("c_float_a = 3.06e-12", "c_float_a = 3.06", "c_float_a"),
    ("[capacitors]", "[plates]", "capacitors"),
])
def test_first_cut_refuses_bad_fields(tmp_path, old, new, message):
    text = biquad.FIRST_CUT.read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(biquad.DesignError, match=message):
        biquad.read_first_cut(path)


def test_first_cut_must_exist(tmp_path):
    with pytest.raises(biquad.DesignError, match="missing"):
        biquad.read_first_cut(tmp_path / "none.toml")


def test_bias_outputs_must_match_the_units(tmp_path):
    text = biquad.FIRST_CUT.read_text()
    path = tmp_path / "design.toml"
    path.write_text(text.replace("gm_in = 2", "gm_in = 3", 1))
    with pytest.raises(biquad.DesignError, match="IBIN"):
        biquad.schematic(path)


# benches against second simulations

def run(deck: str, name: str) -> ngspice.Result:
    return ngspice.run(deck, name, ngspice.CORNERS["tt"], includes=[BIAS, SCHEMATIC])


def fine_sweep(code: int) -> str:
    """The trim bench's circuit at one code, swept finely, with f0 at the peak of |H|."""
    text = TRIM.read_text()
    circuit = text[:text.index(".control")]
    bits = "\n".join(f"alter vc{bit} dc = {code >> bit & 1}" for bit in range(4))
    return circuit + "\n".join([
        ".control", bits,
        "ac lin 4001 5e6 15e6",
        "let hmag = abs(v(outp) - v(outn))",
        "meas ac peak max hmag",
        "let edge = peak/sqrt(2)",
        "meas ac flow when hmag=edge rise=1",
        "meas ac fhigh when hmag=edge fall=1",
        "let q_fine = sqrt(flow*fhigh)/(fhigh - flow)",
        "print q_fine",
        ".endc", ".end"])


def test_trim_bench_f0_and_q_against_a_fine_sweep(schematic_runs):
    trim, figures = schematic_runs["trim", "tt"]
    code = figures["code"]
    fine = run(fine_sweep(code), "test_biquad_fine")
    # the fine sweep's f0 is the peak of |H|, read from its meas line
    match = re.search(r"^peak\s*=\s*\S+\s+at=\s*(\S+)", fine.log, re.M)
    assert match, "the fine sweep printed no peak frequency"
    assert relative_error(trim[f"f0_{code:02d}"], float(match.group(1))) < 0.01
    assert relative_error(trim[f"q_{code:02d}"], fine["q_fine"]) < 0.05


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("bench", ["noise", "thd"])
def test_bisection_finds_the_trim_benchs_code(schematic_runs, bench, corner):
    # the bisection assumes f0 rises with the code, which the trim's post step holds it to
    result, _ = schematic_runs[bench, corner]
    assert result["code"] == schematic_runs["trim", corner][1]["code"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_noise_bench_prints_a_density(schematic_runs, corner):
    assert schematic_runs["noise", corner][0]["vin_nv"] > 0
