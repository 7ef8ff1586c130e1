"""The `cual size` command and the sizing helpers it reads and prints with."""

import re
from pathlib import Path

import pytest

from cual import cli, equations, sizing
from cual.sizing import Choice, SizingError, TrimChoice, Units

PROJECT = Path(__file__).resolve().parents[1]
GOOD = PROJECT / "targets" / "bpf_10mhz.toml"


@pytest.fixture
def folder(cases):
    return cases / "size_cli"


def size(tmp_path, *arguments):
    out = tmp_path / "block" / "design.toml"
    return cli.main(["size", *map(str, arguments), "--jobs", "1", "--out", str(out)])


# malformed targets

@pytest.mark.parametrize("name, fields", [
    ("no_noise.toml", ["noise_nv"]),
    ("misspelt_f0.toml", ["f0_hertz", "f0_hz"]),
    ("negative_area.toml", ["area_um2"]),
    ("text_vdd.toml", ["vdd"]),
    ("nokit_kit.toml", ["kit"]),
    ("garbled_f0.toml", ["f0_hz"]),
])
def test_malformed_target_exits_2_and_writes_nothing(folder, tmp_path, capsys, name, fields):
    path = folder / name
    assert size(tmp_path, path, "--first-cut") == 2
    printed = capsys.readouterr()
    assert str(path) in printed.err
    for field in fields:
        assert f"'{field}'" in printed.err
    assert printed.out == ""
    assert list(tmp_path.iterdir()) == []


def test_missing_target_exits_2_and_writes_nothing(folder, tmp_path, capsys):
    path = folder / "absent.toml"
    assert not path.exists()
    assert size(tmp_path, path, "--first-cut") == 2
    printed = capsys.readouterr()
    assert f"{path}: no such target file" in printed.err
    assert list(tmp_path.iterdir()) == []


def test_size_without_first_cut_exits_2_and_writes_nothing(tmp_path, capsys):
    assert size(tmp_path, GOOD) == 2
    printed = capsys.readouterr()
    assert "only --first-cut is built" in printed.err
    assert printed.out == ""
    assert list(tmp_path.iterdir()) == []


# the recorded design point

def test_recorded_choice_reads_the_small_design(folder):
    assert sizing.recorded_choice(folder / "design_small.toml") == Choice(
        "gain stage", 1.7, 16.0, 3e-12, Units(gm_in=4, gm_q=2, gm_1=11, gm_fb=10), node_b=0.8, overhead=0.5)


def test_recorded_attempt_reads_the_attempt_table(folder):
    assert sizing.recorded_attempt(folder / "design_attempt.toml") == Choice(
        "pair bias", 1.3, 21.0, 3.4e-12, Units(gm_in=2, gm_q=1, gm_1=5, gm_fb=5), node_b=0.9, overhead=5 / 12)


@pytest.mark.parametrize("reader, name, wording", [
    (sizing.recorded_choice, "absent.toml", "FileNotFoundError"),
    (sizing.recorded_choice, "design_garbled.toml", "TOMLDecodeError"),
    (sizing.recorded_choice, "design_no_units.toml", "KeyError: 'units'"),
    (sizing.recorded_choice, "design_half_unit.toml", "units.gm_in = 2.5 is not a positive whole number"),
    (sizing.recorded_choice, "design_misspelt_arrangement.toml", "arrangement = 'gain-stage' is not one of"),
    (sizing.recorded_choice, "design_negative_c.toml", "choice.c_float = -3e-12 is not a positive number"),
    (sizing.recorded_choice, "design_quarter_overhead.toml",
     "choice.overhead = 0.25 is not one of 0.5, 0.4166666666666667"),
    (sizing.recorded_attempt, "absent.toml", "FileNotFoundError"),
    (sizing.recorded_attempt, "design_garbled.toml", "TOMLDecodeError"),
    (sizing.recorded_attempt, "design_small.toml", "KeyError: 'attempt'"),
    (sizing.recorded_attempt, "design_attempt_three_units.toml", "3 unit counts, not 4"),
    (sizing.recorded_attempt, "design_attempt_misspelt.toml", "attempt.arrangement = 'pair-bias' is not one of"),
])
def test_recorded_point_refuses_a_bad_design(folder, reader, name, wording):
    path = folder / name
    with pytest.raises(SizingError) as error:
        reader(path)
    message = str(error.value)
    assert message.startswith(f"{path}: not a design point written by cual size")
    assert wording in message


# re-evaluating a recorded design point

@pytest.mark.parametrize("name, wording", [
    ("absent.toml", "FileNotFoundError"),
    ("design_garbled.toml", "TOMLDecodeError"),
    ("design_small.toml", "KeyError: 'attempt'"),
])
def test_choice_from_a_bad_file_exits_2_and_writes_nothing(folder, tmp_path, capsys, name, wording):
    path = folder / name
    assert size(tmp_path, GOOD, "--first-cut", "--choice", path) == 2
    printed = capsys.readouterr()
    assert f"{path}: not a design point written by cual size" in printed.err
    assert wording in printed.err
    assert printed.out == ""
    assert list(tmp_path.iterdir()) == []


def test_choice_rewrites_the_committed_design(tmp_path, capsys, monkeypatch):
    # the proving block misses its area row, so cual size exits 1 and says so
    monkeypatch.chdir(PROJECT)
    out = tmp_path / "design.toml"
    committed = sizing.BLOCK / "design.toml"
    assert cli.main(["size", "targets/bpf_10mhz.toml", "--first-cut", "--choice", "blocks/biquad/design.toml",
                     "--out", str(out)]) == 1
    assert out.read_text() == committed.read_text()
    printed = capsys.readouterr().out
    assert printed.startswith("no search: the choice and the attempt recorded in blocks/biquad/design.toml")
    assert "1 of 26 rows miss, so cual size exits 1:" in printed
    assert printed.rstrip().endswith("area at all: 42862 um2 against <= 25000 um2")


# the printed trims

def trim_corner(corner: str, *f0: float) -> equations.TrimCorner:
    return equations.TrimCorner(corner, f0, 10e6)


# ss steps 5 % then 7.14 %, tt 3 % then 2.91 %
THERMOMETER = [trim_corner("tt", 10e6, 10.3e6, 10.6e6), trim_corner("ss", 8e6, 8.4e6, 9e6)]
# ff steps 5 % then 3.17 %, tt 2 % then 1.96 %
CASCADE = [trim_corner("ff", 12e6, 12.6e6, 13e6), trim_corner("tt", 10e6, 10.2e6, 10.4e6)]


def worst_printed(line: str) -> str:
    return re.search(r"(\d+\.\d+)%", line).group(1)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_text_prints_the_larger_worst_step(order):
    choices = [TrimChoice("thermometer", [1.0, 1.03, 1.06], THERMOMETER[::order], []),
               TrimChoice("cascade", [1.0, 1.02, 1.04], CASCADE[::order], ["step 5.0% at ff"])]
    header, thermometer, cascade = cli.trim_text(choices).splitlines()
    assert header.split()[0] == "trim"
    assert thermometer.startswith("thermometer")
    assert worst_printed(thermometer) == "7.14"
    assert thermometer.endswith("meets every step")
    assert cascade.startswith("cascade")
    assert worst_printed(cascade) == "5.00"
    assert cascade.endswith("step 5.0% at ff")


def test_trim_text_prints_an_unsized_trim_and_its_reason():
    choices = [TrimChoice("binary", None, [], [], "no levels reach 4.5 % steps at ss")]
    _, line = cli.trim_text(choices).splitlines()
    assert line.split()[0] == "binary"
    assert line.endswith("not sized: no levels reach 4.5 % steps at ss")
    assert "%  " not in line
