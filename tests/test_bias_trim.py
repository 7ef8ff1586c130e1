"""The bias cell: its sizing and design point, its decoder, its layout rows and its equations against the schematic."""

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from cual import bias_trim, gm_ota, gmid, ngspice

from comparison import TOLERANCE, relative_error

PROJECT = Path(__file__).resolve().parents[1]
BENCHES = PROJECT / "benches" / "bias_trim"
SCHEMATIC = bias_trim.BLOCK / "bias_trim.spice"
TRIM_TOLERANCE = 0.02


@pytest.fixture(scope="module")
def design() -> bias_trim.Design:
    return bias_trim.load()


# design point

def test_design_point_round_trip(design, tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(bias_trim.design_text(design))
    assert bias_trim.load(path) == design


def test_sizing_reproduces_the_committed_design_point(design):
    assert bias_trim.size() == design


@pytest.mark.parametrize("old, new, message", [
    ("resistors = 12", "resistors = 0", "resistors"),
    ("resistors = 12", "resistors = true", "resistors"),
    ("ratio = 4", "ratio = 3", "even"),
    ("tuned_code = 7", "tuned_code = 16", "tuned_code"),
    ("diode_fingers = 4", "diode_fingers = 2.5", "whole number"),
    ("[outputs]", "[outputs_gone]", "[outputs]"),
    ("fingers = [76,", "fingers = [81,", "rise"),
])
def test_design_point_refuses_bad_fields(tmp_path, old, new, message):
    text = (bias_trim.BLOCK / "design.toml").read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(bias_trim.DesignError, match=message.replace("[", r"\[").replace("]", r"\]")):
        bias_trim.load(path)


def test_design_point_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(bias_trim.DesignError, match="missing"):
        bias_trim.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[core\nw = 2.35\n")
    with pytest.raises(bias_trim.DesignError):
        bias_trim.load(garbled)


def test_levels_of_fifteen_codes_are_refused(tmp_path):
    text = (bias_trim.BLOCK / "design.toml").read_text()
    path = tmp_path / "design.toml"
    path.write_text(text.replace("levels = [0.65563, ", "levels = [", 1))
    with pytest.raises(bias_trim.DesignError, match="16"):
        bias_trim.load(path)


def test_sizing_refuses_a_cascade_trim(tmp_path):
    text = bias_trim.FIRST_CUT.read_text()
    path = tmp_path / "first_cut.toml"
    path.write_text(text.replace('kind = "thermometer"', 'kind = "cascade"', 1))
    with pytest.raises(bias_trim.DesignError, match="thermometer"):
        bias_trim.size(path)


# trim quantisation

def steps(fingers, levels):
    return [math.log(fingers[code + 1] / fingers[code]) / math.log(levels[code + 1] / levels[code])
            for code in range(bias_trim.CODES - 1)]


def test_quantised_trim_keeps_every_step_near_its_design(design):
    found = steps(design.fingers, design.levels)
    assert max(found) <= bias_trim.STEP_GROWTH
    assert min(found) >= bias_trim.STEP_SHRINK
    assert bias_trim.quantise(list(design.levels)) == list(design.fingers)


def test_quantised_trim_is_the_fewest_fingers(design):
    total = design.fingers[design.tuned_code]
    for fewer in range(bias_trim.DAC_FINGERS[0], total):
        rounded = [round(level * fewer) for level in design.levels]
        found = steps(rounded, design.levels)
        assert max(found) > bias_trim.STEP_GROWTH or min(found) < bias_trim.STEP_SHRINK


def test_quantisation_refuses_steps_too_fine_for_its_fingers():
    levels = [1 + 0.0005 * code for code in range(bias_trim.CODES)]
    with pytest.raises(bias_trim.DesignError, match="finger count"):
        bias_trim.quantise(levels)


# decoder

def evaluate(schematic: str, inputs: dict[str, bool]) -> dict[str, bool]:
    """Settle the static CMOS gates by repeated passes: a net is driven to 1 through conducting
    pfets from VDD, or to 0 through conducting nfets from VSS."""
    _, devices = gm_ota.netlist_devices(schematic)
    logic = [(model, nodes) for name, model, nodes, _ in devices
             if name.startswith(("XP", "XN")) and not name.startswith(("XMP", "XMN"))]
    values = {"VDD": True, "VSS": False, **inputs}
    nets = {node for _, nodes in logic for node in (nodes[0], nodes[2])} - {"VDD", "VSS"}
    for _ in range(20):
        changed = False
        for net in nets:
            up = reaches(net, "VDD", logic, values, gm_ota.PFET, set())
            down = reaches(net, "VSS", logic, values, gm_ota.NFET, set())
            if up and down:
                raise AssertionError(f"net {net} is driven both ways")
            if (up or down) and values.get(net) != up:
                values[net] = up
                changed = True
        if not changed:
            # a stack's middle node floats while the device nearer the output is off
            undriven = sorted(net for net in nets if net not in values and not net.endswith("_S"))
            if undriven:
                raise AssertionError(f"nets {undriven} are driven by neither rail")
            return values
    raise AssertionError("the decoder did not settle")


def reaches(net, rail, logic, values, model, seen) -> bool:
    if net == rail:
        return True
    seen = seen | {net}
    for kind, (drain, gate, source, _) in logic:
        if kind != model or gate not in values:
            continue
        on = values[gate] if model == gm_ota.NFET else not values[gate]
        if not on:
            continue
        for here, there in ((drain, source), (source, drain)):
            if here == net and there not in seen and reaches(there, rail, logic, values, model, seen):
                return True
    return False


@pytest.mark.parametrize("code", range(16))
def test_decoder_gives_the_thermometer_code(design, code):
    inputs = {f"TRIM{bit}": bool(code >> bit & 1) for bit in range(bias_trim.BITS)}
    values = evaluate(bias_trim.schematic(design), inputs)
    for net, expected in bias_trim.thermometer_nets(code).items():
        assert values[net] is expected, f"code {code}: {net}"
        assert values[f"{net}_N"] is (not expected), f"code {code}: {net}_N"


def test_each_segment_switch_passes_the_bias_line_only_when_on(design):
    _, devices = gm_ota.netlist_devices(bias_trim.schematic(design))
    switches = {name: nodes for name, _, nodes, _ in devices if name.startswith(("XSN", "XSP", "XSU"))}
    for k in range(1, bias_trim.CODES):
        on = "B3" if k == 8 else f"T{k}"
        assert switches[f"XSN{k}"][:3] == [f"G{k}", on, "VBP"]
        assert switches[f"XSP{k}"][:3] == [f"G{k}", f"{on}_N", "VBP"]
        assert switches[f"XSU{k}"][:3] == [f"G{k}", on, "VDD"]


# layout rows

def test_layout_rows_keep_their_track_and_width_limits(design):
    for row in bias_trim.layout_rows(design)["rows"]:
        entries = [device.strip("{}").split() for device in row["devices"]]
        below, above = set(), set()
        for entry in entries:
            if entry[1] == "resistor":
                below |= {entry[3], entry[4]}
            else:
                below |= {entry[5], entry[6]}
                above.add(entry[7])
        assert len(below) <= bias_trim.MAX_TRACKS and len(above) <= bias_trim.MAX_TRACKS, row["name"]


def test_packing_starts_a_row_just_past_the_track_limit():
    def gate(index):
        return (f"X{index}", "nfet", "0.5", "0.15", 1, "VSS", "OUT", f"IN{index}")

    at_limit = [gate(index) for index in range(bias_trim.MAX_TRACKS)]
    assert len(bias_trim._pack("logic", "psub", at_limit)) == 1
    assert len(bias_trim._pack("logic", "psub", at_limit + [gate(bias_trim.MAX_TRACKS)])) == 2


def test_packing_starts_a_row_just_past_the_width():
    device = ("X", "pfet", "0.5", "1", 10, "VDD", "SUM", "VBP")
    width = bias_trim._width(device)
    fits = int(bias_trim.ROW_WIDTH // width)
    assert len(bias_trim._pack("analog", "nwell", [device] * fits)) == 1
    assert len(bias_trim._pack("analog", "nwell", [device] * (fits + 1))) == 2


# equations against the schematic

def core_deck(code: int) -> str:
    sources = "\n".join(f"Vt{bit} t{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(bias_trim.BITS))
    codes = BENCHES.joinpath("codes.sp").read_text()
    loads = codes[codes.index("Vsin ibin lin 0"):codes.index(".control")]
    return "\n".join([
        "* bias_trim core and outputs at one code",
        "Vdd vdd 0 {vdd}", sources,
        "Xdut vdd 0 t0 t1 t2 t3 ibin ibq ib1 ibfb ibcma ibcmb bias_trim",
        ".nodeset v(xdut.vbn)=0.6 v(xdut.vbp)=0.9", loads,
        ".control", "op",
        "let core = @m.xdut.xmn1.msky130_fd_pr__nfet_01v8[id]",
        "let unit = i(vsq)",
        "print core unit", ".endc", ".end"])


@pytest.fixture(scope="module")
def schematic_codes():
    results = {}
    for code in range(bias_trim.CODES):
        result = ngspice.run(core_deck(code), f"test_bias_trim_code_{code:02d}", ngspice.CORNERS["tt"],
                             includes=[SCHEMATIC])
        results[code] = (result["core"], result["unit"])
    return results


def test_core_current_from_the_hand_formula_against_the_schematic_at_tt(design, schematic_codes):
    resistance = design.resistors * gmid.Resistor().resistance("tt", design.resistor_l)
    predicted = bias_trim.core_current(design.core.w, design.core.l, design.core_ratio, resistance, "tt",
                                       gmid.Table())
    simulated, _ = schematic_codes[design.tuned_code]
    assert relative_error(predicted, simulated) < TOLERANCE


def test_trim_model_ratio_at_every_code_against_the_schematic_at_tt(design, schematic_codes):
    tuned = schematic_codes[design.tuned_code][1]
    for code in range(bias_trim.CODES):
        ratio = schematic_codes[code][1] / tuned
        model = design.fingers[code] / design.fingers[design.tuned_code]
        assert relative_error(model, ratio) < TRIM_TOLERANCE, f"code {code}: {ratio:.4f} against {model:.4f}"
        assert relative_error(design.levels[code], ratio) < TRIM_TOLERANCE, f"code {code} against the first cut"


def test_unit_output_from_the_equations_against_the_schematic_at_tt(design, schematic_codes):
    predicted = bias_trim.predict(design, "tt")
    assert relative_error(predicted.current, schematic_codes[design.tuned_code][1]) < TOLERANCE


# rows

def test_reach_rows_hold_the_gm_cells_tuned_bias(design):
    ss_tuned, ff_tuned = bias_trim.tuned_bias()
    text = bias_trim.rows(design)
    assert f"max = {ff_tuned * 1e6:.4g}" in text.split('name = "bias_reach_low"')[1].split("[[spec]]")[0]
    assert f"min = {ss_tuned * 1e6:.4g}" in text.split('name = "bias_reach_high"')[1].split("[[spec]]")[0]


CURRENTS = {"tt": 0.90e-6, "ss": 0.60e-6, "ff": 1.20e-6}
DEGENERATIONS = {"tt": 1.27, "ss": 1.10, "ff": 1.45}


def bias_rows(design, order, currents=CURRENTS):
    predicted = [bias_trim.Prediction(corner, currents[corner], DEGENERATIONS.get(corner, 1.2)) for corner in order]
    text = bias_trim.rows_text(design, predicted, 1.6e-6, 0.66e-6)
    return text, {row["name"]: row for row in tomllib.loads(text)["spec"]}


def holds(row, value):
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


@pytest.mark.parametrize("corner", bias_trim.CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_value_two_times_off_fails_its_own_corners_row(design, corner, factor):
    _, rows = bias_rows(design, bias_trim.CORNERS)
    for name, value in [(f"bias_i_tuned_{corner}", CURRENTS[corner] * 1e6),
                        (f"bias_degeneration_{corner}", DEGENERATIONS[corner])]:
        assert rows[name]["corners"] == [corner] and rows[name]["reason"]
        assert holds(rows[name], value)
        assert not holds(rows[name], factor * value), name


def test_corner_bands_do_not_depend_on_the_order_of_the_corners(design):
    forward, rows = bias_rows(design, ("tt", "ss", "ff"))
    backward, _ = bias_rows(design, ("ff", "ss", "tt"))
    assert forward == backward
    for corner in bias_trim.CORNERS:
        current = rows[f"bias_i_tuned_{corner}"]
        assert current["min"] == pytest.approx(CURRENTS[corner] * 1e6 * (1 - bias_trim.TOLERANCE), rel=1e-3)
        assert current["max"] == pytest.approx(CURRENTS[corner] * 1e6 * (1 + bias_trim.TOLERANCE), rel=1e-3)
        degeneration = rows[f"bias_degeneration_{corner}"]
        assert degeneration["min"] == pytest.approx(DEGENERATIONS[corner] * (1 - bias_trim.TOLERANCE), rel=1e-3)
        assert degeneration["max"] == pytest.approx(DEGENERATIONS[corner] * (1 + bias_trim.TOLERANCE), rel=1e-3)
        assert degeneration["at"] == {"temp": [-40, 27, 125]}


def test_rows_without_a_prediction_keep_their_names_and_sense(design):
    _, rows = bias_rows(design, bias_trim.CORNERS)
    assert "bias_i_tuned" not in rows and "bias_degeneration" not in rows
    assert set(rows["bias_powerup_fast"]) & {"min", "max", "corners"} == {"max"}
    assert set(rows["bias_code_change"]) & {"min", "max", "corners"} == {"max"}
    assert rows["bias_code_change"]["max"] == 2
    assert set(rows["bias_ratio_min"]) & {"min", "max", "corners"} == {"min"}
    assert rows["bias_reach_low"]["corners"] == ["ff"] and "min" not in rows["bias_reach_low"]
    assert rows["bias_reach_high"]["corners"] == ["ss"] and "max" not in rows["bias_reach_high"]
    assert rows["bias_spread"]["corners"] == ["tt"]


def test_a_negative_prediction_is_widened_by_its_magnitude():
    assert bias_trim._band(-2.0, "a test") == (pytest.approx(-2.3), pytest.approx(-1.7))


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "0.9"])
def test_a_prediction_that_is_not_a_finite_number_fails(design, value):
    with pytest.raises(bias_trim.DesignError, match="bias_i_tuned at ss: the prediction is .* not a finite number"):
        bias_rows(design, bias_trim.CORNERS, {**CURRENTS, "ss": value})


@pytest.mark.parametrize("order, message", [
    ((), "no corner predicted"),
    (("tt", "ss", "ss"), "at most once"),
    (("tt", "sf"), "at most once"),
])
def test_missing_or_unknown_corners_fail(design, order, message):
    with pytest.raises(bias_trim.DesignError, match=message):
        bias_rows(design, order, {**CURRENTS, "sf": 1e-6})


def test_core_current_refuses_a_resistor_outside_the_table(design):
    with pytest.raises(bias_trim.DesignError, match="no beta-multiplier current"):
        bias_trim.core_current(design.core.w, design.core.l, design.core_ratio, 1e12, "tt", gmid.Table())
    with pytest.raises(bias_trim.DesignError, match="curve"):
        bias_trim.core_current(design.core.w, 1.0, design.core_ratio, 5e4, "tt", gmid.Table())


def test_step_limit_is_the_specifications_five_percent():
    assert 1.045 ** bias_trim.STEP_LIMIT == pytest.approx(1.05)
    assert 1.045 ** bias_trim.STEP_GROWTH == pytest.approx(1.0475)


def test_pairs_degeneration_from_the_bench_against_the_equations_at_tt(design):
    # gm Rs / 2 rather than D, so that a factor of 2 in gm cannot hide behind the 1
    result = ngspice.run(BENCHES / "gmr.sp", "test_bias_trim_gmr", ngspice.CORNERS["tt"], includes=[SCHEMATIC])
    predicted = bias_trim.predict(design, "tt").degeneration - 1
    assert relative_error(predicted, result["d_fixed"] - 1) < TOLERANCE
