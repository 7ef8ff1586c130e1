"""The MIM tile: its box against the drawn GDS, its plates' centroids and layers in the built GDS, and the
generator's refusals."""

import klayout.db as db
import pytest

from cual import biquad
from cual.layout import deck, magic, mim
from test_tiles import gds_box, within

SCHEMATIC = biquad.BLOCK / "biquad.spice"
NODES = [("OUTP", "OUTN"), ("BP", "BN")]
# nwell, diff, tap, poly, li and metal1, which the kit's capm.10 keeps from under a plate
DEVICE_LAYERS = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]


def committed():
    return magic.netlist_devices(SCHEMATIC.read_text(), "mim_array")


def plates(gds):
    """(top plate net, bottom plate net, capm polygon) of each plate, traced from the pin labels."""
    layout, top = deck.load(gds, "mim_array")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    m3, via3, m4, via4, m5, capm = (l2n.make_layer(layout.layer(*pair), "%d/%d" % pair)
                                    for pair in [(70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)])
    # a via3 over a plate contacts the plate, not the metal3 under it
    to_top, to_bottom = via3 & capm, via3 - capm
    l2n.register(to_top, "to_top")
    l2n.register(to_bottom, "to_bottom")
    for region in (m3, to_top, to_bottom, m4, via4, m5, capm):
        l2n.connect(region)
    for lower, upper in [(capm, to_top), (to_top, m4), (m3, to_bottom), (to_bottom, m4), (m4, via4), (via4, m5)]:
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    names = {net.cluster_id: label for label, net in deck.net_labels(layout, top, l2n, {70: m3}).items()}
    found = []
    for polygon in capm.each():
        centre = polygon.bbox().center()
        found.append((names[l2n.probe_net(capm, centre).cluster_id], names[l2n.probe_net(m3, centre).cluster_id],
                      polygon))
    return found


def test_box_arithmetic_against_the_drawn_box(committed_tiles):
    box, gds = committed_tiles["mim_array"]
    assert within(box, gds_box(gds, "mim_array"), 0.03)


def test_each_node_has_both_orientations_on_one_centroid(committed_tiles):
    by_way = {}
    for top, bottom, polygon in plates(committed_tiles["mim_array"][1]):
        by_way.setdefault((top, bottom), []).append(polygon)
    assert sorted(len(found) for found in by_way.values()) == [2, 2, 2, 2]
    for first, second in NODES:
        one = deck.centroid(db.Region(by_way[(first, second)]))
        other = deck.centroid(db.Region(by_way[(second, first)]))
        assert all(abs(a - b) <= 5 for a, b in zip(one, other))


def test_no_device_layer_in_the_tile(committed_tiles):
    layout = db.Layout()
    layout.read(str(committed_tiles["mim_array"][1]))
    cell = layout.cell("mim_array")
    for pair in DEVICE_LAYERS:
        index = layout.find_layer(*pair)
        assert index is None or cell.bbox_per_layer(index).empty()


def test_top_plate_metal4_only_over_its_contact_strips(committed_tiles):
    layout, top = deck.load(committed_tiles["mim_array"][1], "mim_array")
    m4, via3 = (db.Region(db.RecursiveShapeIterator(layout, top, layout.layer(*pair))) for pair in [(71, 20), (70, 44)])
    widest = mim.VIA4 + 2 * mim.CONTACT_WIDTH + 10
    for _, _, polygon in plates(committed_tiles["mim_array"][1]):
        plate = db.Region(polygon)
        over = (m4 & plate).merged()
        assert over.count() == 1
        assert over.bbox().width() <= widest
        assert over.area() < 0.2 * plate.area()
        assert (via3 & plate).not_inside(over).is_empty()


def contacts(tile):
    """(plate, mimcc rectangles) of each top plate in a tile's script."""
    found, plate = [], None
    for line in tile.body:
        words = line.split()
        if words[:2] == ["rect", "mimcap"]:
            plate = [int(word) for word in words[2:]]
        elif words[:1] == ["top_plate"]:
            x1, y1, x2, y2, c1, c2 = (int(word) for word in words[1:])
            found.append((plate, [(x1, y1, c1, y2), (c2, y1, x2, y2)]))
    return found


@pytest.mark.parametrize("side", ["6.4", "19.41"])
def test_contact_strips_inside_the_plate_and_wide_enough(side):
    ports, devices = committed()
    devices = [(name, model, nodes, {"w": side, "l": side} if name.startswith("XCA") else parameters)
               for name, model, nodes, parameters in devices]
    found = contacts(mim.mim_array(devices, mim.HEADER, ports))
    assert len(found) == 8
    for plate, strips in found:
        for x1, y1, x2, y2 in strips:
            assert 320 <= x2 - x1 <= mim.CONTACT_WIDTH
            assert x1 >= plate[0] + mim.CONTACT_INSET and x2 <= plate[2] - mim.CONTACT_INSET
            assert y1 >= plate[1] + mim.CONTACT_INSET and y2 <= plate[3] - mim.CONTACT_INSET


def test_pins_in_port_order_from_the_left():
    ports, devices = committed()
    tile = mim.mim_array(devices, mim.HEADER, ports)
    assert tile.ports == ["OUTP", "OUTN", "BP", "BN"]
    assert sorted(tile.buses, key=tile.buses.get) == tile.ports


def test_refuses_a_missing_or_garbled_subcircuit():
    text = SCHEMATIC.read_text()
    with pytest.raises(magic.LayoutError, match="no subcircuit mim_array"):
        magic.netlist_devices(text.replace("mim_array", "mim_plates"), "mim_array")
    ports, devices = magic.netlist_devices(text.replace("XCB3 BP BN", "XCB3 BP", 1), "mim_array")
    with pytest.raises(magic.LayoutError, match="XCB3 is not a plate between two nets"):
        mim.mim_array(devices, mim.HEADER, ports)
    ports, devices = magic.netlist_devices(text.replace("l=21.58", "l=", 1), "mim_array")
    with pytest.raises(magic.LayoutError, match="no readable w and l"):
        mim.mim_array(devices, mim.HEADER, ports)


def test_refuses_seven_plates():
    ports, devices = committed()
    with pytest.raises(magic.LayoutError, match="7 plates"):
        mim.mim_array(devices[:-1], mim.HEADER, ports)


@pytest.mark.parametrize("index", [0, 3])
def test_refuses_unequal_plates_within_a_node(index):
    ports, devices = committed()
    name, model, nodes, parameters = devices[index]
    devices[index] = (name, model, nodes, {**parameters, "w": "19.42"})
    with pytest.raises(magic.LayoutError, match="OUTP and OUTN differ in size"):
        mim.mim_array(devices, mim.HEADER, ports)


def test_refuses_three_plates_one_way_round():
    ports, devices = committed()
    name, model, nodes, parameters = devices[1]
    devices[1] = (name, model, nodes[::-1], parameters)
    with pytest.raises(magic.LayoutError, match="not two each way round"):
        mim.mim_array(devices, mim.HEADER, ports)


def test_refuses_a_plate_just_narrower_than_its_straps():
    ports, devices = committed()

    def node_a_at(side):
        return [(name, model, nodes, {"w": side, "l": side} if name.startswith("XCA") else parameters)
                for name, model, nodes, parameters in devices]

    assert mim.mim_array(node_a_at("6.4"), mim.HEADER, ports).box[2] > 0
    with pytest.raises(magic.LayoutError, match="narrower than 6400 nm"):
        mim.mim_array(node_a_at("6.395"), mim.HEADER, ports)


def test_refuses_ports_that_are_not_the_plates_nets():
    _, devices = committed()
    with pytest.raises(magic.LayoutError, match="are not the plates' nets"):
        mim.mim_array(devices, mim.HEADER, ["OUTP", "OUTN", "BP", "VSS"])
