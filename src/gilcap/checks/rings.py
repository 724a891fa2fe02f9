"""Ring check of the capacitor arrays: a full ring of dummy units on VSS and a closed p-tap guard ring.

    python -m gilcap.checks.rings KIT GDS [GDS ...]
"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import checks
from ..kits import KitError, load_kit

ARRAY_CELL = "gilcap_cap_array"
SUPPLY = "VSS"

# Unit centres closer than this share a row or column. Units are over a micrometre wide, so no two
# real rows can fall within it, while an odd grid snap of a few nanometres still can.
GRID_TOLERANCE_UM = 0.05


class RingInputError(ValueError):
    """A GDS or an array cell that cannot be judged."""


@dataclass
class Verdict:
    path: Path
    cell: str
    failures: list = field(default_factory=list)
    unusable: bool = False
    summary: str = ""


def is_array_cell(name):
    return name == ARRAY_CELL or name.startswith(ARRAY_CELL + "_")


def read_gds(path):
    return checks.read_gds(path, RingInputError)


def stack_of(kit):
    """(conductor and via names from the substrate up, p-tap layer names) from the kit data."""
    stack = kit.raw.get("stack")
    if not stack:
        raise KitError(f"{kit.name} has no [stack] table")
    layers = stack.get("layers", [])
    if len(layers) < 3 or len(layers) % 2 == 0:
        raise KitError(f"{kit.name} [stack] layers must alternate conductor, via, conductor")
    ptap = stack.get("ptap", {})
    for key in ("tap", "implant", "well"):
        if key not in ptap:
            raise KitError(f"{kit.name} [stack] ptap has no {key}")
    for key in ("bottom", "top", "cap", "via"):
        if key not in kit.mim:
            raise KitError(f"{kit.name} [mim] has no {key}")
    for name in [*layers, *ptap.values(), kit.mim["cap"], kit.mim["via"]]:
        kit.layer(name)
    for name in (kit.mim["bottom"], kit.mim["top"], ptap["tap"]):
        if name not in layers[0::2]:
            raise KitError(f"{kit.name} [stack] has no conductor {name}")
    return layers, ptap


def flat_region(layout, cell, kit, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(db.RecursiveShapeIterator(layout, cell, index))


def inner_point(polygon):
    """A point inside the polygon, where its net can be probed."""
    if polygon.is_box():
        return polygon.bbox().center()
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(point.x for point in points) / len(points)),
                    round(sum(point.y for point in points) / len(points)))


def grid(values, tolerance):
    """(centre of each group, group index of each value) for values grouped within `tolerance`."""
    order = sorted(range(len(values)), key=lambda position: values[position])
    groups = []
    index = [0] * len(values)
    for position in order:
        if groups and values[position] - values[groups[-1][-1]] <= tolerance:
            groups[-1].append(position)
        else:
            groups.append([position])
        index[position] = len(groups) - 1
    centres = [sum(values[position] for position in group) / len(group) for group in groups]
    return centres, index


class FlatArray:
    """One array cell, flattened, with the nets of the kit's stack extracted."""

    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.layers, self.ptap = stack_of(kit)
        self.regions = {name: flat_region(layout, cell, kit, name) for name in self.layers}
        self.cap = flat_region(layout, cell, kit, kit.mim["cap"])
        self._extract()

    def _extract(self):
        mim = self.kit.mim
        self.extractor = db.LayoutToNetlist(self.cell.name, self.dbu)

        # vias inside the MIM reach its top electrode, the rest join the metals of the stack
        if mim["via"] in self.regions:
            via = self.regions[mim["via"]]
            self.regions[mim["via"]] = via.not_inside(self.cap)
        else:
            via = flat_region(self.layout, self.cell, self.kit, mim["via"])
        cap_via = via.inside(self.cap)

        for name, region in self.regions.items():
            self.extractor.register(region, name)
        self.extractor.register(self.cap, "mim_cap")
        self.extractor.register(cap_via, "mim_via")
        for region in [*self.regions.values(), self.cap, cap_via]:
            self.extractor.connect(region)

        layers = self.layers
        for lower, via_name, upper in zip(layers[0::2], layers[1::2], layers[2::2]):
            self.extractor.connect(self.regions[lower], self.regions[via_name])
            self.extractor.connect(self.regions[via_name], self.regions[upper])
        self.extractor.connect(self.cap, cap_via)
        self.extractor.connect(cap_via, self.regions[mim["top"]])
        self.extractor.extract_netlist()

    def net(self, name, point):
        region = self.cap if name == "cap" else self.regions[name]
        return self.extractor.probe_net(region, point)

    def um(self, point):
        return f"x {point.x * self.dbu:.3f} um, y {point.y * self.dbu:.3f} um"

    def supply_nets(self):
        """{net id: net} of every VSS label of the cell itself that sits on its metal."""
        nets = {}
        for metal, spec in self.kit.labels.items():
            index = self.layout.find_layer(*spec)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if not (shape.is_text() and shape.text.string == SUPPLY):
                    continue
                if metal not in self.regions:
                    raise KitError(f"{self.kit.name} label layer {metal} is no conductor of [stack]")
                net = self.net(metal, db.Point(shape.text.x, shape.text.y))
                if net is not None:
                    nets[net.cluster_id] = net
        return nets


def dummy_ring_failures(array, units, supply):
    bottom = array.kit.mim["bottom"]
    tolerance = GRID_TOLERANCE_UM / array.dbu
    centres = [unit.bbox().center() for unit in units]
    columns, column_of = grid([centre.x for centre in centres], tolerance)
    rows, row_of = grid([centre.y for centre in centres], tolerance)
    if len(columns) < 3 or len(rows) < 3:
        return [f"dummy ring: a grid of {len(rows)} x {len(columns)} units (rows x columns) "
                "leaves no room for a ring of dummies around any unit"], (len(rows), len(columns))

    placed = {}
    for number, unit in enumerate(units):
        placed.setdefault((row_of[number], column_of[number]), []).append(unit)

    failures = []
    last_row, last_column = len(rows) - 1, len(columns) - 1
    for row in range(len(rows)):
        for column in range(len(columns)):
            if row not in (0, last_row) and column not in (0, last_column):
                continue
            centre = db.Point(round(columns[column]), round(rows[row]))
            where = f"row {row}, column {column} ({array.um(centre)})"
            if (row, column) not in placed:
                failures.append(f"dummy ring: no unit at {where}")
                continue
            for unit in placed[(row, column)]:
                point = inner_point(unit)
                top, bottom_net = array.net("cap", point), array.net(bottom, point)
                if bottom_net is None:
                    failures.append(f"dummy ring: the unit at {where} has no {bottom} under it")
                for plate, net in (("top plate", top), ("bottom plate", bottom_net)):
                    if net is not None and net.cluster_id not in supply:
                        failures.append(f"dummy ring: the {plate} of the unit at {where} is on net "
                                        f"{net.expanded_name()}, not {SUPPLY}")
    return failures, (len(rows), len(columns))


def guard_ring_failures(array, units, supply):
    names = array.ptap
    ptap = (flat_region(array.layout, array.cell, array.kit, names["tap"])
            & flat_region(array.layout, array.cell, array.kit, names["implant"])
            - flat_region(array.layout, array.cell, array.kit, names["well"]))
    if ptap.is_empty():
        return [f"guard ring: no p-tap ({names['tap']} under {names['implant']}, outside {names['well']}) "
                "in the cell"]

    # a hole of one p-tap polygon must hold every unit
    ring = None
    most = 0
    for polygon in ptap.merged().each():
        for hole in range(polygon.holes()):
            inside = units.inside(db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).count()
            most = max(most, inside)
            if inside == units.count() and ring is None:
                ring = polygon
    if ring is None:
        return [f"guard ring: no closed p-tap ring holds every unit ({most} of {units.count()} units "
                "lie in the best hole)"]

    failures = [f"guard ring: p-tap touches the unit at {array.um(unit.bbox().center())}"
                for unit in units.interacting(ptap).each()]
    net = array.net(names["tap"], inner_point(ring))
    if net is None or net.cluster_id not in supply:
        name = net.expanded_name() if net is not None else "none"
        failures.append(f"guard ring: the ring's {names['tap']} is on net {name}, not {SUPPLY}")
    return failures


def check_array(kit, layout, cell, path):
    verdict = Verdict(path, cell.name)
    array = FlatArray(kit, layout, cell)

    units = array.cap.merged()
    if units.is_empty():
        verdict.failures.append(f"no {kit.mim['cap']} units in the cell")
        verdict.unusable = True
        return verdict
    supply = array.supply_nets()
    if not supply:
        verdict.failures.append(f"no {SUPPLY} label on its metal in the cell itself")
        verdict.unusable = True
        # the label usually sits on the guard ring, so a missing ring is named as well
        verdict.failures += guard_ring_failures(array, units, supply)
        return verdict

    unit_list = list(units.each())
    ring, (rows, columns) = dummy_ring_failures(array, unit_list, supply)
    verdict.failures += ring
    verdict.failures += guard_ring_failures(array, units, supply)
    # the failure words must not appear in a pass, because the faults look for them
    verdict.summary = (f"{len(unit_list)} units on {rows} rows and {columns} columns, "
                       f"every outer site a dummy on {SUPPLY}, a closed p-tap ring round all")
    return verdict


def check_gds(kit, path):
    """A verdict for every array cell of the GDS; an unusable file raises RingInputError."""
    layout = read_gds(path)
    cells = [cell for cell in layout.each_cell() if is_array_cell(cell.name)]
    if not cells:
        raise RingInputError(f"{path}: no cell {ARRAY_CELL} or {ARRAY_CELL}_*")
    return [check_array(kit, layout, cell, Path(path)) for cell in cells]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilcap.checks.rings")
    parser.add_argument("kit")
    parser.add_argument("gds", nargs="+", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        stack_of(kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in args.gds:
        try:
            verdicts = check_gds(kit, path)
        except RingInputError as error:
            print(f"FAIL {error}")
            status = 2
            continue
        # a check that stops on anything else has failed too
        except Exception as error:  # noqa: BLE001
            print(f"FAIL {path}: the check stopped: {type(error).__name__}: {error}")
            status = 2
            continue
        for verdict in verdicts:
            if not verdict.failures:
                print(f"pass {path}: {verdict.cell}: {verdict.summary}")
                continue
            for failure in verdict.failures:
                print(f"FAIL {path}: {verdict.cell}: {failure}")
            status = max(status, 2 if verdict.unusable else 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
