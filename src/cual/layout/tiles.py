"""The block's tiles, placed from the design point: gm_core, the node loads, and gm_ota from both.

Every coordinate is computed here, in nm on the 5 nm grid, and written as calls to the procedures
of tiles.tcl. A tile's box is therefore known before Magic runs: it is the outer edge of the tile's
substrate ring ("Cual architecture", Layout).

Devices that share a net share diffusion. A row is a run of fingers whose terminals are merged
where neighbours share a net; each terminal is a contact column strapped on metal1, each row's nets
run on metal2 tracks over the diffusion, and nets that join rows run on vertical metal3 buses.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from cual.layout import magic

# Rules in nm, from the kit's generator and its rule tables
GRID = 5
COLUMN = 290          # contact column with its gaps to the gates on either side (170 + 2 * 60)
DIFF_SPACE = 270      # between two diffusions
POLY_EXT = 130        # poly beyond the diffusion on the far side
# gate contact centre beyond the diffusion, gate head, and diffusion to diffusion across a shared
# gate bar; a pfet's poly contact keeps 235 from its diffusion, an nfet's 190
PAD = {"n": 275, "p": 320}
HEAD = {"n": 440, "p": 485}
BAR_GAP = {"n": 550, "p": 640}
TRACK = 440           # metal2 track pitch
TRACK_HALF = 150
TRACK_END = 190       # a track beyond its last via
FIRST_TRACK = 165     # the nearest source or drain track to the gate side, inside the diffusion
LAST_TRACK = 130      # the farthest track inside the diffusion, from its far edge
BAND_GAP = 210        # from a gate band's poly to the next row's poly
BUS = 700             # metal3 bus pitch
BUS_HALF = 200
TAP = 500             # ring width
IMPLANT = 125         # the ring's implant beyond its diffusion, the edge of the drawn box
RING_MARGIN = 400     # ring to the nearest device
WELL_ENCLOSURE = 180  # nwell beyond its tap ring
WELL_GAP = 340        # nwell to the nearest nfet diffusion or substrate tap (difftap.9)
RES_GAP = 1500        # resistor body to the nearest diffusion
MIN_W = 420           # the narrowest finger the kit's nfet_01v8 and pfet_01v8 models take
RES_EDGE = 300        # the resistor's drawn end to the ring, beyond the ring margin
RES_HEADS = 4160      # the generator's res_high_po_0p35: drawn length l plus this


def snap(nm: float) -> int:
    return int(round(nm / GRID)) * GRID


def nm(um: float) -> int:
    return snap(um * 1000.0)


@dataclass(frozen=True)
class Finger:
    """One gate: its terminals, gate net, length and width, and the device it belongs to."""
    left: str
    gate: str
    right: str
    l: int
    w: int
    device: str

    def flipped(self) -> "Finger":
        return Finger(self.right, self.gate, self.left, self.l, self.w, self.device)


@dataclass
class Strip:
    """A continuous diffusion: terminals t0..tn and the gates between them."""
    terminals: list[str]
    fingers: list[Finger]

    def width(self) -> int:
        return COLUMN * len(self.terminals) + sum(f.l for f in self.fingers)

    def mirrored(self) -> "Strip":
        return Strip(self.terminals[::-1], [f.flipped() for f in self.fingers[::-1]])


def strips(fingers: list[Finger]) -> list[Strip]:
    """Merge neighbours that share a terminal net into one diffusion; break elsewhere."""
    out: list[Strip] = []
    for index, finger in enumerate(fingers):
        current = out[-1] if out else None
        if current and current.fingers[-1].w == finger.w and current.terminals[-1] in (finger.left, finger.right):
            if current.terminals[-1] != finger.left:
                finger = finger.flipped()
            current.fingers.append(finger)
            current.terminals.append(finger.right)
            continue
        # a new strip: its right terminal faces the next finger where they share one
        following = fingers[index + 1] if index + 1 < len(fingers) else None
        if following and finger.left in (following.left, following.right) \
                and finger.right not in (following.left, following.right):
            finger = finger.flipped()
        out.append(Strip([finger.left, finger.right], [finger]))
    return out


def row_width(row: list[Strip]) -> int:
    return sum(strip.width() for strip in row) + DIFF_SPACE * (len(row) - 1)


@dataclass
class Row:
    """Placed row: strips from x, diffusion from y to y + w, gates up or down."""
    strips: list[Strip]
    w: int
    kind: str            # n or p
    up: bool
    x: int = 0
    y: int = 0
    sd_tracks: dict[str, int] = field(default_factory=dict)
    gate_tracks: dict[str, int] = field(default_factory=dict)
    bar: bool = False
    contacts: bool = True
    shared: bool = False     # its gate bar is shared with the row above
    gate_order: list[str] | None = None   # the array's gate tracks, the same in every row
    sd_depth: int = 0                     # the most source and drain tracks of the array's rows

    @property
    def gate_nets(self) -> list[str]:
        if self.gate_order:
            return list(self.gate_order)
        nets: list[str] = []
        for strip in self.strips:
            for finger in strip.fingers:
                if finger.gate not in nets:
                    nets.append(finger.gate)
        return nets

    @property
    def sd_nets(self) -> list[str]:
        nets: list[str] = []
        for strip in self.strips:
            for net in strip.terminals:
                if net not in nets:
                    nets.append(net)
        return nets

    def width(self) -> int:
        return row_width(self.strips)

    def positions(self):
        """Terminal columns as (net, x) and gates as (finger, x) from the row's left end."""
        columns, gates = [], []
        x = self.x
        for strip in self.strips:
            cx = x + COLUMN // 2
            columns.append((strip.terminals[0], cx))
            for finger, net in zip(strip.fingers, strip.terminals[1:]):
                gx = cx + COLUMN // 2 + finger.l // 2
                gates.append((finger, gx))
                cx = gx + finger.l // 2 + COLUMN // 2
                columns.append((net, cx))
            x += strip.width() + DIFF_SPACE
        return columns, gates

    def strip_spans(self):
        spans = []
        x = self.x
        for strip in self.strips:
            spans.append((x, x + strip.width()))
            x += strip.width() + DIFF_SPACE
        return spans

    # vertical geometry, gate side and far side
    @property
    def gate_edge(self) -> int:
        return self.y + self.w if self.up else self.y

    @property
    def far_edge(self) -> int:
        return self.y if self.up else self.y + self.w

    def toward_gate(self, distance: int) -> int:
        return self.gate_edge + distance if self.up else self.gate_edge - distance

    def toward_far(self, distance: int) -> int:
        """From the gate edge into the diffusion and beyond its far edge."""
        return self.gate_edge - distance if self.up else self.gate_edge + distance

    def assign_sd_tracks(self) -> None:
        self.sd_tracks = {net: self.toward_far(FIRST_TRACK + i * TRACK) for i, net in enumerate(self.sd_nets)}

    def far_extent(self) -> int:
        """How far the row's poly and metal reach beyond its far diffusion edge; an array's rows
        all reach as far as its deepest, so that they stand on one pitch."""
        tracks = max(len(self.sd_nets), self.sd_depth)
        deepest = FIRST_TRACK + (tracks - 1) * TRACK + LAST_TRACK
        return max(POLY_EXT, deepest - self.w + TRACK_HALF - LAST_TRACK)

    def band(self) -> int:
        """How far the gate band reaches beyond the gate-side diffusion edge."""
        return max(HEAD[self.kind], PAD[self.kind] + (len(self.gate_nets) - 1) * TRACK + TRACK_HALF)


def fold(sequence: list[Finger], per_row: int) -> list[list[Finger]]:
    return [sequence[i:i + per_row] for i in range(0, len(sequence), per_row)]


def per_row_for(sequence: list[Finger], limit: int) -> int:
    """The most fingers a row holds within limit, all merged, balanced over the rows."""
    most = 1
    for count in range(1, len(sequence) + 1):
        if row_width(strips(sequence[:count])) <= limit:
            most = count
    rows = math.ceil(len(sequence) / most)
    return math.ceil(len(sequence) / rows)


def interleave(groups: list[list[Finger]], unit: int = 2) -> list[Finger]:
    """Take units of each group in turn, the group with most left first."""
    pools = [list(group) for group in groups]
    out: list[Finger] = []
    while any(pools):
        pools_sorted = sorted(range(len(pools)), key=lambda i: (-len(pools[i]), i))
        for i in pools_sorted:
            if pools[i]:
                out += pools[i][:unit]
                del pools[i][:unit]
    return out


def halves(fingers: list[Finger]) -> tuple[dict[str, list[Finger]], list[Finger]]:
    """Half of each device's fingers, by device, for the first half of a 180-degree symmetric
    array, and the odd finger that each device of odd count leaves for the middle row."""
    by_device: dict[str, list[Finger]] = {}
    for finger in fingers:
        by_device.setdefault(finger.device, []).append(finger)
    half, middle = {}, []
    for device, items in by_device.items():
        half[device] = items[:len(items) // 2]
        if len(items) % 2:
            middle.append(items[-1])
    return half, middle


def split(device: str, left: str, gate: str, right: str, w_total: float, l: float, nf: int) -> list[Finger]:
    """A schematic device as its fingers. Fingers keep the schematic's width: the kit's models are
    binned by width, so a mirror drawn at other widths would change its ratio."""
    w = nm(w_total / nf)
    return [Finger(left, gate, right, nm(l), w, device) for _ in range(nf)]


# Arrays: rows stacked with 180-degree symmetry

@dataclass
class Array:
    groups: list[list[Row]]      # rows placed together: a double shares its gate bar
    bar: bool

    @property
    def rows(self) -> list[Row]:
        return [row for group in self.groups for row in group]


def with_dummies(row: list[Strip]) -> list[Strip]:
    """A dummy finger at each end, every terminal on the row's end net, so it is shorted."""
    first, last = row[0], row[-1]
    left = Finger(first.terminals[0], first.terminals[0], first.terminals[0],
                  first.fingers[0].l, first.fingers[0].w, "DUMMY")
    right = Finger(last.terminals[-1], last.terminals[-1], last.terminals[-1],
                   last.fingers[-1].l, last.fingers[-1].w, "DUMMY")
    row = [Strip(list(strip.terminals), list(strip.fingers)) for strip in row]
    row[0] = Strip([left.left] + row[0].terminals, [left] + row[0].fingers)
    row[-1] = Strip(row[-1].terminals + [right.right], row[-1].fingers + [right])
    return row


def symmetric_array(first_half: list[Finger], middle: list[Finger], kind: str, limit: int, bar: bool,
                    dummies: bool = False, inner: list[Finger] | None = None) -> Array:
    """Rows of the first half, a middle row of the odd fingers, then the first half's rows turned
    by 180 degrees, so that each device with an even count has its centroid on the array's
    centre. Fingers of another width in inner stand at the centre as rows and their turned copies.
    Rows of gate contacts keep one set of gate tracks, so every row has the same height."""
    inner = inner or []
    if bar and inner:
        raise magic.LayoutError("a gate bar array takes no inner rows")
    sample = (first_half or middle or inner)[0]
    spare = 2 * (COLUMN + sample.l) if dummies else 0

    def rows_for(fingers: list[Finger]) -> list[list[Strip]]:
        if not fingers:
            return []
        rows = [strips(chunk) for chunk in fold(fingers, per_row_for(fingers, limit - spare))]
        rows = [with_dummies(row) for row in rows] if dummies else rows
        for row in rows:
            if row_width(row) > limit:
                raise magic.LayoutError(f"a row of {sum(len(s.fingers) for s in row)} fingers is wider "
                                        f"than {limit} nm")
        return rows

    def turned(rows: list[list[Strip]]) -> list[list[Strip]]:
        return [[strip.mirrored() for strip in row[::-1]] for row in rows[::-1]]

    lower, inside = rows_for(first_half), rows_for(inner)
    # the odd fingers in one middle row, or folded where they do not fit
    centre = rows_for(middle)
    upper = turned(lower)

    def rows_of(items: list[list[Strip]]) -> list[Row]:
        return [Row(row, row[0].fingers[0].w, kind, True, bar=bar) for row in items]

    lower_rows = rows_of(lower) + rows_of(inside)
    centre_rows = rows_of(centre)
    upper_rows = rows_of(turned(inside)) + rows_of(upper)
    depth = max(len(row.sd_nets) for row in lower_rows + centre_rows + upper_rows)
    for row in lower_rows + centre_rows + upper_rows:
        row.sd_depth = depth
    if bar:
        groups = [lower_rows[i:i + 2] for i in range(0, len(lower_rows), 2)]
        groups += [[row] for row in centre_rows]
        groups += _mirror_groups(upper_rows, len(lower_rows))
    else:
        groups = [[row] for row in lower_rows + centre_rows + upper_rows]
        order: list[str] = []
        for group in groups:
            for net in group[0].gate_nets:
                if net not in order:
                    order.append(net)
        for group in groups:
            group[0].gate_order = order
    return Array(groups, bar)


def _mirror_groups(rows: list[Row], count: int) -> list[list[Row]]:
    """The upper half's rows grouped as the lower half's, turned over: a lower single row at the
    end becomes the upper half's first."""
    groups = []
    index = 0
    if count % 2:
        groups.append(rows[:1])
        index = 1
    while index < len(rows):
        groups.append(rows[index:index + 2])
        index += 2
    return groups


# Tiles

RAILS = {"n": "VSS", "p": "VDD"}


def _preamble(header: str) -> list[str]:
    return [f"# {header}", "", "# The procedures come from the package's tile library, whose path cual sets.",
            f"source $env({magic.LIBRARY_VARIABLE})", ""]


def _closing(name: str) -> list[str]:
    return ["", f"report_drc {name}", f"finish_tile {name}", f"gds write {name}", "quit -noprompt"]


@dataclass
class Tile:
    name: str
    ports: list[str]
    box: tuple[int, int, int, int]
    buses: dict[str, int]
    body: list[str]              # the drawing, after start_tile
    header: str = ""

    @property
    def height(self) -> int:
        return self.box[3] - IMPLANT

    @property
    def width(self) -> int:
        return self.box[2] - IMPLANT

    @property
    def script(self) -> str:
        """A whole script that draws the tile alone and writes its GDS."""
        return "\n".join(_preamble(self.header) + [f"start_tile {self.name}"] + self.body
                         + _closing(self.name)) + "\n"

    @property
    def area_um2(self) -> float:
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1) / 1e6


@dataclass
class Resistor:
    l: int
    left: str
    right: str
    x: int = 0          # centre
    y: int = 0

    def length(self) -> int:
        return self.l + RES_HEADS

    def pads(self) -> list[tuple[str, int, int]]:
        offset = self.l // 2 + 1000
        return [(self.left, self.x - offset, self.y), (self.right, self.x + offset, self.y)]


class Builder:
    """Stacks rows from the bottom up inside a ring, then draws them with their tracks and buses.

    Coordinates start at the outer corner of the substrate ring, so a tile's box is that of the ring
    and its implant, (-IMPLANT, -IMPLANT, W + IMPLANT, H + IMPLANT)."""

    def __init__(self, name: str, ports: list[str], outer_width: int, port_buses: list[str],
                 bus_x: dict[str, int] | None = None, well: bool = False, reserved: tuple[int, ...] = ()):
        self.name = name
        self.ports = ports
        self.outer_width = outer_width
        # nfet rows keep the ring margin; pfet rows sit inside an nwell with its own tap ring
        self.nfet_side = TAP + RING_MARGIN
        self.well_side = TAP + WELL_GAP + WELL_ENCLOSURE + TAP + RING_MARGIN
        self.left = self.nfet_side
        self.right = outer_width - self.nfet_side
        if well and self.right - self.left <= 2 * (self.well_side - self.nfet_side):
            raise magic.LayoutError(f"{name}: {outer_width} nm leaves no room inside the nwell")
        self.rows: list[Row] = []
        self.cursor = TAP + RING_MARGIN
        self.wells: list[tuple[int, int, int, int]] = []   # first row, last row, well bottom and top
        self.port_buses = port_buses
        self.bus_x = dict(bus_x or {})
        self.reserved = set(reserved)
        self.resistors: list[Resistor] = []
        self._well_start = None

    @property
    def content_width(self) -> int:
        return self.right - self.left

    def _centre(self, row: Row) -> None:
        row.x = self.left + snap((self.content_width - row.width()) / 2)

    def _space(self) -> int:
        return BAND_GAP if self.rows or self.resistors else 0

    def add_single(self, row: Row, x: int | None = None) -> None:
        row.up = True
        if x is None:
            self._centre(row)
        else:
            row.x = x
        row.y = snap(self.cursor + self._space() + row.far_extent())
        row.assign_sd_tracks()
        row.gate_tracks = {net: row.gate_edge + PAD[row.kind] + i * TRACK for i, net in enumerate(row.gate_nets)}
        self.rows.append(row)
        self.cursor = row.y + row.w + row.band()

    def add_double(self, lower: Row, upper: Row) -> None:
        lower.up, upper.up = True, False
        self._centre(lower)
        self._centre(upper)
        lower.y = snap(self.cursor + self._space() + lower.far_extent())
        upper.y = lower.y + lower.w + BAR_GAP[lower.kind]
        for row in (lower, upper):
            row.assign_sd_tracks()
        net = lower.gate_nets[0]
        if lower.gate_nets != [net] or upper.gate_nets != [net]:
            raise magic.LayoutError(f"{self.name}: a shared gate bar needs one gate net, "
                                    f"the rows have {lower.gate_nets} and {upper.gate_nets}")
        lower.gate_tracks = {net: lower.y + lower.w + BAR_GAP[lower.kind] // 2}
        lower.shared = True
        upper.gate_tracks = {}
        upper.contacts = False
        self.rows += [lower, upper]
        self.cursor = upper.y + upper.w + upper.far_extent()

    def add_array(self, array: Array) -> None:
        for group in array.groups:
            if len(group) == 2:
                self.add_double(*group)
            else:
                self.add_single(group[0])

    def add_resistor(self, resistor: Resistor, x: int, row: Row) -> None:
        """The resistor beside a row, on the row's diffusion centre line."""
        resistor.x = x + resistor.length() // 2
        resistor.y = row.y + row.w // 2
        self.resistors.append(resistor)

    def begin_well(self) -> None:
        self.left, self.right = self.well_side, self.outer_width - self.well_side
        self.cursor += WELL_GAP
        well_bottom = self.cursor
        self.cursor += WELL_ENCLOSURE + TAP + RING_MARGIN
        self._well_start = (len(self.rows), well_bottom)

    def end_well(self) -> None:
        first, bottom = self._well_start
        self.cursor += RING_MARGIN + TAP + WELL_ENCLOSURE
        self.wells.append((first, len(self.rows), bottom, self.cursor))
        self.cursor += WELL_GAP
        self.left, self.right = self.nfet_side, self.outer_width - self.nfet_side
        self._well_start = None

    # drawing

    def build(self, header: str, labels: bool = True, bare: str = "") -> Tile:
        height = snap(self.cursor + RING_MARGIN + TAP)
        box = (-IMPLANT, -IMPLANT, self.outer_width + IMPLANT, height + IMPLANT)
        lines = []
        tracks: list[tuple[str, int, list[int]]] = []     # net, y, and the x of each via on it

        well_x = (self.well_side - RING_MARGIN - TAP, self.outer_width - self.well_side + RING_MARGIN + TAP)
        rail_x = {"VSS": TAP // 2, "VDD": well_x[0] + TAP // 2}

        for row in self.rows:
            lines += self._row(row, tracks)
        for resistor in self.resistors:
            lines += self._resistor(resistor, tracks)

        buses = self._buses(tracks)
        lines.append("# tracks on metal2, out to their bus or rail")
        vias2 = []
        for net, y, xs in tracks:
            ends = list(xs)
            in_well = any(bottom < y < top for _, _, bottom, top in self.wells)
            if net in buses:
                ends.append(buses[net])
                vias2.append((buses[net], y))
            if net == "VDD" and in_well:
                ends.append(rail_x[net])
                lines.append(f"via1 {rail_x[net]} {y}")
            elif net in rail_x and net not in buses:
                ends.append(rail_x[net])
                lines.append(f"via1 {rail_x[net]} {y}")
            lines.append(f"rect m2 {min(ends) - TRACK_END} {y - TRACK_HALF} {max(ends) + TRACK_END} {y + TRACK_HALF}")
        lines.append("# buses on metal3")
        for net, x in buses.items():
            if net in self.port_buses:
                y1, y2 = 0, height
            else:
                ys = [y for bus_x, y in vias2 if bus_x == x]
                y1, y2 = min(ys) - BUS_HALF, max(ys) + BUS_HALF
            lines.append(f"rect m3 {x - BUS_HALF} {y1} {x + BUS_HALF} {y2}")
        for x, y in sorted(set(vias2)):
            lines.append(f"via2 {x} {y}")

        lines.append("# wells and rings")
        for first, last, bottom, top in self.wells:
            x1, x2 = well_x
            lines.append(f"rect nwell {x1 - WELL_ENCLOSURE} {bottom} {x2 + WELL_ENCLOSURE} {top}")
            lines.append(f"tap_ring {x1 + TAP} {bottom + WELL_ENCLOSURE + TAP} {x2 - TAP} "
                         f"{top - WELL_ENCLOSURE - TAP} {TAP} nsd nsc")
        lines.append(f"tap_ring {TAP} {TAP} {self.outer_width - TAP} {height - TAP} {TAP} psd psc {{{bare}}}")

        if labels:
            lines.append("# ports")
        for index, port in enumerate(self.ports if labels else [], start=1):
            if port == "VSS":
                lines.append(f"port_label VSS {index} m1 0 0 {TAP} {TAP}")
            else:
                if port not in buses:
                    raise magic.LayoutError(f"{self.name}: port {port} has no bus")
                x = buses[port]
                lines.append(f"port_label {port} {index} m3 {x - BUS_HALF} {height - 2 * BUS_HALF} "
                             f"{x + BUS_HALF} {height}")
        return Tile(self.name, self.ports, box, buses, lines, header)

    def _buses(self, tracks) -> dict[str, int]:
        """Ports get buses in their given order from the left, then every other net with more than
        one track, except VSS, whose tracks end on the ring."""
        rows_of: dict[str, set[int]] = {}
        for net, y, _ in tracks:
            rows_of.setdefault(net, set()).add(y)
        buses = {}
        slot = 0
        taken = set(self.bus_x.values()) | self.reserved

        def next_x() -> int:
            nonlocal slot
            while True:
                x = self.left + BUS_HALF + 150 + slot * BUS
                slot += 1
                if all(abs(x - other) >= BUS for other in taken):
                    taken.add(x)
                    return x

        for net in self.port_buses:
            buses[net] = self.bus_x[net] if net in self.bus_x else next_x()
        for net in sorted(rows_of):
            if net in buses or net == "VSS" or len(rows_of[net]) < 2:
                continue
            buses[net] = self.bus_x[net] if net in self.bus_x else next_x()
        for net, x in buses.items():
            if x + BUS_HALF > self.outer_width - TAP - RING_MARGIN:
                raise magic.LayoutError(f"{self.name}: bus {net} at {x} nm lies outside the tile")
        return buses

    def _row(self, row: Row, tracks) -> list[str]:
        diffusion = "ndiff" if row.kind == "n" else "pdiff"
        lines = [f"# row at {row.y}, {'gates up' if row.up else 'gates down'}"]
        y1, y2 = row.y, row.y + row.w
        for x1, x2 in row.strip_spans():
            lines.append(f"rect {diffusion} {x1} {y1} {x2} {y2}")
        columns, gates = row.positions()
        far_poly = row.far_edge - POLY_EXT if row.up else row.far_edge + POLY_EXT
        if row.bar and not row.up:
            gate_end = row.gate_edge - BAR_GAP[row.kind] // 2
        elif row.shared:
            gate_end = row.gate_edge + BAR_GAP[row.kind] // 2
        else:
            gate_end = row.toward_gate(HEAD[row.kind])
        for finger, gx in gates:
            half = finger.l // 2
            lines.append(f"rect poly {gx - half} {min(far_poly, gate_end)} {gx + half} {max(far_poly, gate_end)}")
        if row.bar and gates:
            left = gates[0][1] - gates[0][0].l // 2
            right = gates[-1][1] + gates[-1][0].l // 2
            if row.shared:
                # a shared bar: from this row's diffusion to the row above
                lines.append(f"rect poly {left} {row.gate_edge + 80} {right} {row.gate_edge + BAR_GAP[row.kind] - 80}")
            elif not row.up:
                lines.append(f"rect poly {left} {row.gate_edge - BAR_GAP[row.kind] + 80} {right} {row.gate_edge - 80}")
            else:
                lines.append(f"rect poly {left} {row.gate_edge + 80} {right} {row.gate_edge + HEAD[row.kind]}")

        # source and drain columns, strapped down to their tracks
        sd_xs: dict[str, list[int]] = {}
        for net, x in columns:
            lines.append(f"column {diffusion} {x} {y1} {y2}")
            track = row.sd_tracks[net]
            low, high = (track - 165, y1) if row.up else (y2, track + 165)
            if (row.up and track - 130 < y1) or (not row.up and track + 130 > y2):
                lines.append(f"rect m1 {x - 130} {min(low, high)} {x + 130} {max(low, high)}")
            lines.append(f"via1 {x} {track}")
            sd_xs.setdefault(net, []).append(x)
        for net, xs in sd_xs.items():
            tracks.append((net, row.sd_tracks[net], xs))

        # gate contacts and their straps up to the gate tracks
        if row.contacts:
            gate_xs: dict[str, list[int]] = {}
            for finger, gx in gates:
                half = min(finger.l // 2, 250)
                if row.bar:
                    pad_y = list(row.gate_tracks.values())[0]
                else:
                    pad_y = row.toward_gate(PAD[row.kind])
                lines.append(f"gate_contact {gx} {pad_y} {half}")
                track = row.gate_tracks[finger.gate]
                if track != pad_y:
                    lines.append(f"rect m1 {gx - 130} {min(pad_y, track) - 165} {gx + 130} {max(pad_y, track) + 165}")
                lines.append(f"via1 {gx} {track}")
                gate_xs.setdefault(finger.gate, []).append(gx)
            for net, xs in gate_xs.items():
                tracks.append((net, row.gate_tracks[net], xs))
        return lines

    def _resistor(self, resistor: Resistor, tracks) -> list[str]:
        half = resistor.length() // 2
        lines = [f"resistor XRS {resistor.l} {resistor.x - half} {resistor.y - 175}"]
        for net, x, y in resistor.pads():
            lines.append(f"rect m1 {x - 300} {y - 130} {x + 300} {y + 130}")
            lines.append(f"via1 {x} {y}")
            tracks.append((net, y, [x]))
        return lines


# The tiles, from the schematic's subcircuits

Device = tuple[str, str, list[str], dict]


def _fingers(device: Device) -> list[Finger]:
    name, model, nodes, parameters = device
    drain, gate, source, _ = nodes
    nf = int(parameters.get("nf", 1))
    return split(name, source, gate, drain, float(parameters["w"]), float(parameters["l"]), nf)


def _kind(device: Device) -> str:
    model = device[1]
    if model == magic.NFET:
        return "n"
    if model == magic.PFET:
        return "p"
    raise magic.LayoutError(f"{device[0]}: no tile rule for {model}")


def _by_name(devices: list[Device]) -> dict[str, Device]:
    return {device[0].upper(): device for device in devices}


def _need(devices: dict[str, Device], names: list[str], tile: str) -> list[Device]:
    missing = [name for name in names if name not in devices]
    if missing:
        raise magic.LayoutError(f"{tile}: the schematic has no {', '.join(missing)}")
    return [devices[name] for name in names]


def _bodies(devices: list[Device], tile: str) -> None:
    for device in devices:
        if device[1] == magic.RESISTOR:
            continue
        body = device[2][3]
        expected = RAILS[_kind(device)]
        if body != expected:
            raise magic.LayoutError(f"{tile}: {device[0]} has its body on {body}, the tile puts it on {expected}")


def pair_row(inp: list[Device], inn: list[Device]) -> Row:
    """ABBA in groups of four, with a dummy at each end that shares the end finger's source and has
    its gate on that source too, so that every terminal of the dummy is one net."""
    a = [finger for device in inp for finger in _fingers(device)]
    b = [finger for device in inn for finger in _fingers(device)]
    if not a or len(a) != len(b) or len(a) % 2:
        raise magic.LayoutError(f"the input pair has {len(a)} INP and {len(b)} INN fingers, "
                                "an equal and even number is needed")
    sequence = []
    for group in range(0, len(a), 2):
        sequence += [a[group], b[group], b[group + 1], a[group + 1]]
    end = a[0]
    dummy = Finger(end.left, end.left, end.left, end.l, end.w, "DUMMY")
    row = Row(strips([dummy] + sequence + [dummy]), end.w, "n", True)
    return row


def cmfb_sequence(devices: dict[str, list[Finger]]) -> list[Finger]:
    """MC1 MC2 MC4 MC3 in turn: VDD, CA, CMD, CB, VDD, so that every terminal is shared."""
    order = ["XMC1", "XMC2", "XMC4", "XMC3"]
    if sorted(devices) != sorted(order):
        raise magic.LayoutError(f"the common-mode pairs are {sorted(devices)}, the tile draws {order}")
    pools = {name: list(fingers) for name, fingers in devices.items()}
    out = []
    while any(pools.values()):
        for name in order:
            if pools[name]:
                out.append(pools[name].pop())
    return out


def cmfb_middle(fingers: list[Finger]) -> list[Finger]:
    """The odd fingers of the four CMFB devices as MC2 MC1 MC3 MC4: CMD, CA, VDD, CB, CMD, all
    shared, with MC1 and MC3 (the sensing gates) either side of the row's centre."""
    by_device = {finger.device: finger for finger in fingers}
    if not by_device:
        return []
    if sorted(by_device) != ["XMC1", "XMC2", "XMC3", "XMC4"]:
        raise magic.LayoutError(f"the common-mode pairs' odd fingers are {sorted(by_device)}, all four or none")
    return [by_device[name] for name in ("XMC2", "XMC1", "XMC3", "XMC4")]


def gm_core(devices: list[Device], header: str, outer_width: int | None = None, labels: bool = True) -> Tile:
    named = _by_name(devices)
    _bodies(devices, "gm_core")
    inp = [d for d in devices if d[1] == magic.NFET and d[2][1] == "INP"]
    inn = [d for d in devices if d[1] == magic.NFET and d[2][1] == "INN"]
    diode, tail_a, tail_b = _need(named, ["XMB", "XMTA", "XMTB"], "gm_core")
    resistors = [d for d in devices if d[1] == magic.RESISTOR]
    if len(resistors) != 1:
        raise magic.LayoutError(f"gm_core: {len(resistors)} degeneration resistors, one is drawn")
    resistor_device = resistors[0]

    pair = pair_row(inp, inn)
    tails = _fingers(tail_a) + _fingers(tail_b)
    diode_row = Row(strips(_fingers(diode)), nm(float(diode[3]["w"])), "n", True, bar=True)
    resistor = Resistor(nm(float(resistor_device[3]["l"])), resistor_device[2][0], resistor_device[2][1])

    content = max(pair.width(), diode_row.width() + RES_GAP + resistor.length() + RES_EDGE)
    width = outer_width or content + 2 * (TAP + RING_MARGIN)
    builder = Builder("gm_core", ["VSS", "INP", "INN", "OUTP", "OUTN", "IB"], width,
                      ["INP", "INN", "OUTP", "OUTN", "IB"])
    if builder.content_width < content:
        raise magic.LayoutError(f"gm_core: {width} nm is narrower than its pair row")
    half, middle = halves(tails)
    builder.add_array(symmetric_array(interleave(list(half.values())), middle, "n", builder.content_width,
                                      bar=True))
    # the diode, and the resistor beside it on the same centre line
    left = builder.left + snap((builder.content_width - content) / 2) if content > pair.width() else builder.left
    builder.add_single(diode_row, x=left)
    builder.add_resistor(resistor, builder.right - resistor.length() - RES_EDGE, diode_row)
    for net, x, _ in resistor.pads():
        builder.bus_x[net] = x
    builder.add_single(pair)
    # Units of one transconductor stack in a column on shared ring sides, so the ring's contacts run
    # only up its left and right sides and stop short of the tile's top and bottom.
    return builder.build(header, labels, bare="top bottom")


def node(name: str, devices: list[Device], header: str, outer_width: int,
         bus_x: dict[str, int] | None = None, reserved: tuple[int, ...] = (), labels: bool = True,
         bare: str = "") -> Tile:
    """A node's loads and common-mode loop: the nfets mirrored from IB, then the CMFB pairs, then
    the pfets in one nwell, an array for each gate net."""
    other = [d[0] for d in devices if d[1] not in (magic.NFET, magic.PFET)]
    if other:
        raise magic.LayoutError(f"{name}: no tile rule for {', '.join(other)}")
    _bodies(devices, name)
    nfets = [d for d in devices if d[1] == magic.NFET]
    tails = [f for d in nfets if d[2][1] == "IB" for f in _fingers(d)]
    cmfb = {d[0].upper(): _fingers(d) for d in nfets if d[2][1] != "IB"}
    pfets: dict[str, list[Finger]] = {}
    for device in devices:
        if device[1] == magic.PFET:
            pfets.setdefault(device[2][1], []).extend(_fingers(device))

    builder = Builder(name, ["VDD", "VSS", "OUTP", "OUTN", "VCM", "IB"], outer_width,
                      ["VDD", "OUTP", "OUTN", "VCM", "IB"], bus_x=bus_x, well=True, reserved=reserved)
    def arrays(fingers: list[Finger], kind: str) -> None:
        """One symmetric array for each finger size. A mirror's odd fingers keep their width, since
        the models are binned by width, and stand in the array's middle row."""
        widths: dict[tuple[int, int], list[Finger]] = {}
        for finger in fingers:
            widths.setdefault((finger.w, finger.l), []).append(finger)
        for key in sorted(widths, reverse=True):
            half, middle = halves(widths[key])
            builder.add_array(symmetric_array(interleave(list(half.values())), middle, kind,
                                              builder.content_width, bar=True))

    if tails:
        arrays(tails, "n")
    if cmfb:
        if len({(f.w, f.l) for fingers in cmfb.values() for f in fingers}) != 1:
            raise magic.LayoutError(f"{name}: the common-mode pairs' fingers differ in size")
        half, middle = halves([f for fingers in cmfb.values() for f in fingers])
        odd = cmfb_middle(middle)
        inner = [replace(f, w=snap(f.w / 2)) for f in odd]
        if odd and inner[0].w >= MIN_W:
            # Each device's odd finger becomes two of half width in a turned pair of rows at the array's
            # centre, the same for all four devices, so that the sensing pair's centroids coincide.
            builder.add_array(symmetric_array(cmfb_sequence(half), [], "n", builder.content_width, bar=False,
                                              dummies=True, inner=inner))
        else:
            builder.add_array(symmetric_array(cmfb_sequence(half), odd, "n", builder.content_width,
                                              bar=False, dummies=True))
    builder.begin_well()
    for gate in pfets:
        arrays(pfets[gate], "p")
    builder.end_well()
    return builder.build(header, labels, bare)


# No diffusion may lie 15 um or more from a tap of the other kind (the kit's LU.2); the rings
# at both sides keep every point within that while the tile is at most this wide.
NODE_WIDEST = 30000


def compact_node(name: str, devices: list[Device], header: str,
                 widths=range(12000, NODE_WIDEST + 1, 1000)) -> Tile:
    """The node tile at the outer width, on a 1 um grid, that gives the least area."""
    best = None
    for width in widths:
        try:
            tile = node(name, devices, header, width)
        except magic.LayoutError:
            continue
        if best is None or tile.area_um2 < best.area_um2:
            best = tile
    if best is None:
        raise magic.LayoutError(f"{name}: no width from {widths[0]} to {widths[-1]} nm holds the tile")
    return best


def core_devices(devices: list[Device]) -> tuple[list[Device], list[Device]]:
    """gm_ota's devices split into gm_core's (pair, degeneration, tails and diode) and the loads'."""
    core, loads = [], []
    for device in devices:
        _, model, nodes, _ = device
        if model == magic.RESISTOR or (model == magic.NFET and (
                nodes[1] in ("INP", "INN") or (nodes[1] == "IB" and nodes[0] in ("IB", "SA", "SB")))):
            core.append(device)
        else:
            loads.append(device)
    return core, loads


@dataclass
class Stack:
    """Tiles in one column, abutting on their rings, under a top cell of its own."""
    name: str
    ports: list[str]
    tiles: list[Tile]
    script: str
    box: tuple[int, int, int, int]

    @property
    def area_um2(self) -> float:
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1) / 1e6


def gm_ota(devices: list[Device], header: str) -> Stack:
    """gm_ota: one gm_core and one unit's loads, stacked so that the outputs and IB run through."""
    core_part, load_part = core_devices(devices)
    core = gm_core(core_part, header, labels=False)
    shared = {net: core.buses[net] for net in ("OUTP", "OUTN", "IB")}
    loads = node("gm_ota_loads", load_part, header, core.width, bus_x=shared,
                 reserved=tuple(core.buses.values()), labels=False, bare="bottom")
    lift = core.height - TAP
    height = lift + loads.height
    lines = _preamble(header)
    for tile in (core, loads):
        lines += [f"start_tile {tile.name}"] + tile.body + [""]
    lines += ["start_tile gm_ota", f"place_tile core {core.name} 0 0",
              f"place_tile loads {loads.name} 0 {lift}", "# ports"]
    ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IB"]
    for index, port in enumerate(ports, start=1):
        if port == "VSS":
            lines.append(f"port_label VSS {index} m1 0 0 {TAP} {TAP}")
        elif port in ("INP", "INN"):
            x = core.buses[port]
            lines.append(f"port_label {port} {index} m3 {x - BUS_HALF} 0 {x + BUS_HALF} {2 * BUS_HALF}")
        else:
            x = loads.buses[port]
            lines.append(f"port_label {port} {index} m3 {x - BUS_HALF} {height - 2 * BUS_HALF} "
                         f"{x + BUS_HALF} {height}")
    lines += _closing("gm_ota")
    box = (-IMPLANT, -IMPLANT, core.width + IMPLANT, height + IMPLANT)
    return Stack("gm_ota", ports, [core, loads], "\n".join(lines) + "\n", box)


# The block's tiles

BLOCK_TILES = ("gm_core", "node_a", "node_b", "mim_array", "divider")
TILE_HEADER = ("Generated by cual.layout.tiles from the subcircuit of the same name in blocks/biquad/biquad.spice; "
               "do not edit.")


def block_tiles(schematic: str) -> dict[str, Tile]:
    """Each tile of the block from its subcircuit, the node tiles at their least area."""
    # the passive tiles build on this module's Tile, so they are imported here
    from cual.layout import divider, mim

    out = {}
    for name in BLOCK_TILES:
        ports, devices = magic.netlist_devices(schematic, name)
        if name == "gm_core":
            out[name] = gm_core(devices, TILE_HEADER)
        elif name == "mim_array":
            out[name] = mim.mim_array(devices, mim.HEADER, ports)
        elif name == "divider":
            out[name] = divider.divider(devices)
        else:
            out[name] = compact_node(name, devices, TILE_HEADER)
    return out


def write_tiles(schematic: str, folder: Path, gds_folder: Path | None = None) -> list[Path]:
    """The tiles' scripts into folder and, with gds_folder, their GDS from Magic."""
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, tile in block_tiles(schematic).items():
        script = folder / f"{name}.tcl"
        script.write_text(tile.script)
        written.append(script)
        if gds_folder is not None:
            written.append(magic.magic_gds(name, tile.script, gds_folder, magic.TILES_LIBRARY))
    return written
