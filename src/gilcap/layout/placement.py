"""Where each unit of a capacitor array sits: groups, placement styles and centroid figures."""

import math
from collections.abc import Iterable
from dataclasses import dataclass, replace
from numbers import Integral

from .common import LayoutError

STYLES = ("common_centroid", "row")
TOP = "TOP"


@dataclass(frozen=True)
class Group:
    """A capacitor of whole units. Its top plates join `top`, and its bottom plates its own port.

    An edge group sits at the west end of the top row, next to the circuit that the array's north
    side faces. Every group whose top plates are not on TOP is an edge group.
    """

    name: str
    units: int
    top: str = TOP
    edge: bool = False

    @property
    def at_edge(self):
        return self.edge or self.top != TOP


@dataclass(frozen=True)
class Placement:
    """Active sites of the array, rows from the south and columns from the west.

    sites maps (row, column) to a group name, or to None for a spare site that holds a dummy.
    """

    rows: int
    columns: int
    sites: dict
    groups: tuple
    style: str

    def units_of(self, name):
        return sorted(site for site, group in self.sites.items() if group == name)

    def spares(self):
        return sorted(site for site, group in self.sites.items() if group is None)


def check_groups(groups):
    """Groups as a tuple of Group, from Group objects, (name, units[, top]) tuples or a {name: units} dict."""
    if isinstance(groups, dict):
        groups = list(groups.items())
    if isinstance(groups, (str, bytes)) or not isinstance(groups, Iterable):
        raise LayoutError(f"groups must be a list of Group objects or (name, units) pairs, or a {{name: units}} "
                          f"dict, got {groups!r}")
    checked = [_group(entry) for entry in groups]
    if not checked:
        raise LayoutError("a capacitor array needs at least one group")
    names = [group.name for group in checked]
    if len(set(names)) != len(names):
        raise LayoutError(f"group names repeat: {', '.join(names)}")
    if TOP not in {group.top for group in checked}:
        raise LayoutError("no group has its top plates on TOP")
    return tuple(checked)


def _group(entry):
    if isinstance(entry, Group):
        group = entry
    elif isinstance(entry, (list, tuple)) and 2 <= len(entry) <= 4:
        group = Group(*entry)
    else:
        raise LayoutError(f"group {entry!r} must be a Group or a (name, units) pair")
    if not isinstance(group.name, str) or not group.name.isidentifier():
        raise LayoutError(f"group name {group.name!r} must be a plain identifier")

    # a numpy integer is a whole number too
    if isinstance(group.units, bool) or not isinstance(group.units, Integral) or group.units < 1:
        raise LayoutError(f"group {group.name} must have a whole number of units of at least 1, "
                          f"got {group.units!r}")
    group = replace(group, units=int(group.units))
    if not isinstance(group.top, str) or not group.top.isidentifier():
        raise LayoutError(f"group {group.name} top net {group.top!r} must be a plain identifier")
    if not isinstance(group.edge, bool):
        raise LayoutError(f"group {group.name} edge must be True or False, got {group.edge!r}")
    return group


def check_style(style):
    if style not in STYLES:
        raise LayoutError(f"unknown placement style {style!r}: use {' or '.join(STYLES)}")
    return style


def grid_size(units, edge_units=0, edge_sites=0):
    """Rows and columns: a near-square core for the units that are not at the edge, under a row
    of its own for the edge units."""
    core = units - edge_units
    columns = max(math.ceil(math.sqrt(units)), edge_sites, 1)
    rows = math.ceil(core / columns) + (1 if edge_units else 0)
    return rows, columns


def place(groups, style="common_centroid"):
    groups = check_groups(groups)
    check_style(style)

    # edge groups sit at the west end of a top row of their own, so the core below stays symmetric.
    # A top net other than TOP leaves northwards from there without crossing the rows' TOP straps.
    edge = sorted((group for group in groups if group.at_edge), key=lambda group: group.top == TOP)
    tops = {group.name: group.top for group in groups}
    edge_units = []
    for group in edge:
        # a spare site between two top nets, so that neither net's strap reaches over the other's plates
        if edge_units and group.top != tops[edge_units[-1]]:
            edge_units.append(None)
        edge_units.extend(group.name for _ in range(group.units))
    rows, columns = grid_size(sum(group.units for group in groups), len(edge_units) - edge_units.count(None),
                              len(edge_units))
    core_rows = rows - 1 if edge_units else rows
    sites = {(row, column): None for row in range(rows) for column in range(columns)}
    for column, name in enumerate(edge_units):
        sites[(rows - 1, column)] = name

    core = {site: None for site in sites if site[0] < core_rows}
    inner = [group for group in groups if not group.at_edge]
    if style == "row":
        _rows(core, inner)
    else:
        _common_centroid(core, core_rows, columns, inner)
    sites.update(core)
    return Placement(rows, columns, sites, groups, style)


def _rows(sites, groups):
    """Groups in reading order from the south-west, largest first."""
    free = [site for site in sorted(sites) if sites[site] is None]
    ordered = sorted(groups, key=lambda group: -group.units)
    names = [group.name for group in ordered for _ in range(group.units)]
    for site, name in zip(free, names):
        sites[site] = name


def _distance(site, rows, columns):
    row, column = site
    return math.hypot(column - (columns - 1) / 2, row - (rows - 1) / 2)


def _angle(site, rows, columns):
    row, column = site
    return math.atan2(row - (rows - 1) / 2, column - (columns - 1) / 2) % (2 * math.pi)


def _common_centroid(sites, rows, columns, groups):
    """Point-symmetric pairs about the array centre: each even part of a group takes whole pairs,
    so its centroid is the centre, and the odd units take the innermost sites left."""
    def mirror(site):
        return rows - 1 - site[0], columns - 1 - site[1]

    def order(site):
        return _distance(site, rows, columns), _angle(site, rows, columns)

    # pairs, the centre site of an odd grid, and sites whose mirror an edge group holds
    free = sorted((site for site in sites if sites[site] is None), key=order)
    pairs = []
    orphans = []
    for site in free:
        if any(site in pair for pair in pairs):
            continue
        partner = mirror(site)
        if partner == site:
            pairs.append((site,))
        elif sites.get(partner, "edge") is None:
            pairs.append((site, partner))
        else:
            orphans.append(site)

    odd = [group.name for group in groups if group.units % 2]
    spares = len(free) - sum(group.units for group in groups)

    # spares take the outermost orphans, odd units the rest of them and then the innermost sites
    spare_orphans = orphans[len(orphans) - min(spares, len(orphans)):]
    spares -= len(spare_orphans)
    leftover = []
    odd_sites = [site for site in orphans if site not in spare_orphans]
    while len(odd_sites) < len(odd) and pairs:
        odd_sites.extend(pairs.pop(0))
    odd_sites.sort(key=order)
    for site, name in zip(odd_sites, odd):
        sites[site] = name
    unused = odd_sites[len(odd):]
    for site in reversed(unused):
        if spares > 0:
            spares -= 1
        else:
            leftover.append(site)

    # even parts: pairs from the centre outwards, each to the group furthest behind its share
    needs = {group.name: group.units // 2 for group in groups if group.units >= 2}
    total = sum(needs.values())
    given = {name: 0 for name in needs}
    for index, pair in enumerate(pairs[:total]):
        name = max((name for name in needs if given[name] < needs[name]),
                   key=lambda name: (needs[name] * (index + 1) / total - given[name], needs[name]))
        given[name] += 1
        for site in pair:
            sites[site] = name

    # whatever no pair could hold goes to the sites left, nearest the centre first
    rest = [name for name in needs for _ in range(2 * (needs[name] - given[name]))]
    open_sites = sorted(leftover + [site for pair in pairs[total:] for site in pair], key=order)
    if len(rest) > len(open_sites):
        raise LayoutError("the array has too few sites for its groups")
    for site, name in zip(open_sites, rest):
        sites[site] = name


def centroid_offsets(placement):
    """Each group's centroid offset from the array centre, in pitches: {name: (dx, dy, distance)}."""
    centre_row = (placement.rows - 1) / 2
    centre_column = (placement.columns - 1) / 2
    offsets = {}
    for group in placement.groups:
        units = placement.units_of(group.name)
        if len(units) != group.units:
            raise LayoutError(f"group {group.name} has {len(units)} units placed of {group.units}")
        dx = sum(column for _, column in units) / len(units) - centre_column
        dy = sum(row for row, _ in units) / len(units) - centre_row
        offsets[group.name] = (dx, dy, math.hypot(dx, dy))
    return offsets


def worst_offset(offsets, least_units=1, groups=None):
    """The group whose centroid lies furthest from the centre, among groups of at least least_units."""
    sizes = {group.name: group.units for group in groups} if groups else {}
    chosen = {name: value for name, value in offsets.items() if sizes.get(name, least_units) >= least_units}
    if not chosen:
        raise LayoutError("no group to judge")
    name = max(chosen, key=lambda name: chosen[name][2])
    return name, chosen[name][2]


def proposed_groups(n_bits):
    """The groups of the reduced-capacitance DAC: the binary groups largest first, then C_T and C_A
    on TOP and C_B and C_C on V1, the four of them at the edge beside Sd and Sd1."""
    from ..dac.topology import ProposedArray, TopologyError

    try:
        array = ProposedArray(n_bits)
    except TopologyError as error:
        raise LayoutError(str(error)) from None
    binary = [Group(cap.name, cap.units) for cap in reversed(array.capacitors) if cap.role == "binary"]
    return tuple(binary) + (Group("CT", 1, edge=True), Group("CA", 1, edge=True),
                            Group("CB", 1, top="V1"), Group("CC", 1, top="V1"))
