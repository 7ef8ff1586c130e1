"""The project's layout rules: the kit's capm.10, and each matched pair's centroid, end dummies and substrate ring."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

GRID_NM = 5
DUMMY_REACH_UM = 1

# SKY130 GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
PSDM = (94, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
# conductors and cuts from poly up
STACK = [(66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)]
# Magic writes port texts on purpose 5 and pin boxes on 16; texts on either count.
LABEL_PURPOSES = [5, 16]

# capm.10 of the kit's sky130A.lydrc
CAPM = (89, 44)
# None takes every purpose but the label (5) and the cut (44), as the kit's li and m1 wildcards do, so pin
# boxes on 16 count.
UNDER_CAPM = {"nwell": (64, [20]), "diff": (65, [20]), "tap": (65, [44]), "poly": (66, [20]), "li": (67, None),
              "m1": (68, None)}
WILDCARD_EXCLUDED = {5, 44}
SHOWN_EDGES = 3


class DeckError(RuntimeError):
    """The GDS cannot be checked: unreadable, no such cell, a pair net without label or gate, or a label clash."""


@dataclass
class End:
    """The nearest gate beyond one end of a row; x is its centre in um, None when no gate is there."""

    x: float | None
    net: str | None
    dummy: bool

    def describe(self) -> str:
        if self.x is None:
            return "missing"
        where = f"at x {self.x:.3f} um"
        if not self.dummy:
            return f"{self.net} gate {where}"
        return f"dummy on {self.net or 'an unlabelled net'} {where}"


@dataclass
class Row:
    bottom: float
    top: float
    left: End
    right: End

    @property
    def passed(self) -> bool:
        return self.left.dummy and self.right.dummy


@dataclass
class PairResult:
    nets: tuple[str, str]
    centroids: tuple[tuple[float, float], tuple[float, float]]
    offset: tuple[float, float]
    centred: bool
    rows: list[Row]
    ring: bool

    @property
    def name(self) -> str:
        return ",".join(self.nets)

    @property
    def passed(self) -> bool:
        return self.centred and self.ring and all(row.passed for row in self.rows)

    def lines(self) -> list[str]:
        (px, py), (nx, ny) = self.centroids
        first, second = self.nets
        dx, dy = self.offset
        lines = [f"{self.name} centroid {first} ({px:.4f}, {py:.4f}) um {second} ({nx:.4f}, {ny:.4f}) um, "
                 f"dx {dx:.1f} nm dy {dy:.1f} nm {verdict(self.centred)}"]
        for row in self.rows:
            lines.append(f"{self.name} row {row.bottom:.3f} to {row.top:.3f} um, left end {row.left.describe()}, "
                         f"right end {row.right.describe()} {verdict(row.passed)}")
        ring = "closed p-tap ring around the pair" if self.ring else "no closed p-tap ring around the pair"
        lines.append(f"{self.name} {ring} {verdict(self.ring)}")
        return lines


@dataclass
class LayerUnderPlate:
    """One layer's edges under MIM plates, each as (x1, y1, x2, y2) in um."""

    layer: str
    edges: list[tuple[float, float, float, float]]

    @property
    def passed(self) -> bool:
        return not self.edges

    def line(self) -> str:
        if not self.edges:
            return f"capm.10 {self.layer}, no edge under a MIM plate {verdict(True)}"
        shown = ", ".join(f"({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um"
                          for x1, y1, x2, y2 in self.edges[:SHOWN_EDGES])
        count = len(self.edges)
        return (f"capm.10 {self.layer}, {count} edge{'s' if count > 1 else ''} under a MIM plate, "
                f"at {shown}{', ...' if count > SHOWN_EDGES else ''} {verdict(False)}")


@dataclass
class CapmResult:
    cell: str
    plates: int
    layers: list[LayerUnderPlate]

    @property
    def passed(self) -> bool:
        return all(layer.passed for layer in self.layers)

    def lines(self) -> list[str]:
        if not self.plates:
            return [f"capm.10 {self.cell} holds no MIM plate {verdict(True)}"]
        return [layer.line() for layer in self.layers]


@dataclass
class Report:
    gds: Path
    cell: str
    pairs: list[PairResult]
    capm: CapmResult

    @property
    def passed(self) -> bool:
        return all(pair.passed for pair in self.pairs) and self.capm.passed

    @property
    def worst(self) -> tuple[str, str, float] | None:
        """The largest centroid offset as (pair, axis, nm), None with no pair."""
        offsets = [(pair.name, axis, value) for pair in self.pairs for axis, value in zip("xy", pair.offset)]
        return max(offsets, key=lambda offset: abs(offset[2]), default=None)

    def lines(self) -> list[str]:
        lines = [line for pair in self.pairs for line in pair.lines()]
        if self.worst:
            name, axis, value = self.worst
            lines.append(f"worst centroid offset {value:.1f} nm in {axis} on {name}")
        lines += self.capm.lines()
        lines.append("LAYOUT RULES PASS" if self.passed else "LAYOUT RULES FAIL")
        return lines


def verdict(passed: bool) -> str:
    return "pass" if passed else "FAIL"


def load(gds: Path, cell: str | None) -> tuple[db.Layout, db.Cell]:
    if not Path(gds).is_file():
        raise DeckError(f"cannot read {gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DeckError(f"cannot read {gds}: {error}") from error

    if cell is None:
        tops = [top.name for top in layout.top_cells()]
        if len(tops) != 1:
            raise DeckError(f"{gds} has top cells {', '.join(tops) or 'none'}; name one")
        cell = tops[0]
    if not layout.has_cell(cell):
        raise DeckError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    top.flatten(True)
    return layout, top


def extract(layout: db.Layout, top: db.Cell) -> tuple[db.LayoutToNetlist, dict[int, db.Region]]:
    """The cell's nets, and its conductors by GDS layer number."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {pair: l2n.make_layer(layout.layer(*pair), "%d/%d" % pair)
              for pair in STACK + [DIFF, TAP, NWELL, POLY_RESISTOR]}

    # The resistor body and the channels are cut out, so a poly resistor or a transistor does not join its ends.
    poly = layers[POLY] - layers[POLY_RESISTOR]
    source_drain = layers[DIFF] - layers[POLY]
    ptap = layers[TAP] - layers[NWELL]
    ntap = layers[TAP] & layers[NWELL]
    for name, region in [("poly", poly), ("source_drain", source_drain), ("ptap", ptap), ("ntap", ntap)]:
        l2n.register(region, name)

    stack = [poly] + [layers[pair] for pair in STACK[1:]]
    for region in stack + [source_drain, ptap, ntap, layers[NWELL]]:
        l2n.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    licon = layers[STACK[1]]
    for region in (source_drain, ptap, ntap):
        l2n.connect(region, licon)
    l2n.connect(layers[NWELL], ntap)

    l2n.extract_netlist()
    return l2n, {pair[0]: region for pair, region in zip(STACK[::2], stack[::2])}


def net_labels(layout: db.Layout, top: db.Cell, l2n: db.LayoutToNetlist,
               conductors: dict[int, db.Region]) -> dict[str, db.Net]:
    """Every label's net; a label on two nets, or two labels on one net, is an error."""
    nets: dict[str, dict[int, db.Net]] = {}
    for layer in conductors:
        for purpose in LABEL_PURPOSES:
            for shape in top.shapes(layout.layer(layer, purpose)).each(db.Shapes.STexts):
                text = shape.text
                net = l2n.probe_net(conductors[layer], db.Point(text.x, text.y))
                if net is not None:
                    nets.setdefault(text.string, {})[net.cluster_id] = net

    owners: dict[int, str] = {}
    for label, found in nets.items():
        if len(found) > 1:
            raise DeckError(f"label {label} is on {len(found)} separate nets")
        (cluster,) = found
        if cluster in owners:
            raise DeckError(f"one net carries two labels, {owners[cluster]} and {label}")
        owners[cluster] = label
    return {label: next(iter(found.values())) for label, found in nets.items()}


def centroid(region: db.Region) -> tuple[Fraction, Fraction]:
    """Area-weighted centroid in database units, exact."""
    area = moment_x = moment_y = 0
    for polygon in region.each_merged():
        loops = [list(polygon.each_point_hull())]
        loops += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for points in loops:
            for a, b in zip(points, points[1:] + points[:1]):
                cross = a.x * b.y - b.x * a.y
                area += cross
                moment_x += (a.x + b.x) * cross
                moment_y += (a.y + b.y) * cross
    return Fraction(moment_x, 3 * area), Fraction(moment_y, 3 * area)


def row_end(candidates: list[tuple[db.Polygon, str | None]], side: int, edge: int, um: float,
            pair: tuple[str, str]) -> End:
    """The nearest candidate gate beyond edge, to the left (side -1) or the right (side 1)."""
    beyond = [(polygon, net) for polygon, net in candidates
              if (polygon.bbox().right <= edge if side < 0 else polygon.bbox().left >= edge)]
    if not beyond:
        return End(None, None, False)
    polygon, net = min(beyond, key=lambda gate: abs(gate[0].bbox().center().x - edge))
    return End(polygon.bbox().center().x * um, net, net not in pair)


def check_pair(pair: tuple[str, str], gates: dict[str, db.Region], every_gate: list[tuple[db.Polygon, str | None]],
               diffusion: db.Region, ptap: db.Region, dbu: float) -> PairResult:
    um = Fraction(repr(dbu))
    nm = um * 1000

    # common centroid
    first, second = (centroid(gates[net]) for net in pair)
    offset = (first[0] - second[0]) * nm, (first[1] - second[1]) * nm
    centred = all(abs(value) <= GRID_NM for value in offset)

    # end dummies
    rows: dict[tuple[int, int], list[db.Polygon]] = {}
    for polygon in (gates[pair[0]] + gates[pair[1]]).each():
        box = polygon.bbox()
        rows.setdefault((box.bottom, box.top), []).append(polygon)
    reach = round(DUMMY_REACH_UM / dbu)
    results = []
    for (bottom, top), members in sorted(rows.items()):
        row_diffusion = diffusion.interacting(db.Region(members))
        near = diffusion.interacting(row_diffusion.sized(reach))
        candidates = [(polygon, net) for polygon, net in every_gate
                      if (polygon.bbox().bottom, polygon.bbox().top) == (bottom, top)
                      and not near.interacting(db.Region(polygon)).is_empty()]
        left = row_end(candidates, -1, min(polygon.bbox().left for polygon in members), float(um), pair)
        right = row_end(candidates, 1, max(polygon.bbox().right for polygon in members), float(um), pair)
        results.append(Row(bottom * float(um), top * float(um), left, right))

    # closed ring
    extent = db.Region((gates[pair[0]] + gates[pair[1]]).bbox())
    holes = db.Region([db.Polygon(list(polygon.each_point_hole(hole)))
                       for polygon in ptap.each() for hole in range(polygon.holes())])
    ring = not extent.inside(holes).is_empty()

    centroids = tuple((float(x * um), float(y * um)) for x, y in (first, second))
    return PairResult(pair, centroids, (float(offset[0]), float(offset[1])), centred, results, ring)


def check_capm(layout: db.Layout, top: db.Cell) -> CapmResult:
    """capm.10: the edges of each layer that lie under a MIM plate, the plate's own outline excepted."""
    def region(number: int, purposes: list[int] | None) -> db.Region:
        found = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer == number and (info.datatype in purposes if purposes else
                                         info.datatype not in WILDCARD_EXCLUDED):
                found += db.Region(top.begin_shapes_rec(index))
        return found

    plates = region(CAPM[0], [CAPM[1]]).merged()
    outline = plates.edges()
    um = layout.dbu
    layers = []
    for name, (number, purposes) in UNDER_CAPM.items():
        under = ((plates & region(number, purposes)).edges() - outline).merged()
        edges = sorted((edge.p1.x * um, edge.p1.y * um, edge.p2.x * um, edge.p2.y * um) for edge in under.each())
        layers.append(LayerUnderPlate(name, edges))
    return CapmResult(top.name, plates.count(), layers)


def check(gds: Path, cell: str | None, pairs: list[tuple[str, str]]) -> Report:
    """Check the cell against capm.10 and every pair of nets against the pair rules."""
    layout, top = load(Path(gds), cell)
    capm = check_capm(layout, top)
    if not pairs:
        return Report(Path(gds), top.name, [], capm)

    l2n, conductors = extract(layout, top)
    labels = net_labels(layout, top, l2n, conductors)
    poly = conductors[POLY[0]]

    def region(layer: tuple[int, int]) -> db.Region:
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    diffusion = region(DIFF).merged()
    all_gates = region(POLY) & diffusion
    gates = {}
    for net in dict.fromkeys(net for pair in pairs for net in pair):
        if net not in labels:
            raise DeckError(f"no label {net} on a conductor of {top.name}")
        gates[net] = all_gates.interacting(l2n.shapes_of_net(labels[net], poly, True))
        if gates[net].is_empty():
            raise DeckError(f"net {net} has no gate in {top.name}")

    # Every other gate gets its labelled net, or none, for the report.
    owner = {}
    for label, net in labels.items():
        for polygon in all_gates.interacting(l2n.shapes_of_net(net, poly, True)).each():
            owner[polygon] = label
    every_gate = [(polygon, owner.get(polygon)) for polygon in all_gates.each()]

    ptap = ((region(TAP) & region(PSDM)) - region(NWELL)).merged()
    results = [check_pair(tuple(pair), gates, every_gate, diffusion, ptap, layout.dbu) for pair in pairs]
    return Report(Path(gds), top.name, results, capm)


def pair_argument(text: str) -> tuple[str, str]:
    nets = text.split(",")
    if len(nets) != 2 or not all(nets):
        raise argparse.ArgumentTypeError(f"a pair is two nets such as INP,INN, not {text}")
    return nets[0], nets[1]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m cual.layout.deck", description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--pair", type=pair_argument, action="append", default=[],
                        help="two nets, INP,INN (none checks capm.10 alone)")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.cell, arguments.pair)
    except DeckError as error:
        print(f"deck: {error}", file=sys.stderr)
        print("LAYOUT RULES FAIL")
        return 2
    print("\n".join(report.lines()))
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
