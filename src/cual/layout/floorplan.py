"""The block's floorplan: each tile's place, the tracks of the nets between columns, and the block's ring."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

from cual.layout import magic, tiles

# Rules in um
IMPLANT = tiles.IMPLANT / 1000
TAP = tiles.TAP / 1000
# a transconductor's units share a ring side, so each adds its height less the side and both implants
SHARED_SIDE = TAP + 2 * IMPLANT
# neighbouring tiles overlap by their implants, so that their rings touch
ABUT = 2 * IMPLANT
# stacks of different nets in one column keep their buses' ends a metal3 space apart
STACK_GAP = 0.3
# the MIM's bottom plates keep unrelated metal3 1.2 um away (capm.2b, capm.11)
MIM_GAP = 1.2
TRACK = tiles.TRACK / 1000
BUS = tiles.BUS / 1000
CHANNEL_MARGIN = 0.3
LANE_MARGIN = 0.3
# the block's p-tap ring, its diffusion 0.3 um from the tiles' boxes (so clear of their rings) and its implant
RING = 0.3 + TAP + IMPLANT
PLAN_BUDGET = 22400.0
BIAS_BUDGET = 3500.0

RAIL = "VSS"


class PlanError(ValueError):
    """A tile without a usable size, or tiles that the plan cannot join."""


@dataclass(frozen=True)
class Outline:
    """A tile's box in um and the block's nets on its ports."""
    name: str
    width: float
    height: float
    nets: tuple[str, ...] = ()

    def __post_init__(self):
        for side in ("width", "height"):
            value = getattr(self, side)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise PlanError(f"tile {self.name}: {side} {value!r} is not a positive size in um")

    @property
    def area(self) -> float:
        return self.width * self.height


def stack(unit: Outline, count: int, name: str, nets: tuple[str, ...]) -> Outline:
    """count units of one transconductor in a column, on shared ring sides."""
    if count < 1:
        raise PlanError(f"{name}: {count} units")
    height = count * unit.height - (count - 1) * SHARED_SIDE
    return Outline(name, unit.width, round(height, 4), nets)


def column(outlines: list[Outline], gap: float = STACK_GAP) -> tuple[float, float]:
    """Width and height of tiles stacked in one column, a gap between neighbours."""
    if not outlines:
        raise PlanError("an empty column")
    names = [outline.name for outline in outlines]
    if len(set(names)) != len(names):
        raise PlanError(f"a column holds a tile twice: {names}")
    return max(o.width for o in outlines), sum(o.height for o in outlines) + gap * (len(outlines) - 1)


def row(outlines: list[Outline], overlap: float = ABUT) -> tuple[float, float]:
    """Width and height of tiles side by side, neighbours overlapping by their implants."""
    if not outlines:
        raise PlanError("an empty row")
    return sum(o.width for o in outlines) - overlap * (len(outlines) - 1), max(o.height for o in outlines)


@dataclass
class Place:
    name: str
    x: float
    y: float
    width: float
    height: float

    @property
    def top(self) -> float:
        return self.y + self.height

    @property
    def right(self) -> float:
        return self.x + self.width


@dataclass
class Channel:
    name: str
    y: float
    nets: list[str] = field(default_factory=list)

    @property
    def height(self) -> float:
        return len(self.nets) * TRACK + 2 * CHANNEL_MARGIN if self.nets else 0.0


@dataclass
class Lane:
    """Metal3 tracks between two columns, from the lower channel to the upper one."""
    beside: str
    nets: list[str]
    x: float = 0.0

    @property
    def width(self) -> float:
        return len(self.nets) * BUS + 2 * LANE_MARGIN


@dataclass
class Plan:
    places: list[Place]
    channels: list[Channel]
    lanes: list[Lane]
    width: float
    height: float
    tiles_width: float
    tiles_height: float

    @property
    def area(self) -> float:
        return self.width * self.height

    @property
    def tiles_area(self) -> float:
        """The box of the tiles alone, without the ring, the channels and the lanes."""
        return self.tiles_width * self.tiles_height

    def place(self, name: str) -> Place:
        for place in self.places:
            if place.name == name:
                return place
        raise KeyError(name)


# Which channels each tile reaches: "lower" lies below the columns, "upper" above them.

def _reach(top: list[Outline], columns: list[list[Outline]], bottom: list[Outline]) -> dict[str, set[str]]:
    reach = {outline.name: {"upper"} for outline in top}
    reach.update({outline.name: {"lower"} for outline in bottom})
    for tiles_in_column in columns:
        if len(tiles_in_column) == 1:
            # alone in its column, its buses run on through the free space to both channels
            reach[tiles_in_column[0].name] = {"lower", "upper"}
            continue
        for index, outline in enumerate(tiles_in_column):
            reach[outline.name] = ({"lower"} if index == 0 else set()) | \
                ({"upper"} if index == len(tiles_in_column) - 1 else set())
    return reach


def _connected(members: list[str], reach: dict[str, set[str]], channels: set[str], lane: bool) -> bool:
    """Whether tracks in the given channels (and a lane joining them) join every member."""
    groups = {name: {name} for name in members}

    def join(a: str, b: str) -> None:
        merged = groups[a] | groups[b]
        for name in merged:
            groups[name] = merged

    for channel in channels:
        inside = [name for name in members if channel in reach[name]]
        for name in inside[1:]:
            join(inside[0], name)
    if lane and len(channels) == 2:
        lower = [name for name in members if "lower" in reach[name]]
        upper = [name for name in members if "upper" in reach[name]]
        if lower and upper:
            join(lower[0], upper[0])
    return all(groups[name] == groups[members[0]] for name in members)


def route(top: list[Outline], columns: list[list[Outline]], bottom: list[Outline], ports: tuple[str, ...] = ()
          ) -> tuple[dict[str, list[str]], dict[str, list[str]]]:
    """The nets on each channel's tracks, and the nets that need a lane beside each stack.

    A net takes the fewest channels that join its tiles, the lower one first. A block port on one tile
    takes a track to the block's edge, unless the tile is in the bottom row, where it leaves downward."""
    reach = _reach(top, columns, bottom)
    every = top + [outline for stack_ in columns for outline in stack_] + bottom
    carriers: dict[str, list[str]] = {}
    for outline in every:
        for net in dict.fromkeys(outline.nets):
            if net != RAIL:
                carriers.setdefault(net, []).append(outline.name)
    bottom_names = {outline.name for outline in bottom}

    tracks: dict[str, list[str]] = {"lower": [], "upper": []}
    lanes: dict[str, list[str]] = {}
    for net, members in carriers.items():
        stranded = [name for name in members if not reach[name]]
        if stranded:
            raise PlanError(f"net {net}: {', '.join(stranded)} reaches no channel")
        chosen = None
        for option in ({"lower"}, {"upper"}, {"lower", "upper"}):
            if _connected(members, reach, option, lane=False):
                chosen = option
                break
        if chosen is None:
            chosen = {"lower", "upper"}
            # the stacks that reach only the upper channel are joined to the lower one by a lane
            for name in members:
                if reach[name] == {"upper"}:
                    lanes.setdefault(name, []).append(net)
            if not _connected(members, reach, chosen, lane=True):
                raise PlanError(f"net {net}: its tiles cannot be joined")
        if len(members) == 1:
            # a block port leaves by a track to the block's edge, or downward from a bottom tile
            only = members[0]
            chosen = {sorted(reach[only])[0]} if net in ports and only not in bottom_names else set()
        for channel in ("lower", "upper"):
            if channel in chosen:
                tracks[channel].append(net)
    return tracks, lanes


def _middle(columns: list[list[Outline]], lanes: dict[str, Lane], height: float) -> tuple[list[Place], float]:
    """The columns from x = 0, the lowest stack of each on the row's floor and the highest under its
    ceiling; the row's width with its lanes."""
    places, x, right = [], 0.0, 0.0
    for index, stack_ in enumerate(columns):
        width, _ = column(stack_)
        lane = next((lanes[o.name] for o in stack_ if o.name in lanes), None)
        if lane:
            # the lane stands between this column and the one before, whose rings no longer touch
            lane.x = x + (ABUT if index else 0.0)
            x = lane.x + lane.width
        y = 0.0
        for position, outline in enumerate(stack_):
            if position == len(stack_) - 1 and position > 0:
                y = height - outline.height
            places.append(Place(outline.name, x, y, outline.width, outline.height))
            y += outline.height + STACK_GAP
        right = x + width
        x = right - ABUT
    return places, right


def plan(top: list[Outline], columns: list[list[Outline]], bottom: list[Outline], ports: tuple[str, ...] = ()
         ) -> Plan:
    """Place the three rows from the bottom up inside the block's ring."""
    names = [o.name for o in top + [t for c in columns for t in c] + bottom]
    if len(set(names)) != len(names):
        raise PlanError(f"a tile is placed twice: {sorted(n for n in names if names.count(n) > 1)}")
    if not columns:
        raise PlanError("no columns")
    tracks, lane_nets = route(top, columns, bottom, ports)
    lanes = {name: Lane(name, nets) for name, nets in lane_nets.items()}
    lower, upper = Channel("lower", 0.0, tracks["lower"]), Channel("upper", 0.0, tracks["upper"])

    middle_height = max(column(stack_)[1] for stack_ in columns)
    middle, middle_width = _middle(columns, lanes, middle_height)
    bare_width = _middle(columns, {}, middle_height)[1]
    top_width = sum(o.width for o in top) + MIM_GAP * (len(top) - 1) if top else 0.0
    top_height = max((o.height for o in top), default=0.0)
    bottom_width, bottom_height = row(bottom) if bottom else (0.0, 0.0)

    places: list[Place] = []
    x = RING
    for outline in bottom:
        places.append(Place(outline.name, x, RING, outline.width, outline.height))
        x += outline.width - ABUT
    lower.y = RING + bottom_height
    middle_y = lower.y + lower.height
    for place in middle:
        places.append(Place(place.name, place.x + RING, place.y + middle_y, place.width, place.height))
    for lane in lanes.values():
        lane.x += RING
    upper.y = middle_y + middle_height
    x = RING
    for outline in top:
        places.append(Place(outline.name, x, upper.y + upper.height, outline.width, outline.height))
        x += outline.width + MIM_GAP

    width = max(middle_width, top_width, bottom_width) + 2 * RING
    height = upper.y + upper.height + top_height + RING
    result = Plan(places, [lower, upper], list(lanes.values()), width, height,
                  max(bare_width, top_width, bottom_width), bottom_height + middle_height + top_height)
    _no_overlap(result)
    return result


def _no_overlap(plan_: Plan) -> None:
    for index, a in enumerate(plan_.places):
        if a.right > plan_.width - RING + 1e-9 or a.top > plan_.height - RING + 1e-9:
            raise PlanError(f"{a.name} lies outside the ring")
        for b in plan_.places[index + 1:]:
            if a.x < b.right - ABUT - 1e-9 and b.x < a.right - ABUT - 1e-9 and \
                    a.y < b.top - 1e-9 and b.y < a.top - 1e-9:
                raise PlanError(f"{a.name} and {b.name} overlap")


# The block's tiles from its schematic

# each transconductor by the bias line that feeds it
TRANSCONDUCTORS = {"IBIN": "Gm_in", "IBQ": "Gm_q", "IB1": "Gm_1", "IBFB": "Gm_fb"}
# the middle row's columns, left to right, each from the bottom up
COLUMNS = [["node_a"], ["Gm_fb"], ["Gm_in", "Gm_q"], ["Gm_1"], ["node_b"]]
TOP = ["mim_array", "divider"]


def instances(schematic: str) -> tuple[tuple[str, ...], list[tuple[str, str, list[str]]]]:
    """The biquad's ports but the rail, and its instances as (name, subcircuit, nets)."""
    ports, devices = magic.netlist_devices(schematic, "biquad")
    return tuple(port for port in ports if port != RAIL), [(name, model, nodes) for name, model, nodes, _ in devices]


def block_outlines(schematic: str, bias_box: tuple[float, float] | None
                   ) -> tuple[list[Outline], list[list[Outline]], list[Outline], tuple[str, ...]]:
    """The three rows of the design point's tiles and the block's ports. The bias cell is at bias_box,
    or at its budget and as wide as the rows above it when bias_box is None."""
    drawn = tiles.block_tiles(schematic)

    def size(name: str) -> tuple[float, float]:
        if name not in drawn:
            raise PlanError(f"the tile generator draws no {name}")
        x1, y1, x2, y2 = drawn[name].box
        return (x2 - x1) / 1000, (y2 - y1) / 1000

    units: dict[str, list[list[str]]] = {}
    nets: dict[str, tuple[str, ...]] = {}
    ports, placed = instances(schematic)
    for name, model, nodes in placed:
        if model == "gm_core":
            if nodes[-1] not in TRANSCONDUCTORS:
                raise PlanError(f"{name}: no column for a unit biased from {nodes[-1]}")
            units.setdefault(TRANSCONDUCTORS[nodes[-1]], []).append(nodes)
        else:
            nets[model] = tuple(nodes)
    for model in ("node_a", "node_b", "mim_array", "divider", "bias_trim"):
        if model not in nets:
            raise PlanError(f"the biquad has no {model}")

    def outline(name: str) -> Outline:
        if name in units:
            joined = tuple(dict.fromkeys(net for nodes in units[name] for net in nodes))
            return stack(Outline("gm_core", *size("gm_core")), len(units[name]), name, joined)
        if name not in nets:
            raise PlanError(f"the biquad has no {name}")
        return Outline(name, *size(name), nets[name])

    columns = [[outline(name) for name in names] for names in COLUMNS]
    top = [outline(name) for name in TOP]
    if bias_box is None:
        # the routing does not depend on the bias cell's size, so a first plan gives the width
        first = plan(top, columns, [Outline("bias_trim", 1.0, 1.0, nets["bias_trim"])], ports)
        width = first.width - 2 * RING
        bias_box = (width, BIAS_BUDGET / width)
    return top, columns, [Outline("bias_trim", bias_box[0], bias_box[1], nets["bias_trim"])], ports


def block_plan(schematic: str, bias_box: tuple[float, float] | None) -> Plan:
    return plan(*block_outlines(schematic, bias_box))


def within(plan_: Plan, budget: float = PLAN_BUDGET) -> bool:
    return plan_.area <= budget


def table(plan_: Plan) -> str:
    lines = [f"{'tile':<12} {'x':>8} {'y':>8} {'width':>8} {'height':>8}"]
    for place in plan_.places:
        lines.append(f"{place.name:<12} {place.x:8.3f} {place.y:8.3f} {place.width:8.3f} {place.height:8.3f}")
    for channel in plan_.channels:
        lines.append(f"channel {channel.name} at y {channel.y:.3f} um, {channel.height:.3f} um, "
                     f"metal2 tracks {' '.join(channel.nets) or 'none'}")
    for lane in plan_.lanes:
        lines.append(f"lane beside {lane.beside} at x {lane.x:.3f} um, {lane.width:.3f} um, "
                     f"metal3 tracks {' '.join(lane.nets)}")
    return "\n".join(lines)
