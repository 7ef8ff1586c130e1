from pathlib import Path

import pytest

from cual import ngspice


def test_good_deck_prints_every_value(cases):
    result = ngspice.run(cases / "good_figure.sp", "test_good_figure")
    assert result.all("mid_v") == pytest.approx([1.2, 0.5])
    with pytest.raises(ngspice.SimulationError, match="printed 2 times"):
        result["mid_v"]


def test_unknown_subcircuit_fails_with_the_line(cases):
    with pytest.raises(ngspice.SimulationError, match=r"unknown subckt.*no_such_cell"):
        ngspice.run(cases / "unknown_subckt.sp", "test_unknown_subckt")


def test_missing_model_fails(cases):
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.run(cases / "missing_model.sp", "test_missing_model", ngspice.CORNERS["tt"])


def test_garbled_figure_fails_with_the_line(cases):
    with pytest.raises(ngspice.SimulationError, match=r"cannot read the value of 'gain_db'.*twelve"):
        ngspice.run(cases / "garbled_figure.sp", "test_garbled_figure")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="deck .*absent.sp is missing"):
        ngspice.run(tmp_path / "absent.sp", "test_missing_deck")


def test_missing_include_fails(cases, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="absent.spice is missing"):
        ngspice.run(cases / "good_figure.sp", "test_missing_include", includes=[tmp_path / "absent.spice"])


def test_unknown_process_fails():
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.corner_header(ngspice.Corner("x", "nokit"))


def test_parse_rejects_infinite_and_reads_numbers():
    assert ngspice.parse_figures("gm_us = 1.5e2\nDoing analysis at TEMP = 27.0 and TNOM = 27.0\n") == {"gm_us": [150.0]}
    with pytest.raises(ngspice.SimulationError, match="gm_us"):
        ngspice.parse_figures("gm_us = 1.5e2,3.0\n")


def test_error_scan_names_the_line():
    with pytest.raises(ngspice.SimulationError, match=r"log:2: .*incomplete or empty netlist"):
        ngspice.scan_errors("Circuit: x\nError: incomplete or empty netlist\n")
    ngspice.scan_errors("Note: Simulation executed from .control section\n")


def test_each_run_has_its_own_folder(cases):
    first = ngspice.run(cases / "good_figure.sp", "test_folder_a")
    second = ngspice.run(cases / "good_figure.sp", "test_folder_b")
    assert first.folder != second.folder
    spiceinit = (first.folder / ".spiceinit").read_text()
    assert "set num_threads=1" in spiceinit and f"set rndseed={ngspice.SEED}" in spiceinit


def test_seed_fixes_the_mismatch_draw(cases):
    mismatch = ngspice.Corner("mm", "tt_mm")
    deck = cases / "mismatch_resistor.sp"
    first = ngspice.run(deck, "test_seed_a", mismatch, seed=7)["r_ohm"]
    again = ngspice.run(deck, "test_seed_b", mismatch, seed=7)["r_ohm"]
    other = ngspice.run(deck, "test_seed_c", mismatch, seed=8)["r_ohm"]
    assert first == again
    assert first != other
