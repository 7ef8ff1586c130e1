from pathlib import Path

import klayout.db as db
import pytest

from cual.layout import deck

# drawing units are nm (dbu 1 nm)
PITCH = 1000
LENGTH = 150
WIDTH = 2000
GOOD = [(0, "D"), (1, "A"), (2, "B"), (3, "B"), (4, "A"), (5, "D")]


def layer(layout, number, purpose):
    return layout.layer(number, purpose)


def box(cell, layout, pair, left, bottom, right, top):
    cell.shapes(layer(layout, *pair)).insert(db.Box(left, bottom, right, top))


def label(cell, layout, pair, text, x, y):
    cell.shapes(layer(layout, *pair)).insert(db.Text(text, db.Trans(x, y)))


def draw_row(cell, layout, fingers, first="INP", second="INN", y=0, diffusions=None, stubs=()):
    """One row of fingers as (x, net, length) in nm, A for the first net, B for the second, D for a dummy.

    The first net's fingers run up to contacts and a metal1 bar, with its label on metal2 above a via. The second
    net's run down to a poly bar that carries its label. Dummy fingers float. Nets in stubs stop short of the
    diffusion, so they have no gate."""
    xs = [x for x, _, _ in fingers]
    right_edge = max(x + length for x, _, length in fingers)
    for left, right in diffusions or [(min(xs) - 300, right_edge + 300)]:
        box(cell, layout, (65, 20), left, y, right, y + WIDTH)

    ups = [(x, length) for x, net, length in fingers if net == "A"]
    downs = [(x, length) for x, net, length in fingers if net == "B"]
    for x, net, length in fingers:
        bottom = {"A": -200, "B": -800, "D": -200}[net]
        top = {"A": WIDTH + 800, "B": WIDTH + 200, "D": WIDTH + 200}[net]
        if {"A": first, "B": second}.get(net) in stubs:
            bottom, top = (WIDTH + 100, top) if net == "A" else (bottom, -100)
        box(cell, layout, (66, 20), x, y + bottom, x + length, y + top)

    # first net up through licon, li1, mcon and metal1 to metal2
    for x, length in ups:
        middle = x + length // 2
        box(cell, layout, (66, 20), middle - 135, y + WIDTH + 400, middle + 135, y + WIDTH + 800)
        for contact in [(66, 44), (67, 44)]:
            box(cell, layout, contact, middle - 85, y + WIDTH + 515, middle + 85, y + WIDTH + 685)
        box(cell, layout, (67, 20), middle - 135, y + WIDTH + 450, middle + 135, y + WIDTH + 750)
    if ups:
        start = ups[0][0]
        box(cell, layout, (68, 20), start - 100, y + WIDTH + 450, ups[-1][0] + 250, y + WIDTH + 750)
        box(cell, layout, (68, 44), start - 10, y + WIDTH + 515, start + 160, y + WIDTH + 685)
        box(cell, layout, (69, 20), start - 100, y + WIDTH + 450, start + 250, y + WIDTH + 750)
        label(cell, layout, (69, 5), first, start + 75, y + WIDTH + 600)

    # second net down to a poly bar
    if downs:
        box(cell, layout, (66, 20), downs[0][0], y - 800, downs[-1][0] + downs[-1][1], y - 600)
        label(cell, layout, (66, 5), second, downs[0][0] + 50, y - 700)


def draw_ring(cell, layout, left, bottom, right, top, gap=False):
    """A p-tap ring of 300 nm around the box, under psdm; with a gap, its right side is cut."""
    sides = [(left - 300, bottom - 300, left, top + 300), (left - 300, top, right + 300, top + 300),
             (left - 300, bottom - 300, right + 300, bottom)]
    if gap:
        middle = (bottom + top) // 2
        sides += [(right, bottom - 300, right + 300, middle - 200), (right, middle + 200, right + 300, top + 300)]
    else:
        sides.append((right, bottom - 300, right + 300, top + 300))
    for side in sides:
        box(cell, layout, (65, 44), *side)
        box(cell, layout, (94, 20), side[0] - 125, side[1] - 125, side[2] + 125, side[3] + 125)


def fingers_of(slots, shifts=None, lengths=None):
    """Fingers from (slot, net) at the pitch, with shifts and lengths in nm by slot index."""
    shifts, lengths = shifts or {}, lengths or {}
    return [(slot * PITCH + shifts.get(index, 0), net, lengths.get(index, LENGTH))
            for index, (slot, net) in enumerate(slots)]


def write(path, rows, gap=False, hierarchical=False, extra=None):
    """A GDS of rows given as keyword sets for draw_row, inside one ring."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tile = layout.create_cell("tile") if hierarchical else top
    for row in rows:
        draw_row(tile, layout, **row)
    if hierarchical:
        top.insert(db.CellInstArray(tile.cell_index(), db.Trans(7000, 3000)))
    extent = top.bbox()
    draw_ring(top, layout, extent.left - 1000, extent.bottom - 1000, extent.right + 1000, extent.top + 1000, gap)
    if extra:
        extra(top, layout)
    layout.write(str(path))
    return path


@pytest.fixture
def good(tmp_path):
    return write(tmp_path / "good.gds", [dict(fingers=fingers_of(GOOD))])


def test_good_row_passes(good):
    report = deck.check(good, "top", [("INP", "INN")])
    assert report.passed
    (pair,) = report.pairs
    assert pair.centred and pair.ring and pair.offset == (0.0, 0.0)
    (row,) = pair.rows
    assert (row.bottom, row.top) == (0.0, 2.0)
    assert row.left.dummy and row.right.dummy and row.left.net is None
    assert row.left.x == pytest.approx(0.075) and row.right.x == pytest.approx(5.075)


def test_hierarchical_tile_passes(tmp_path):
    path = write(tmp_path / "tiled.gds", [dict(fingers=fingers_of(GOOD))], hierarchical=True)
    report = deck.check(path, None, [("INP", "INN")])
    assert report.passed and report.cell == "top"


def test_moved_finger_fails_the_centroid_only(tmp_path):
    moved = [(0, "D"), (1, "A"), (2, "B"), (3, "B"), (5, "A"), (6, "D")]
    report = deck.check(write(tmp_path / "moved.gds", [dict(fingers=fingers_of(moved))]), "top", [("INP", "INN")])
    (pair,) = report.pairs
    assert not report.passed and not pair.centred
    assert pair.ring and all(row.passed for row in pair.rows)
    # A at 1 and 5 against B at 2 and 3
    assert pair.offset[0] == pytest.approx(500.0)


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails_the_rows_only(tmp_path, end):
    slots = GOOD[1:] if end == "left" else GOOD[:-1]
    report = deck.check(write(tmp_path / "bare.gds", [dict(fingers=fingers_of(slots))]), "top", [("INP", "INN")])
    (pair,) = report.pairs
    (row,) = pair.rows
    assert not report.passed and pair.centred and pair.ring
    missing, kept = (row.left, row.right) if end == "left" else (row.right, row.left)
    assert missing.x is None and not missing.dummy and kept.dummy


def test_pair_finger_at_the_end_is_no_dummy(tmp_path):
    slots = [(0, "A"), (1, "B"), (2, "B"), (3, "A"), (4, "D")]
    report = deck.check(write(tmp_path / "end.gds", [dict(fingers=fingers_of(slots))]), "top", [("INP", "INN")])
    (row,) = report.pairs[0].rows
    assert not report.passed and row.left.x is None and row.right.dummy


@pytest.mark.parametrize("space, found", [(1000, True), (1001, False)])
def test_dummy_on_separate_diffusion_within_reach(tmp_path, space, found):
    fingers = fingers_of(GOOD)
    pair_left = PITCH - 300
    dummy_right = pair_left - space
    fingers[0] = (dummy_right - 300 - LENGTH, "D", LENGTH)
    diffusions = [(dummy_right - 600 - LENGTH, dummy_right), (pair_left, 5 * PITCH + LENGTH + 300)]
    path = write(tmp_path / "apart.gds", [dict(fingers=fingers, diffusions=diffusions)])
    (row,) = deck.check(path, "top", [("INP", "INN")]).pairs[0].rows
    assert row.left.dummy is found and row.right.dummy


def test_ring_with_a_gap_fails_the_ring_only(tmp_path):
    report = deck.check(write(tmp_path / "gap.gds", [dict(fingers=fingers_of(GOOD))], gap=True), "top",
                        [("INP", "INN")])
    (pair,) = report.pairs
    assert not report.passed and not pair.ring
    assert pair.centred and all(row.passed for row in pair.rows)


def test_centroid_offset_matches_hand_arithmetic(tmp_path):
    slots = [(0, "D"), (1, "A"), (2, "B"), (3, "B"), (4, "A"), (5, "D")]
    fingers = fingers_of(slots, shifts={4: 40}, lengths={1: 300, 3: 200})
    report = deck.check(write(tmp_path / "hand.gds", [dict(fingers=fingers)]), "top", [("INP", "INN")])
    # Every gate is 2000 nm wide, so its area is 2000 times its length and its centre is x + length / 2.
    # INP: x 1000 length 300, centre 1150; x 4040 length 150, centre 4115.
    #   (300 * 1150 + 150 * 4115) / 450 = (345000 + 617250) / 450 = 2138.333 nm
    # INN: x 2000 length 150, centre 2075; x 3000 length 200, centre 3100.
    #   (150 * 2075 + 200 * 3100) / 350 = (311250 + 620000) / 350 = 2660.714 nm
    # dx = 2138.333 - 2660.714 = -522.381 nm, dy = 0 (one row)
    dx, dy = report.pairs[0].offset
    assert dx == pytest.approx(-522.381, abs=1.0)
    assert dy == pytest.approx(0.0, abs=1.0)
    assert report.worst == ("INP,INN", "x", pytest.approx(-522.381, abs=1.0))


@pytest.mark.parametrize("shift, passed", [(10, True), (12, False)])
def test_centroid_limit(tmp_path, shift, passed):
    # One INN finger of two moves, so INN's centroid moves by half the shift.
    fingers = fingers_of(GOOD, shifts={3: shift})
    report = deck.check(write(tmp_path / "limit.gds", [dict(fingers=fingers)]), "top", [("INP", "INN")])
    (pair,) = report.pairs
    assert pair.offset[0] == -shift / 2
    assert pair.centred is passed and report.passed is passed


@pytest.mark.parametrize("order", [0, 1])
def test_worst_offset_picks_the_larger(tmp_path, order):
    rows = [dict(fingers=fingers_of(GOOD, shifts={3: 40})),
            dict(fingers=fingers_of(GOOD, shifts={2: 60}), first="OUTP", second="OUTN", y=6000)]
    pairs = [("INP", "INN"), ("OUTP", "OUTN")]
    if order:
        pairs.reverse()
    report = deck.check(write(tmp_path / "two.gds", rows), "top", pairs)
    assert report.worst == ("OUTP,OUTN", "x", -30.0)
    assert {pair.name: pair.offset[0] for pair in report.pairs} == {"INP,INN": -20.0, "OUTP,OUTN": -30.0}


def test_missing_file_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="no such file"):
        deck.check(tmp_path / "absent.gds", "top", [("INP", "INN")])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage")
    with pytest.raises(deck.DeckError, match="cannot read"):
        deck.check(path, "top", [("INP", "INN")])


def test_unknown_cell_fails(good):
    with pytest.raises(deck.DeckError, match="no cell gm_ota"):
        deck.check(good, "gm_ota", [("INP", "INN")])


def test_absent_labels_fail(tmp_path):
    def unlabelled(cell, layout):
        for number in (66, 69):
            layout.clear_layer(layer(layout, number, 5))

    path = write(tmp_path / "unlabelled.gds", [dict(fingers=fingers_of(GOOD))], extra=unlabelled)
    with pytest.raises(deck.DeckError, match="no label INP"):
        deck.check(path, "top", [("INP", "INN")])


def test_net_without_gates_fails(tmp_path):
    path = write(tmp_path / "stub.gds", [dict(fingers=fingers_of(GOOD), stubs=("INN",))])
    with pytest.raises(deck.DeckError, match="net INN has no gate"):
        deck.check(path, "top", [("INP", "INN")])


def test_label_on_two_nets_fails(tmp_path):
    def dummy_named_inp(cell, layout):
        label(cell, layout, (66, 5), "INP", 75, WIDTH + 100)

    path = write(tmp_path / "twice.gds", [dict(fingers=fingers_of(GOOD))], extra=dummy_named_inp)
    with pytest.raises(deck.DeckError, match="label INP is on 2 separate nets"):
        deck.check(path, "top", [("INP", "INN")])


def test_two_labels_on_one_net_fail(tmp_path):
    def inp_also_named_outp(cell, layout):
        label(cell, layout, (68, 5), "OUTP", 4075, WIDTH + 600)

    path = write(tmp_path / "both.gds", [dict(fingers=fingers_of(GOOD))], extra=inp_also_named_outp)
    with pytest.raises(deck.DeckError, match="two labels, (INP and OUTP|OUTP and INP)"):
        deck.check(path, "top", [("INP", "INN")])


def test_command_line(good, tmp_path, capsys):
    assert deck.main([str(good), "--cell", "top", "--pair", "INP,INN"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "LAYOUT RULES PASS" and len(lines) == 6
    assert lines[-2] == "capm.10 top holds no MIM plate pass"

    gap = write(tmp_path / "gap.gds", [dict(fingers=fingers_of(GOOD))], gap=True)
    assert deck.main([str(gap), "--cell", "top", "--pair", "INP,INN"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT RULES FAIL"

    assert deck.main([str(tmp_path / "absent.gds"), "--pair", "INP,INN"]) == 2
    captured = capsys.readouterr()
    assert "no such file" in captured.err and captured.out.splitlines()[-1] == "LAYOUT RULES FAIL"


# capm.10, on a plate of 10 um by 10 um at the origin

PLATE = (0, 0, 10000, 10000)
UNDER = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "m1": (68, 20)}


def write_plate(path, shapes=(), plate=True, hierarchical=False):
    """A plate with shapes given as ((layer, purpose), box)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mim")
    holder = layout.create_cell("plate") if hierarchical else top
    if plate:
        box(holder, layout, (89, 44), *PLATE)
    if hierarchical:
        top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    for pair, corners in shapes:
        box(top, layout, pair, *corners)
    layout.write(str(path))
    return path


def capm_lines(report):
    return {line.split(",")[0].split()[1]: line for line in report.capm.lines()}


@pytest.mark.parametrize("name, corners", [("poly", (-2000, 2000, 3000, 4000)), ("li", (2000, 2000, 4000, 4000)),
                                           ("nwell", (5000, -1000, 11000, 11000)), ("m1", (-1000, 9000, 11000, 12000)),
                                           ("diff", (4000, -500, 6000, 500)), ("tap", (-500, -500, 500, 500))])
def test_edge_under_a_plate_fails_its_layer(tmp_path, name, corners):
    path = write_plate(tmp_path / f"{name}.gds", [(UNDER[name], corners)])
    report = deck.check(path, "mim", [])
    lines = capm_lines(report)
    assert not report.passed and report.lines()[-1] == "LAYOUT RULES FAIL"
    assert lines[name].startswith(f"capm.10 {name}, ") and lines[name].endswith(" FAIL")
    assert [layer.layer for layer in report.capm.layers if not layer.passed] == [name]


def test_failing_line_gives_the_edges_in_um(tmp_path):
    path = write_plate(tmp_path / "inner.gds", [((67, 20), (2000, 2000, 4000, 4000))])
    (li,) = [layer for layer in deck.check(path, "mim", []).capm.layers if layer.layer == "li"]
    assert len(li.edges) == 4
    assert li.line() == ("capm.10 li, 4 edges under a MIM plate, at (2.000, 2.000) to (2.000, 4.000) um, "
                         "(2.000, 4.000) to (4.000, 4.000) um, (4.000, 2.000) to (2.000, 2.000) um, ... FAIL")


def test_plate_wholly_over_nwell_passes(tmp_path):
    path = write_plate(tmp_path / "well.gds", [((64, 20), (-1000, -1000, 11000, 11000))])
    report = deck.check(path, "mim", [])
    assert report.passed and report.capm.plates == 1
    assert capm_lines(report)["nwell"] == "capm.10 nwell, no edge under a MIM plate pass"
    assert len(report.lines()) == 7


@pytest.mark.parametrize("left, passed", [(10001, True), (9999, False)])
def test_poly_one_unit_either_side_of_the_plate_edge(tmp_path, left, passed):
    path = write_plate(tmp_path / "edge.gds", [((66, 20), (left, 2000, 12000, 4000))])
    assert deck.check(path, "mim", []).passed is passed


@pytest.mark.parametrize("pair, passed", [((68, 16), False), ((68, 5), True), ((67, 44), True), ((67, 16), False)])
def test_purposes_follow_the_kit_wildcards(tmp_path, pair, passed):
    # metal1 and li pins count, their labels and the mcon cut do not
    path = write_plate(tmp_path / "purpose.gds", [(pair, (2000, 2000, 4000, 4000))])
    assert deck.check(path, "mim", []).passed is passed


def test_plate_in_a_subcell_is_checked(tmp_path):
    path = write_plate(tmp_path / "deep.gds", [((66, 20), (-2000, 2000, 3000, 4000))], hierarchical=True)
    assert not deck.check(path, "mim", []).passed


def test_cell_without_plate_passes(tmp_path):
    path = write_plate(tmp_path / "bare.gds", [((66, 20), (-2000, 2000, 3000, 4000))], plate=False)
    report = deck.check(path, "mim", [])
    assert report.passed and report.worst is None
    assert report.lines() == ["capm.10 mim holds no MIM plate pass", "LAYOUT RULES PASS"]


def test_capm_alone_refuses_missing_input(tmp_path):
    with pytest.raises(deck.DeckError, match="no such file"):
        deck.check(tmp_path / "absent.gds", "mim", [])
    with pytest.raises(deck.DeckError, match="no cell divider"):
        deck.check(write_plate(tmp_path / "plate.gds"), "divider", [])


def test_command_line_without_pairs(tmp_path, capsys):
    assert deck.main([str(write_plate(tmp_path / "plate.gds")), "--cell", "mim"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 7 and lines[-1] == "LAYOUT RULES PASS"

    poly = write_plate(tmp_path / "poly.gds", [((66, 20), (-2000, 2000, 3000, 4000))])
    assert deck.main([str(poly)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[3].startswith("capm.10 poly, 3 edges") and lines[-1] == "LAYOUT RULES FAIL"

    assert deck.main([str(tmp_path / "absent.gds")]) == 2
    captured = capsys.readouterr()
    assert "no such file" in captured.err and captured.out.splitlines()[-1] == "LAYOUT RULES FAIL"
