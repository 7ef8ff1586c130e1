"""The divider tile: the generator's refusals, and VCM of the extracted tile against the schematic's."""

import subprocess

import pytest

from cual import biquad, ngspice
from cual.layout import divider, magic

from comparison import relative_error

PROJECT = biquad.PROJECT
SCHEMATIC = biquad.BLOCK / "biquad.spice"
GDS = PROJECT / "build" / "gds" / "divider.gds"
DECK = PROJECT / "tests" / "cases" / "divider" / "vcm.sp"
# VCM of the extracted tile against the schematic's
TOLERANCE = 0.01


def units():
    return magic.netlist_devices(SCHEMATIC.read_text(), "divider")[1]


def string(count, vcm_after, l="2"):
    """A divider of count units with VCM after vcm_after of them, and its two dummies."""
    nodes = ["VDD"] + [f"N{index}" if index != vcm_after else "VCM" for index in range(1, count)] + ["VSS"]
    devices = [(f"XR{index + 1}", divider.MODEL, [nodes[index], nodes[index + 1], "VSS"], {"l": l})
               for index in range(count)]
    dummies = [(name, divider.MODEL, ["VSS", "VSS", "VSS"], {"l": l}) for name in ("XD1", "XD2")]
    return devices + dummies


def changed(devices, name, nodes=None, parameters=None, model=None):
    out = []
    for device in devices:
        if device[0] == name:
            device = (name, model or device[1], nodes or device[2], parameters or device[3])
        out.append(device)
    return out


# the committed string

def test_the_committed_string_is_drawn_from_vdd_to_vss():
    order, upper = divider.chain([device for device in units() if device[2][:2] != ["VSS", "VSS"]])
    assert order == [f"XRV{index}" for index in range(1, 37)]
    assert upper == 15


def test_the_tile_fits_below_a_gm_core_column():
    x1, y1, x2, y2 = divider.divider(units()).box
    assert x2 - x1 <= 16760 and y2 - y1 <= 50000
    assert (x2 - x1) * (y2 - y1) / 1e6 <= 500


@pytest.mark.parametrize("upper", [14, 15])
def test_vdd_and_vcm_buses_stand_apart_on_either_side(upper):
    tile = divider.divider(string(36, upper))
    assert abs(tile.buses["VDD"] - tile.buses["VCM"]) >= 700


# limits

def test_the_tallest_string_that_fits():
    divider.divider(string(56, 20))
    with pytest.raises(magic.LayoutError, match="does not fit"):
        divider.divider(string(57, 20))


def test_the_longest_unit_that_fits():
    divider.divider(string(36, 15, l="10.35"))
    with pytest.raises(magic.LayoutError, match="does not fit"):
        divider.divider(string(36, 15, l="10.355"))


# refusals

@pytest.mark.parametrize("name", ["XR1", "XR36"])
def test_refuses_units_of_unequal_size(name):
    devices = changed(string(36, 15), name, parameters={"l": "2.5"})
    with pytest.raises(magic.LayoutError, match=r"units of l \[2000, 2500\] nm"):
        divider.divider(devices)


def test_refuses_a_body_off_vss():
    devices = changed(string(36, 15), "XR7", nodes=["N6", "N7", "VDD"])
    with pytest.raises(magic.LayoutError, match="XR7 has its body on VDD"):
        divider.divider(devices)


def test_refuses_another_model():
    devices = changed(string(36, 15), "XR3", model=magic.RESISTOR)
    with pytest.raises(magic.LayoutError, match="XR3 is a sky130_fd_pr__res_high_po_0p35"):
        divider.divider(devices)


def test_refuses_a_unit_with_more_than_its_length():
    devices = changed(string(36, 15), "XR3", parameters={"l": "2", "m": "2"})
    with pytest.raises(magic.LayoutError, match="XR3 sets m"):
        divider.divider(devices)


def test_refuses_a_unit_in_parallel():
    devices = string(36, 15) + [("XRP", divider.MODEL, ["N3", "N4", "VSS"], {"l": "2"})]
    with pytest.raises(magic.LayoutError, match="N3 joins 3 of the units"):
        divider.divider(devices)


def test_refuses_a_broken_string():
    devices = [device for device in string(36, 15) if device[0] != "XR20"]
    with pytest.raises(magic.LayoutError, match="N19 joins 1 of the units"):
        divider.divider(devices)


def test_refuses_a_second_string_to_vss():
    devices = changed(string(36, 15), "XR20", nodes=["N19", "VSS", "VSS"])
    with pytest.raises(magic.LayoutError, match="VSS ends 2 of the units"):
        divider.divider(devices)


def test_refuses_a_loop_off_the_string():
    devices = string(36, 15) + [("XRA", divider.MODEL, ["A", "B", "VSS"], {"l": "2"}),
                                ("XRB", divider.MODEL, ["B", "A", "VSS"], {"l": "2"})]
    with pytest.raises(magic.LayoutError, match="2 units lie off the string"):
        divider.divider(devices)


def test_refuses_a_string_without_vcm():
    devices = changed(string(36, 15), "XR15", nodes=["N14", "N15", "VSS"])
    devices = changed(devices, "XR16", nodes=["N15", "N16", "VSS"])
    with pytest.raises(magic.LayoutError, match="VCM is not on the string"):
        divider.divider(devices)


def test_refuses_a_shorted_unit_off_vss():
    devices = changed(string(36, 15), "XR7", nodes=["N6", "N6", "VSS"])
    with pytest.raises(magic.LayoutError, match="XR7 has both ends on N6"):
        divider.divider(devices)


@pytest.mark.parametrize("dummies", [0, 1, 3])
def test_refuses_other_than_two_dummies(dummies):
    devices = string(36, 15)[:36] + [(f"XD{index}", divider.MODEL, ["VSS", "VSS", "VSS"], {"l": "2"})
                                     for index in range(dummies)]
    with pytest.raises(magic.LayoutError, match=f"{dummies} shorted dummies"):
        divider.divider(devices)


def test_refuses_an_empty_subcircuit():
    with pytest.raises(magic.LayoutError, match="no units"):
        divider.divider([])


# the second simulation

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The built tile's flat netlist from sign-off's extraction."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; make build writes it before pytest runs")
    folder = tmp_path_factory.mktemp("divider")
    command = ["signoff", "extract", "signoff/biquad.toml", "divider", "--to", str(folder / "netlist"),
               "--out", str(folder / "logs"), "-j", "1"]
    try:
        result = subprocess.run(command, cwd=PROJECT, capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("signoff is not on PATH, so the tile cannot be extracted")
    netlist = folder / "netlist" / "divider.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"{' '.join(command)} wrote no {netlist}:\n{result.stdout}{result.stderr}")
    return netlist


def schematic_cell(folder):
    lines, inside = [], False
    for line in SCHEMATIC.read_text().splitlines():
        inside = inside or line.startswith(".subckt divider ")
        if inside:
            lines.append(line)
        if line.startswith(".ends divider"):
            break
    path = folder / "divider.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_extracted_vcm_within_one_percent_of_the_schematic(extracted, tmp_path):
    tt = ngspice.CORNERS["tt"]
    drawn = ngspice.run(DECK, "test_divider_schematic", tt, includes=[schematic_cell(tmp_path)])
    built = ngspice.run(DECK, "test_divider_extracted", tt, includes=[extracted])
    hand = 21 / 36 * tt.vdd
    print(f"VCM at tt, {tt.vdd} V: schematic {drawn['vcm_v']:.6f} V, extracted {built['vcm_v']:.6f} V, "
          f"by hand {hand:.6f} V; supply current {drawn['supply_a'] * 1e6:.4f} uA and "
          f"{built['supply_a'] * 1e6:.4f} uA")
    assert relative_error(built["vcm_v"], drawn["vcm_v"]) <= TOLERANCE
    assert relative_error(built["supply_a"], drawn["supply_a"]) <= TOLERANCE
    assert relative_error(drawn["vcm_v"], hand) <= TOLERANCE


@pytest.mark.parametrize("extracted_value, inside", [(1.0605, True), (1.0606, False), (1.0395, True),
                                                     (1.0394, False)])
def test_vcm_comparison_just_past_one_percent(extracted_value, inside):
    assert (relative_error(extracted_value, 1.05) <= TOLERANCE) is inside
