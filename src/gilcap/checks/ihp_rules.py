"""Two SG13G2 rules measured on the flattened top cell: LU.b and the space beside wide metal lines.

    python -m gilcap.checks.ihp_rules GDS [GDS ...]
"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from .. import checks
from ..kits import KitError, load_kit

KIT = "ihp-sg13g2"

# A tie reaches as far as its Minkowski sum with a polygon of this many vertices on a circle. The
# vertices sit on the axes, so straight distances are exact, and along a diagonal the polygon falls
# short of the circle by under 0.1 nm before the vertices are rounded to the grid.
CIRCLE_VERTICES = 1024


class RuleInputError(ValueError):
    """A GDS that cannot be judged."""


@dataclass(frozen=True)
class Latchup:
    rule: str
    distance: float
    active: str
    implant: str
    well: str


@dataclass(frozen=True)
class WideSpace:
    rule: str
    layers: tuple
    width: float
    run: float
    space: float


@dataclass
class Violation:
    rule: str
    layer: str
    text: str
    # the worst sorts first within a rule and layer
    order: tuple


@dataclass
class Verdict:
    path: Path
    cell: str
    violations: list = field(default_factory=list)
    summary: str = ""


def rules_of(kit):
    """(Latchup, [WideSpace]) from the kit's [ihp_rules] table."""
    table = kit.raw.get("ihp_rules")
    if not table:
        raise KitError(f"{kit.name} has no [ihp_rules] table")
    try:
        latchup = Latchup(**table["latchup"])
        spaces = [WideSpace(**{**entry, "layers": tuple(entry["layers"])}) for entry in table["wide_space"]]
    except (KeyError, TypeError) as error:
        raise KitError(f"{kit.name} [ihp_rules] is incomplete: {error}") from None
    if not spaces:
        raise KitError(f"{kit.name} [ihp_rules] has no wide_space rule")

    for name in (latchup.active, latchup.implant, latchup.well):
        kit.layer(name)
    for entry in spaces:
        for name in entry.layers:
            kit.layer(name)
    values = [latchup.distance] + [value for entry in spaces for value in (entry.width, entry.run, entry.space)]
    if any(value <= 0 for value in values):
        raise KitError(f"{kit.name} [ihp_rules] holds a limit that is not positive")
    return latchup, spaces


def read_gds(path):
    return checks.read_gds(path, RuleInputError)


def top_cell(layout, path):
    """The one top cell, or among several the one named like the file."""
    tops = layout.top_cells()
    if not tops:
        raise RuleInputError(f"{path}: no top cell")
    if len(tops) == 1:
        return tops[0]
    for cell in tops:
        if cell.name == Path(path).stem:
            return cell
    names = ", ".join(sorted(cell.name for cell in tops))
    raise RuleInputError(f"{path}: {len(tops)} top cells ({names}) and none named {Path(path).stem}")


class FlatCell:
    """The top cell flattened, with lengths converted to whole database units."""

    def __init__(self, kit, layout, cell, path):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.path = path
        self.dbu = layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*self.kit.layer(name))
            region = db.Region()
            if index is not None:
                region = db.Region(db.RecursiveShapeIterator(self.layout, self.cell, index)).merged()
            self.regions[name] = region
        return self.regions[name]

    def units(self, value_um, what):
        """`value_um` in database units, which must express it exactly."""
        units = value_um / self.dbu
        if abs(units - round(units)) > 1e-6:
            raise RuleInputError(f"{self.path}: the database unit of {self.dbu} um cannot express {what} "
                                 f"of {value_um} um")
        return round(units)

    def um(self, x, y):
        return f"x {x * self.dbu:.3f} um, y {y * self.dbu:.3f} um"


# LU.b

def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_VERTICES)),
                                round(radius * math.sin(2 * math.pi * step / CIRCLE_VERTICES)))
                       for step in range(CIRCLE_VERTICES)])


def segments(region):
    """Every edge of the region as rows of (x1, y1, x2, y2)."""
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in region.edges().each()],
                    dtype=float)


def nearest(edges, x, y):
    """Distance from (x, y) to the nearest of the edges."""
    start = edges[:, 0:2]
    along = edges[:, 2:4] - start
    length2 = np.einsum("ij,ij->i", along, along)
    offset = np.array([x, y], dtype=float) - start
    fraction = np.clip(np.einsum("ij,ij->i", offset, along) / np.where(length2 > 0, length2, 1), 0, 1)
    gap = offset - fraction[:, None] * along
    return float(np.sqrt(np.einsum("ij,ij->i", gap, gap).min()))


def corners(polygon):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    return points


def farthest_corner(polygon, ties):
    """(distance, point) of the corner of `polygon` farthest from its nearest tie edge."""
    best = None
    for point in corners(polygon):
        distance = nearest(ties, point.x, point.y)
        if best is None or distance > best[0]:
            best = (distance, point)
    return best


def latchup_violations(flat, latchup):
    """(violations, N+ area count, tie count) of LU.b in the flattened cell."""
    active = flat.region(latchup.active)
    implant = flat.region(latchup.implant)
    well = flat.region(latchup.well)

    # the whole N+ Activ polygon counts, gates included
    nplus = ((active - implant) - well).merged()
    ties = ((active & implant) - well).merged()
    if nplus.is_empty():
        return [], 0, ties.count()

    rule, name = latchup.rule, f"N+{latchup.active}"
    limit = flat.units(latchup.distance, f"the {latchup.rule} distance")
    if ties.is_empty():
        return [Violation(rule, name, f"N+ area with no substrate tie in the cell, limit "
                                      f"{latchup.distance:.3f} um, at {flat.um(*centre(polygon))}", (-math.inf,))
                for polygon in nplus.each()], nplus.count(), 0

    # LU.b as SG13G2 Layout Rules Rev. 0.4, 7.2.2 words it (any portion), not the deck's not_interacting
    reach = ties.minkowski_sum(circle(limit)).merged()
    edges = segments(ties)
    violations = []
    for piece in (nplus - reach).merged().each():
        distance, point = farthest_corner(piece, edges)
        violations.append(Violation(
            rule, name, f"{distance * flat.dbu:.3f} um from the nearest substrate tie, limit "
                        f"{latchup.distance:.3f} um, at {flat.um(point.x, point.y)}", (-distance,)))
    return violations, nplus.count(), ties.count()


def centre(polygon):
    box = polygon.bbox()
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


# Wide-metal spacing

def overlap(part, other):
    """(run, place) of `part` projected onto `other`: the length both share along `other`, and the
    middle of the gap between them over that length."""
    start = np.array([other.p1.x, other.p1.y], dtype=float)
    along = np.array([other.p2.x, other.p2.y], dtype=float) - start
    length = float(np.hypot(*along))
    if length == 0:
        return 0.0, None
    unit = along / length
    ends = [float(np.dot(np.array([point.x, point.y], dtype=float) - start, unit)) for point in (part.p1, part.p2)]
    low, high = max(min(ends), 0.0), min(max(ends), length)
    if high <= low:
        return 0.0, None

    # the middle of the shared length on `other`, moved half way across to `part`
    middle = start + unit * (low + high) / 2
    part_start = np.array([part.p1.x, part.p1.y], dtype=float)
    part_along = np.array([part.p2.x, part.p2.y], dtype=float) - part_start
    fraction = np.clip(np.dot(middle - part_start, part_along) / np.dot(part_along, part_along), 0, 1)
    across = part_start + fraction * part_along
    return high - low, (middle + across) / 2


def wide_space_violations(flat, entry, layer):
    """(violations, wide line count) of one wide-space rule on one metal."""
    metal = flat.region(layer)
    half = flat.units(entry.width / 2, f"half the {entry.rule} width")
    space = flat.units(entry.space, f"the {entry.rule} space")
    run = flat.units(entry.run, f"the {entry.rule} run")

    # the parts of the metal wider than the width, as the kit's deck derives them
    wide = metal.sized(-half).sized(half).merged()
    if wide.is_empty():
        return [], 0
    wide_edges = wide.edges()

    # Measure on the metal alone and keep the pairs with a wide line on one side. The kit's deck checks
    # the metal against its wide part in two layers, and a shielded two-layer check misses two wide
    # lines that face each other, because each is in both layers.
    pairs = metal.space_check(space, True, db.Metrics.Euclidian, None, run + 1, None, True)

    # one violation for each wide part, and one only where two wide lines face each other
    found = {}
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([edge]) & wide_edges).each():
                length, place = overlap(part, other)
                distance = db.EdgePair(part, other).distance()
                if length <= run or distance >= space:
                    continue
                found.setdefault((round(place[0]), round(place[1])), (distance, -length, place))

    violations = [Violation(entry.rule, layer,
                            f"space {distance * flat.dbu:.3f} um, limit {entry.space:.3f} um, beside a line wider "
                            f"than {entry.width:.3f} um over a run of {-length * flat.dbu:.3f} um, "
                            f"at {flat.um(*place)}", (distance, length))
                  for distance, length, place in found.values()]
    return violations, wide.count()


def check_gds(kit, path):
    """A verdict for the top cell of the GDS; an unusable file raises RuleInputError."""
    latchup, spaces = rules_of(kit)
    layout = read_gds(path)
    cell = top_cell(layout, path)
    flat = FlatCell(kit, layout, cell, path)

    names = {latchup.active, latchup.implant, latchup.well, *(name for entry in spaces for name in entry.layers)}
    if all(flat.region(name).is_empty() for name in names):
        raise RuleInputError(f"{path}: {cell.name} has no shapes on {', '.join(sorted(names))}")

    verdict = Verdict(Path(path), cell.name)
    found, areas, ties = latchup_violations(flat, latchup)
    verdict.violations += sorted(found, key=lambda violation: violation.order)
    wide_lines = {}
    for entry in spaces:
        for layer in entry.layers:
            found, count = wide_space_violations(flat, entry, layer)
            verdict.violations += sorted(found, key=lambda violation: violation.order)
            wide_lines[layer] = max(wide_lines.get(layer, 0), count)

    # a pass names neither rule, so that no one reads it as a failure
    nearby = "near" if areas else "and"
    lines = sum(wide_lines.values())
    room = ", enough room beside each" if lines else ""
    verdict.summary = (f"{counted(areas, 'N+ area')} {nearby} {counted(ties, 'substrate tie')}; "
                       f"{counted(lines, 'wide line')}{room}")
    return verdict


def counted(number, noun):
    if number == 0:
        return f"no {noun}"
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilcap.checks.ihp_rules")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = load_kit(KIT)
        rules_of(kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in args.gds:
        try:
            verdict = check_gds(kit, path)
        except RuleInputError as error:
            print(f"FAIL {error}")
            status = 2
            continue
        # a check that stops on anything else has failed too
        except Exception as error:  # noqa: BLE001
            print(f"FAIL {path}: the check stopped: {type(error).__name__}: {error}")
            status = 2
            continue
        if not verdict.violations:
            print(f"pass {path}: {verdict.cell}: {verdict.summary}")
            continue
        for violation in verdict.violations:
            print(f"FAIL {path}: {verdict.cell}: {violation.rule} {violation.layer}: {violation.text}")
        status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
