"""The floorplan's arithmetic against hand sums, its routing, its refusals, and the block's plan."""

import math

import pytest

from cual import biquad, cli, sizing
from cual.layout import floorplan
from cual.layout.floorplan import ABUT, RING, STACK_GAP, TRACK, CHANNEL_MARGIN, Outline, PlanError

SCHEMATIC = biquad.BLOCK / "biquad.spice"


def test_column_is_the_hand_sum_in_both_orders():
    tiles = [Outline("a", 10.0, 20.0), Outline("b", 12.5, 30.0), Outline("c", 8.0, 40.0)]
    # widest tile, heights added with a metal3 space between neighbours
    assert floorplan.column(tiles) == (12.5, pytest.approx(20.0 + 30.0 + 40.0 + 2 * 0.3))
    assert floorplan.column(tiles[::-1]) == floorplan.column(tiles)


def test_row_overlaps_neighbours_by_their_implants():
    tiles = [Outline("a", 10.0, 20.0), Outline("b", 12.5, 35.0)]
    assert floorplan.row(tiles) == (pytest.approx(22.5 - 0.25), 35.0)
    assert floorplan.row(tiles[::-1]) == floorplan.row(tiles)


def test_units_stack_on_shared_ring_sides():
    # gm_core as drawn: five units share four ring sides of 0.5 um and their implants
    unit = Outline("gm_core", *sizing.GM_CORE_BOX)
    assert floorplan.stack(unit, 5, "Gm_1", ()).height == pytest.approx(5 * 17.205 - 4 * 0.75)
    assert floorplan.stack(unit, 1, "Gm_q", ()).height == pytest.approx(17.205)
    with pytest.raises(PlanError):
        floorplan.stack(unit, 0, "Gm_q", ())


@pytest.mark.parametrize("width, height", [(-1.0, 5.0), (5.0, -0.001), (0.0, 5.0), (None, 5.0), (5.0, math.nan),
                                           (True, 5.0), ("5", 5.0)])
def test_a_tile_without_a_usable_size_is_refused(width, height):
    with pytest.raises(PlanError, match="positive size"):
        Outline("t", width, height)


def test_an_empty_column_or_a_tile_placed_twice_is_refused():
    with pytest.raises(PlanError):
        floorplan.column([])
    tile = Outline("t", 5.0, 5.0)
    with pytest.raises(PlanError, match="twice"):
        floorplan.column([tile, tile])
    with pytest.raises(PlanError, match="twice"):
        floorplan.plan([tile], [[tile]], [])


def test_plan_by_hand():
    # one net joins a top tile and a column: one track in the upper channel, the ring all round
    top = [Outline("top", 10.0, 5.0, ("A",))]
    middle = [[Outline("middle", 10.0, 20.0, ("A",))]]
    plan = floorplan.plan(top, middle, [])
    channel = TRACK + 2 * CHANNEL_MARGIN
    assert [c.nets for c in plan.channels] == [[], ["A"]]
    assert plan.width == pytest.approx(10.0 + 2 * RING)
    assert plan.height == pytest.approx(20.0 + channel + 5.0 + 2 * RING)
    assert (plan.tiles_width, plan.tiles_height) == (pytest.approx(10.0), pytest.approx(25.0))
    assert plan.place("top").y == pytest.approx(RING + 20.0 + channel)


def test_columns_in_both_orders_give_the_same_box():
    first = [Outline("p", 10.0, 20.0, ("A",))]
    second = [Outline("q", 14.0, 30.0, ("A",))]
    one = floorplan.plan([], [first, second], [])
    other = floorplan.plan([], [second, first], [])
    assert (one.width, one.height) == (pytest.approx(other.width), pytest.approx(other.height))
    assert one.width == pytest.approx(24.0 - ABUT + 2 * RING)
    # both tiles span the row's channels, so A takes one track in the lower channel
    assert one.height == pytest.approx(30.0 + TRACK + 2 * CHANNEL_MARGIN + 2 * RING)


def test_a_stack_above_another_that_cannot_reach_its_partner_gets_a_lane():
    # B's only other tile is in the bottom row, and the stack under "upper" blocks the way down
    bottom = [Outline("source", 20.0, 5.0, ("B",))]
    columns = [[Outline("under", 8.0, 10.0, ("C",)), Outline("upper", 8.0, 10.0, ("B",))],
               [Outline("side", 8.0, 25.0, ("C",))]]
    plan = floorplan.plan([], columns, bottom)
    assert [(lane.beside, lane.nets) for lane in plan.lanes] == [("upper", ["B"])]
    assert "B" in plan.channels[0].nets and "B" in plan.channels[1].nets


def test_a_stack_in_the_middle_of_a_column_reaches_no_channel():
    columns = [[Outline("a", 8.0, 10.0, ("A",)), Outline("b", 8.0, 10.0, ("B",)), Outline("c", 8.0, 10.0, ("A",))]]
    with pytest.raises(PlanError, match="reaches no channel"):
        floorplan.plan([], columns, [])


def test_budget_check_just_inside_and_just_outside():
    plan = floorplan.plan([], [[Outline("a", 100.0, 200.0)]], [])
    assert floorplan.within(plan, plan.area + 0.01)
    assert not floorplan.within(plan, plan.area - 0.01)


# the block's plan from the committed schematic

@pytest.fixture(scope="module")
def plans():
    text = SCHEMATIC.read_text()
    return floorplan.block_plan(text, None), floorplan.block_plan(text, sizing.BIAS_TRIM_BOX)


def test_block_plan_with_the_bias_at_budget_is_within_the_floorplan_budget(plans):
    budget, _ = plans
    assert budget.place("bias_trim").width * budget.place("bias_trim").height == pytest.approx(3500.0)
    assert budget.area <= 22400.0


def test_the_tiles_alone_are_smaller_than_the_plan(plans):
    for plan in plans:
        assert plan.tiles_area < plan.area
        assert plan.tiles_width < plan.width and plan.tiles_height < plan.height


def test_block_plan_places_every_tile_once(plans):
    budget, drawn = plans
    names = [place.name for place in budget.places]
    assert sorted(names) == sorted(["bias_trim", "node_a", "node_b", "mim_array", "divider",
                                    "Gm_in", "Gm_q", "Gm_1", "Gm_fb"])
    # the same tiles with the drawn bias cell, which is taller than the budget's
    assert drawn.place("bias_trim").height > budget.place("bias_trim").height
    assert drawn.area > budget.area


def test_a_schematic_without_a_divider_is_refused():
    text = "\n".join(line for line in SCHEMATIC.read_text().splitlines() if not line.startswith("XDIV"))
    with pytest.raises(PlanError, match="divider"):
        floorplan.block_plan(text, None)


def test_cli_prints_both_boxes_and_the_tiles_alone(capsys):
    assert cli.main(["floorplan"]) == 0
    out = capsys.readouterr().out
    for phrase in ("bias cell at its budget", "bias cell as drawn", "tiles alone", "against 22,400 um2, met"):
        assert phrase in out


def test_a_block_port_on_one_tile_takes_a_track_unless_it_leaves_downward():
    top = [Outline("top", 10.0, 5.0, ("P", "Q"))]
    middle = [[Outline("middle", 10.0, 20.0, ("R",))]]
    bottom = [Outline("bottom", 10.0, 5.0, ("T",))]
    plan = floorplan.plan(top, middle, bottom, ports=("P", "T"))
    # P is a port on the top row, Q is on one tile and no port, T leaves the bottom row downward
    assert [c.nets for c in plan.channels] == [[], ["P"]]
