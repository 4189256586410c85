"""Two of the kit's layout rules, measured on a drawn GDS with klayout.db.

LU.b asks that every part of an N+ area outside an NWell lie within 20 um of a contacted substrate tie,
and the wide-line rules widen the space beside wide metal over a long parallel run. Wells, N+ active
and the wide parts of a metal are derived as the kit's KLayout deck derives them, but distances are
measured to a true circle and from every part of an area, as the layout rules state them.
"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

TIE_REACH = 20.0

# rule, metal, a line is wide above this width, over a run above this length, space needed (um)
SPACING_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for level in range(2, 6):
    SPACING_RULES += [(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
                      (f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6)]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# The circle that grows each tie is a polygon of this many sides drawn just inside it, so a distance
# measured at no corner may read 2 nm long near 20 um. Corners are measured exactly.
CIRCLE_SIDES = 512
COARSE_SIDES = 16


class RuleError(Exception):
    """The layout cannot be checked."""


@dataclass
class Violation:
    rule: str
    x: float
    y: float
    figure: float
    limit: float
    text: str

    def measure(self):
        if math.isinf(self.figure):
            return "with no substrate tie"
        if self.rule == "LU.b":
            return f"{self.figure:.3f} um from a tie (at most {self.limit:g} um)"
        return f"space {self.figure:.3f} um (at least {self.limit:g} um)"


def layer_numbers(pdk_root=None):
    """Layer and datatype of each named layer, from the kit's layer properties."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be read")
    path = Path(pdk_root) / LAYER_PROPERTIES
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}") from error

    numbers = {}
    for entry in tree.getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        numbers[name.strip()] = (int(layer), int(datatype))
    return numbers


def open_layout(path, cell_name=None):
    """The layout and its top cell, or RuleError for a file or cell that cannot be checked."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no GDS at {path}")
    if path.stat().st_size == 0:
        raise RuleError(f"{path} is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise RuleError(f"{path} holds no cell")
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name the one to check")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


class Drawing:
    """Flattened, merged layers of one cell, by the kit's layer names."""

    def __init__(self, layout, cell, numbers):
        self.layout, self.cell, self.numbers = layout, cell, numbers
        self.dbu = layout.dbu

    def __getitem__(self, name):
        if name not in self.numbers:
            raise RuleError(f"the kit's layer map has no layer {name}")
        index = self.layout.find_layer(*self.numbers[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def units(self, microns):
        return round(microns / self.dbu)

    def microns(self, units):
        return units * self.dbu


def circle(radius, sides):
    # vertices rounded towards the centre keep the polygon inside the circle
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                                int(radius * math.sin(2 * math.pi * k / sides)))
                       for k in range(sides)])


def circle_error(radius, sides=CIRCLE_SIDES):
    """How far the polygon of a circle may fall short of it, in database units."""
    return math.ceil(radius * (1 - math.cos(math.pi / sides))) + 2


def within(ties, radius, sides=CIRCLE_SIDES):
    """What lies within radius (database units) of the ties, or a little less."""
    if radius <= 0:
        return ties.dup()

    # Summed over convex pieces, a tie ring grows many times faster than as a polygon with a hole.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    return pieces.minkowski_sum(circle(radius, sides)).merged()


def latchup(drawing):
    """LU.b: the N+ areas outside an NWell that reach more than 20 um from every substrate tie."""
    # wells and actives as the kit's deck derives them
    chip = db.Region(drawing.cell.bbox())
    digisub = drawing["DigiSub.drawing"]
    pwell = chip - drawing["PWell.block"] - drawing["NWell.drawing"] - (digisub - digisub.sized(-1))
    active = drawing["Activ.drawing"]
    n_active = (active - (drawing["pSD.drawing"] + drawing["nSD.block"])) & pwell
    p_active = (active & drawing["pSD.drawing"]) & pwell

    # A P+ area with no contact ties nothing, so only contacted ones count.
    ties = p_active.overlapping(drawing["Cont.drawing"])

    # A coarse growth inside the circle clears most areas at once, and only the rest are grown finely.
    reach = drawing.units(TIE_REACH)
    doubtful = n_active.interacting(n_active - within(ties, reach, COARSE_SIDES))
    violations = []
    for area in doubtful.each():
        area = db.Region(area)
        if uncovered(area, ties, reach).is_empty():
            continue
        distance, place = farthest_point(area, ties, reach)
        if distance is None:
            figure, text = math.inf, "N+ area with no substrate tie in the layout"
        elif distance <= reach:
            continue
        else:
            figure = drawing.microns(distance)
            text = f"N+ {figure:.3f} um from the nearest substrate tie (at most {TIE_REACH:g} um)"
        x, y = drawing.microns(place.x), drawing.microns(place.y)
        violations.append(Violation("LU.b", x, y, figure, TIE_REACH, text))
    return violations


def farthest_point(area, ties, reach):
    """Largest distance from a point of the area to the ties, and that point, both in database units.

    The area's corners give a first answer, which one growth of the ties confirms. Otherwise the
    distance is bisected to one database unit between that answer and a bound from a point of the
    nearest tie.
    """
    box = area.bbox()
    if ties.is_empty():
        return None, box.center()

    nearest = min(ties.each(), key=lambda tie: box_gap(tie.bbox(), box))
    anchor = next(nearest.each_point_hull())
    box_corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    high = math.ceil(max(corner.distance(anchor) for corner in box_corners)) + 1
    local = ties.interacting(db.Region(box.enlarged(high, high)))

    # the farthest corner, and of equally far ones the rightmost, then the topmost
    corners = [(point_distance(point, local), point) for polygon in area.each() for point in polygon.each_point_hull()]
    distance, corner = max(corners, key=lambda pair: (round(pair[0]), pair[1].x, pair[1].y))
    reached = math.ceil(distance) + circle_error(distance)
    if reached < high and uncovered(area, local, reached).is_empty():
        return distance, corner
    low = max(reach, math.floor(distance))

    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(area, local, middle).is_empty():
            high = middle
        else:
            low = middle

    # one of the farthest spots, since several may be equally far
    rest = uncovered(area, local, low)
    return high, corner if rest.is_empty() else next(rest.each()).bbox().center()


def uncovered(area, ties, radius):
    """The part of the area farther than radius from the ties, growing only the ties near it."""
    box = area.bbox()
    return area - within(ties.interacting(db.Region(box.enlarged(radius, radius))), radius)


def point_distance(point, ties):
    """Distance from a point to the nearest of the ties."""
    nearest = math.inf
    for tie in ties.each():
        if tie.inside(point):
            return 0.0
        for edge in tie.each_edge():
            nearest = min(nearest, segment_distance(point, edge))
    return nearest


def segment_distance(point, edge):
    run_x, run_y = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    offset_x, offset_y = point.x - edge.p1.x, point.y - edge.p1.y
    squared = run_x * run_x + run_y * run_y
    fraction = 0.0 if squared == 0 else max(0.0, min(1.0, (offset_x * run_x + offset_y * run_y) / squared))
    return math.hypot(offset_x - fraction * run_x, offset_y - fraction * run_y)


def box_gap(first, second):
    across = max(0, first.left - second.right, second.left - first.right)
    up = max(0, first.bottom - second.top, second.bottom - first.top)
    return math.hypot(across, up)


def opening(metal, width):
    """The parts of a metal wider than width, by shrinking and growing by half of it as the deck does."""
    return metal.sized(-(width // 2)).sized(width // 2)


def facing_length(edge, other):
    """Length over which an edge and the projection of another onto it overlap."""
    length = edge.length()
    if length == 0:
        return 0.0
    unit_x, unit_y = (edge.p2.x - edge.p1.x) / length, (edge.p2.y - edge.p1.y) / length
    along = [(point.x - edge.p1.x) * unit_x + (point.y - edge.p1.y) * unit_y for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(along)) - max(0.0, min(along)))


def wide_run(pair, wide_edges):
    """Longest run over which a side of a wide part faces the other edge of the pair."""
    run = 0.0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for part in (db.Edges([edge]) & wide_edges).each():
            run = max(run, facing_length(part, other))
    return run


def wide_spacing(drawing):
    """M1.e, M1.f, Mn.e, Mn.f and TM2.bR: space beside wide lines over a long parallel run."""
    found = {}
    for rule, metal_name, width, run, space in SPACING_RULES:
        metal = drawing[f"{metal_name}.drawing"]
        if metal.is_empty():
            continue

        # TopMetal2 is not held to TM2.bR inside an inductor
        lines = metal - drawing["IND.drawing"] if rule == "TM2.bR" else metal
        wide = opening(lines, drawing.units(width))
        if wide.is_empty():
            continue

        # A check of the metal against its own wide parts, as the deck makes it, loses every gap with
        # wide metal on both sides to shielding. We check the metal's own spaces instead and keep the
        # pairs where a wide side faces the gap.
        pairs = metal.space_check(drawing.units(space), False, db.Region.Projection).interacting(wide)
        wide_edges = wide.edges().interacting(pairs.polygons(1))
        for pair in pairs.each():
            length = wide_run(pair, wide_edges)
            if length <= drawing.units(run):
                continue
            gap, length = drawing.microns(pair.distance()), drawing.microns(length)
            box = pair.bbox()
            key = (metal_name, box.left, box.bottom, box.right, box.top)
            if key in found and found[key].limit >= space:
                continue
            centre = box.center()
            text = (f"{metal_name} space {gap:.3f} um over a {length:.3f} um run beside a line wider than "
                    f"{width:g} um (at least {space:g} um)")
            found[key] = Violation(rule, drawing.microns(centre.x), drawing.microns(centre.y), gap, space, text)
    return list(found.values())


def check(path, cell_name=None, pdk_root=None):
    """Violations of LU.b and of the wide-line spacing rules, by rule group."""
    layout, cell = open_layout(path, cell_name)
    drawing = Drawing(layout, cell, layer_numbers(pdk_root))
    return {"LU.b": latchup(drawing), "wide-line": wide_spacing(drawing)}


def worst(group, violations):
    """The violation farthest past its figure, by distance for LU.b and by shortfall of space otherwise."""
    if not violations:
        return None
    if group == "LU.b":
        return max(violations, key=lambda violation: violation.figure)
    return max(violations, key=lambda violation: violation.limit - violation.figure)


def report(groups):
    lines = []
    for group, violations in groups.items():
        count = f"{len(violations)} violation" + ("" if len(violations) == 1 else "s")
        top = worst(group, violations)
        summary = f"worst {top.rule} {top.measure()} at ({top.x:.3f}, {top.y:.3f}) um" if top else "clean"
        lines.append(f"{group:<10} {count:<14} {summary}")
        for violation in sorted(violations, key=lambda violation: (violation.rule, violation.x, violation.y)):
            lines.append(f"    {violation.rule} at ({violation.x:.3f}, {violation.y:.3f}) um: {violation.text}")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        groups = check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(report(groups))
    return 1 if any(groups.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
