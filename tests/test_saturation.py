import shutil
from pathlib import Path

import pytest

from cual import cell, equations, gm_ota, gmid, ngspice, saturation

LANDED = Path(__file__).parent / "cases" / "landed_gm_ota"
LANDED_CURRENT = cell.read_bias(LANDED / "bias.toml").nominal


@pytest.fixture
def folder(cases):
    return cases / "saturation"


def read(folder, log, scales=None):
    return saturation.margins(folder / log, folder / "extracted.spice", "gm_ota", "xdut",
                              folder / "schematic.spice", scales)


def by_instance(entries):
    return {entry.instance: entry for entry in entries}


def test_margins_either_side_of_the_saturation_edge(folder):
    entries = by_instance(read(folder, "good.txt")[1.0])
    assert entries["x27"].device == "XMTCA"
    assert entries["x27"].margin_mv == pytest.approx(-10.0)
    assert entries["x7"].device == "XMTCB"
    assert entries["x7"].margin_mv == pytest.approx(10.0)


@pytest.mark.parametrize("scale, margin", [(1.0, -10.0), (2.0, -166.203)])
def test_worst_of_the_two_tails_in_either_order(folder, scale, margin):
    # XMTCA (x27) is listed before XMTCB (x7) at scale 1 and after it at scale 2.
    worst = saturation.worst(folder / "good.txt", folder / "extracted.spice", "gm_ota", "xdut",
                             folder / "schematic.spice")
    assert worst[scale].device == "XMTCA"
    assert worst[scale].instance == "x27"
    assert worst[scale].margin_mv == pytest.approx(margin)


def test_swapped_nfet_and_pfets_take_the_magnitude_of_vds(folder):
    entries = by_instance(read(folder, "good.txt")[1.0])
    assert entries["x3"].device == "XMTA"
    assert entries["x3"].margin_mv == pytest.approx((0.228372 - 0.205411) * 1e3)
    assert entries["x11"].device == "XMPA"
    assert entries["x11"].margin_mv == pytest.approx((0.66959 - 0.247084) * 1e3)
    assert entries["x24"].margin_mv == pytest.approx((0.66959 - 0.247084) * 1e3)


def test_parallel_fingers_take_every_schematic_name(folder):
    entries = by_instance(read(folder, "good.txt")[1.0])
    assert entries["x1"].device == entries["x25"].device == "XM2A/XM2B"


def test_shorted_dummy_is_left_out(folder):
    # x13 has drain, gate and source on VSS, and would read -53 mV at scale 1.
    results = read(folder, "good.txt")
    for entries in results.values():
        assert "x13" not in by_instance(entries)
    assert min(entry.margin_mv for entry in results[1.0]) == pytest.approx(-10.0)


@pytest.mark.parametrize("log, message", [
    ("no_marker.txt", "no line 'saturation at bias scale'"),
    ("no_block.txt", r"no_block.txt:\d+: no show block after bias scale 1"),
    ("no_vdsat.txt", r"no_vdsat.txt:\d+: show block without a vdsat row"),
    ("garbled.txt", r"garbled.txt:\d+: cannot read the number '0.72l09'"),
    ("not_finite.txt", r"not_finite.txt:\d+: 'nan' is not finite"),
    ("columns.txt", r"columns.txt:\d+: row 'vdsat' has 2 columns for 3 devices"),
    ("cut_name.txt", r"cut_name.txt:\d+: device name m.xdut.xmtcafingerlef is cut"),
    ("missing_device.txt", "transistor x7 of .* is missing from the log at bias scale 1"),
    ("extra_device.txt", "device x30 at bias scale 1 is not in subcircuit gm_ota"),
])
def test_unreadable_or_incomplete_logs_fail(folder, log, message):
    with pytest.raises(saturation.SaturationError, match=message):
        read(folder, log)


def test_missing_log_fails(folder, tmp_path):
    with pytest.raises(saturation.SaturationError, match="absent.txt is missing"):
        read(tmp_path, "absent.txt")


def test_missing_bias_scale_fails(folder):
    with pytest.raises(saturation.SaturationError, match="bias scales 0.5, 1, 2 in the log, 0.5, 1, 2, 4 expected"):
        read(folder, "good.txt", (0.5, 1.0, 2.0, 4.0))


def test_device_unknown_to_the_schematic_fails(folder, tmp_path):
    schematic = tmp_path / "schematic.spice"
    text = (folder / "schematic.spice").read_text()
    schematic.write_text("".join(line for line in text.splitlines(True) if not line.startswith("XMTCB")))
    with pytest.raises(saturation.SaturationError, match="no nfet with gate ib between cb and vss, as X7 has"):
        saturation.margins(folder / "good.txt", folder / "extracted.spice", "gm_ota", "xdut", schematic)


def test_post_reads_the_signoff_run_folder(folder, tmp_path, monkeypatch, capsys):
    shutil.copy(folder / "good.txt", tmp_path / "run.log")
    shutil.copy(folder / "extracted.spice", tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert saturation.main(["--cell", "gm_ota", "--schematic", str(folder / "schematic.spice")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0::2] == ["sat_margin_mv = 43.96", "sat_margin_mv = -10", "sat_margin_mv = -166.2"]
    assert lines[5] == "worst at bias scale 2: XMTCA (x27), vds 111.7 mV, vdsat 277.9 mV, margin -166.2 mV"


def test_post_fails_with_one_line(folder, tmp_path, capsys):
    code = saturation.main(["--cell", "gm_ota", "--log", str(tmp_path / "run.log"),
                            "--netlist", str(folder / "extracted.spice")])
    output = capsys.readouterr()
    assert code != 0
    assert output.out == ""
    assert output.err.count("\n") == 1 and "run.log is missing" in output.err


@pytest.fixture(scope="module")
def bench():
    """The landed cell on its own saturation bench at tt and ss, with the margins read back."""
    design = gm_ota.load(LANDED / "design.toml")
    folder = ngspice.PROJECT / "build" / "test_saturation"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "gm_ota.spice"
    netlist.write_text(gm_ota.schematic(design))
    deck = LANDED / "benches" / "saturation.sp"
    entries = {}
    for corner in ("tt", "ss"):
        result = ngspice.run(deck, f"test_saturation_{corner}", ngspice.CORNERS[corner], [netlist])
        entries[corner] = saturation.margins(result.folder / "deck.log", netlist, "gm_ota", "xdut")
    return design, entries


def tail_density(design, corner, scale):
    current = equations.mirrored_current(gmid.Table(), corner, LANDED_CURRENT * scale, design.tail.w, design.tail.nf,
                                         design.tail.l)
    return current / (design.tail.w * design.tail.nf)


@pytest.mark.xfail(strict=True, reason="2/(gm/Id) overstates VDSAT in weak inversion, and the widened tails "
                                       "sit at gm/Id 20: 99 mV by hand against 71 mV from the bench")
def test_bench_tail_vdsat_near_the_hand_figure(bench):
    design, entries = bench
    tail = by_instance(entries["tt"][1.0])["xmta"]
    gm_over_id = gmid.Table().at_density("tt", gmid.TAIL, tail_density(design, "tt", 1.0))["gm_over_id"]
    assert tail.vdsat == pytest.approx(2 / gm_over_id, rel=0.2)


def test_bench_load_vdsat_near_the_hand_figure(bench):
    # The fixed loads sit at gm/Id 8, in strong inversion, where 2/(gm/Id) holds.
    design, entries = bench
    load = by_instance(entries["tt"][1.0])["xmpa"]
    unit_current = equations.mirrored_current(gmid.Table(), "tt", LANDED_CURRENT, design.tail.w, 1, design.tail.l)
    gm_over_id = gmid.Table().at_density("tt", gmid.LOAD, unit_current / design.load.w)["gm_over_id"]
    assert load.vdsat == pytest.approx(2 / gm_over_id, rel=0.2)
    assert load.margin_mv > 0


def test_bench_tail_vdsat_against_the_table(bench):
    design, entries = bench
    tail = by_instance(entries["tt"][1.0])["xmta"]
    table = gmid.Table().at_density("tt", gmid.TAIL, tail_density(design, "tt", 1.0))
    assert tail.vdsat == pytest.approx(table["vdsat"], rel=0.05)


@pytest.mark.xfail(strict=True, reason="the pair's curves are now swept with its source at 0.3 V, and the landed "
                                       "pair's source sits near 0.18 V at ss and double bias: the equations give "
                                       "the tails 146 mV of VDS against 175 mV from the bench")
def test_equations_margin_against_the_bench_at_ss_and_double_bias(bench):
    design, entries = bench
    tail = by_instance(entries["ss"][2.0])["xmta"]
    margins = equations.saturation_margins(design, "ss", ngspice.CORNERS["ss"].vdd, gmid.Table(), 2 * LANDED_CURRENT)
    predicted = {margin.device: margin for margin in margins}
    assert predicted["XMTA/XMTB"].vds == pytest.approx(abs(tail.vds), rel=0.1)
    assert predicted["XMTA/XMTB"].vdsat == pytest.approx(tail.vdsat, rel=0.1)
    assert predicted["XMTA/XMTB"].margin * 1e3 == pytest.approx(tail.margin_mv, abs=20)
