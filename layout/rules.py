import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0
DISC_SIDES = 512
LOCATIONS_SHOWN = 3


@dataclass(frozen=True)
class SpaceRule:
    name: str
    metal: str
    space_um: float
    wider_than_um: float
    run_above_um: float
    excluded: tuple = None

    def describe(self):
        return (
            f"{self.space_um:g} um on {self.metal} beside a line wider than "
            f"{self.wider_than_um:g} um over a run above {self.run_above_um:g} um"
        )


SPACE_RULES = (
    [SpaceRule("M1.e", "Metal1", 0.22, 0.30, 1.0)]
    + [SpaceRule(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
    + [SpaceRule(f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0) for n in range(1, 6)]
    + [SpaceRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, excluded=IND)]
)

LAYERS_MEASURED = [ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK] + list(METALS.values())

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


@dataclass
class Violation:
    box: db.DBox
    value_um: float


@dataclass
class Result:
    violations: list
    checked: int


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS: {error}") from None

    # an undefined structure reads as an empty ghost cell, which would hide its shapes
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if ghosts:
        raise LayoutError(f"{path}: referenced cells not defined in the file: {', '.join(sorted(ghosts))}")

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer < 0 or info.datatype < 0:
            raise LayoutError(f"{path}: layer {info} has no GDS layer and datatype number")

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(sorted(cell.name for cell in tops)) or "none"
            raise LayoutError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
        cell = tops[0]
    return layout, cell


class Flat:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.cache = {}

    def dbu(self, microns):
        return int(round(microns / self.layout.dbu))

    def region(self, layer):
        if layer not in self.cache:
            index = self.layout.find_layer(*layer)
            if index is None:
                shapes = db.Region()
            else:
                shapes = db.Region(self.cell.begin_shapes_rec(index))
            self.cache[layer] = shapes.merged()
        return self.cache[layer]

    def measured_shape_count(self):
        return sum(self.region(layer).count() for layer in LAYERS_MEASURED)


def disc(radius):
    # A circumscribed polygon with its vertices rounded outward covers every point within the
    # radius and reaches at most 2 nm beyond it.
    scale = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for k in range(DISC_SIDES):
        angle = (k + 0.5) * 2 * math.pi / DISC_SIDES
        x = scale * math.cos(angle)
        y = scale * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    return db.Polygon(points)


def substrate_layers(flat):
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    wells = flat.region(NWELL) + flat.region(PWELL_BLOCK)
    nplus = activ - (psd + flat.region(NSD_BLOCK)) - wells
    ties = (activ & psd) - wells
    return nplus.merged(), ties.merged()


def tie_reach(ties, radius):
    # The area within the radius of a tie is the tie, a strip beside each edge and a disc
    # at each vertex. Built this way, it avoids the slow Minkowski sum on ties of many vertices.
    if ties.is_empty():
        return db.Region()
    round_end = disc(radius)
    reach = ties + ties.edges().extended(0, 0, radius, 0, False)
    for polygon in ties.each():
        contours = [polygon.each_point_hull()] + [polygon.each_point_hole(n) for n in range(polygon.holes())]
        for contour in contours:
            for point in contour:
                reach.insert(round_end.moved(point.x, point.y))
    return reach.merged()


def latchup(flat):
    nplus, ties = substrate_layers(flat)
    if nplus.is_empty():
        return Result([], 0)

    reach = tie_reach(ties, flat.dbu(TIE_REACH_UM))

    far = (nplus - reach).merged()
    dbu = flat.layout.dbu
    return Result([Violation(part.bbox().to_dtype(dbu), None) for part in far.each()], nplus.count())


def projection(edge, onto):
    length = onto.length()
    if length == 0:
        return 0.0
    ux = (onto.p2.x - onto.p1.x) / length
    uy = (onto.p2.y - onto.p1.y) / length
    ends = [(point.x - onto.p1.x) * ux + (point.y - onto.p1.y) * uy for point in (edge.p1, edge.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def beside_wide_line(pair, outline, run):
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges([edge]) & outline).each():
            if max(projection(part, other), projection(other, part)) >= run:
                return True
    return False


def wide_line_space(flat, rule):
    lines = flat.region(METALS[rule.metal])
    if lines.is_empty():
        return Result([], 0)

    wide = lines
    if rule.excluded is not None:
        wide = wide - flat.region(rule.excluded)
    half = flat.dbu(rule.wider_than_um / 2)
    wide = wide.sized(-half).sized(half)
    if wide.is_empty():
        return Result([], 0)

    # The kit's deck separates the metal from its own wide part, where coincident edges
    # shield each other and two wide lines never meet. The space check therefore runs on
    # the metal alone, and a gap is kept where a wide line's outline faces it over the run.
    # As in the kit's deck, a run of exactly the rule value passes.
    run = flat.dbu(rule.run_above_um + 0.001)
    pairs = lines.space_check(flat.dbu(rule.space_um), metrics=db.Region.Euclidian, min_projection=run)
    outline = wide.edges()
    kept = db.EdgePairs()
    for pair in pairs.each():
        if beside_wide_line(pair, outline, run):
            kept.insert(pair)
    markers = kept.polygons(1).merged()

    dbu = flat.layout.dbu
    violations = []
    for marker in markers.each():
        box = marker.bbox()
        distances = [pair.distance() for pair in kept.each() if pair.bbox().overlaps(box)]
        violations.append(Violation(box.to_dtype(dbu), min(distances) * dbu))
    return Result(violations, wide.count())


def measure(layout, cell):
    flat = Flat(layout, cell)
    if flat.measured_shape_count() == 0:
        raise LayoutError(f"cell {cell.name}: no shape on any layer that the rules read")

    results = {"LU.b": latchup(flat)}
    for rule in SPACE_RULES:
        results[rule.name] = wide_line_space(flat, rule)
    return results


def report_line(name, result):
    if name == "LU.b":
        limit = f"N+ active within {TIE_REACH_UM:g} um of a substrate tie, {result.checked} N+ areas"
    else:
        rule = next(rule for rule in SPACE_RULES if rule.name == name)
        limit = f"{rule.describe()}, {result.checked} wide lines"
    line = f"{name:7s}{len(result.violations):4d}  {limit}"

    shown = []
    for violation in sorted(result.violations, key=lambda v: (v.box.bottom, v.box.left))[:LOCATIONS_SHOWN]:
        box = violation.box
        where = f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"
        if violation.value_um is not None:
            where = f"space {violation.value_um:.3f} um at {where}"
        shown.append(where)
    if shown:
        line += "  |  " + "; ".join(shown)
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        results = measure(layout, cell)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for name, result in results.items():
        print(report_line(name, result))
    total = sum(len(result.violations) for result in results.values())
    print(f"cell {cell.name}: {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
