"""gilcap_cap_array: unit MIM capacitors in groups, a ring of dummy units and a p-tap guard ring.

Rows of units sit over channels that carry each group's bottom plates west to a bus, and the
buses run north. Top plates are strapped along each row on the upper metal to a spine east of the
array, so top-plate wiring never crosses a channel or a bus. A top net other than TOP leaves
northwards from the west end of the top row.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from .common import GRID_UM, LayoutError, box, dbu, ihp_pcell, new_cell, port, snap, snap_up, via, via_pad
from .guard_ring import gilcap_guard_ring, ring_band_um, ring_clearance_um, south_straight
from .mim import check_side, minimum_side, top_overhang
from .placement import TOP, check_groups, check_style, place

CELL = "gilcap_cap_array"
VSS = "VSS"

# space between the guard ring and what it encloses, over the rules' least
RING_MARGIN = 0.5
# the cell property that holds the ring's outer box in um, for the blocks that wire to it
RING_PROPERTY = "gilcap_ring_um"
# Generator bounds. The units of a 10-bit binary array and more groups than it has, which also keep the
# placement quick, and the span of the unit grid with its dummies, which leaves the buses and the guard
# ring round it inside the ring's own bound.
MAX_UNITS = 1024
MAX_GROUPS = 16
MAX_SPAN_UM = 1900.0


@dataclass(frozen=True)
class Frame:
    """The unit grid with its dummy ring: unit lower-left corners at (column * pitch_x, row * pitch_y)."""

    side: float
    enclosure: float
    pitch_x: float
    pitch_y: float
    rows: int
    columns: int
    ledge: dict

    def origin(self, row, column):
        return snap(column * self.pitch_x), snap(row * self.pitch_y)

    def centre(self, row, column):
        x, y = self.origin(row, column)
        return snap(x + self.side / 2), snap(y + self.side / 2)

    def ring_sites(self):
        return [(row, column) for row in range(self.rows) for column in range(self.columns)
                if row in (0, self.rows - 1) or column in (0, self.columns - 1)]


def ring_box(cell):
    """The outer box of an array's guard ring in um, as the array recorded it."""
    text = cell.property(RING_PROPERTY)
    if text is None:
        raise LayoutError(f"{cell.name} records no guard ring box")
    return tuple(float(value) for value in text.split())


def bottom_port(group):
    return f"BOT_{group}"


def check_array(kit, groups, style, side):
    """Groups, style and unit side against the bounds of the layout and the schematic. Returns the groups."""
    groups = check_groups(groups)
    check_style(style)
    check_side(kit, side)
    least = array_minimum_side(kit)
    if side < least - 1e-9:
        raise LayoutError(f"unit side {side} um is under the least of {least} um that {kit.name}'s array can draw")
    units = sum(group.units for group in groups)
    if units > MAX_UNITS:
        raise LayoutError(f"{CELL} of {units} units is over the maximum of {MAX_UNITS} units on {kit.name}")
    if len(groups) > MAX_GROUPS:
        raise LayoutError(f"{CELL} of {len(groups)} groups is over the maximum of {MAX_GROUPS} groups on {kit.name}")
    return groups


def check_span(kit, frame):
    """The unit grid with its dummies, before anything is drawn."""
    for label, span in (("wide", frame.columns * frame.pitch_x), ("high", frame.rows * frame.pitch_y)):
        if span > MAX_SPAN_UM + 1e-9:
            raise LayoutError(f"{CELL} of {frame.columns} x {frame.rows} sites of {frame.side} um units is "
                              f"{snap(span):g} um {label} with its dummies, over the maximum of {MAX_SPAN_UM:g} um "
                              f"on {kit.name}")


def gilcap_cap_array(kit, groups, style="common_centroid", unit=None, layout=None, name=CELL):
    side = kit.primitives["mim_side_um"] if unit is None else unit
    groups = check_array(kit, groups, style, side)
    placement = place(groups, style)
    channels = _channels(placement)
    frame = _frame(kit, side, channels, placement)
    check_span(kit, frame)

    cell = new_cell(kit, name, layout)
    _units(cell, kit, frame, placement)
    _dummy_bridges(cell, kit, frame)
    tracks = _tracks(cell, kit, frame, channels)
    buses = _buses(cell, kit, placement, tracks, frame)
    exits = _straps(cell, kit, frame, placement)
    ring = _guard_ring(cell, kit, frame, buses, exits)
    _ring_ties(cell, kit, frame, ring, buses)
    _exits(cell, kit, ring, buses, exits)
    _ports(cell, kit, ring, buses, exits, groups)
    return cell


# grid

def _channels(placement):
    """The bottom-plate nets of each active row, one track each in the channel below the row:
    {grid row: [(net, [grid columns])]}, west to east by first unit."""
    channels = {}
    for row in range(placement.rows):
        nets = {}
        for column in range(placement.columns):
            group = placement.sites[(row, column)]
            nets.setdefault(bottom_port(group) if group else VSS, []).append(column + 1)
        channels[row + 1] = sorted(nets.items(), key=lambda item: min(item[1]))
    return channels


def _ledge(kit, side):
    """Where each unit's vias sit below its capacitor, in unit coordinates: the tab via that takes
    the bottom plate down to the channel, the tie via that joins a dummy's plates, and how far the
    unit reaches south."""
    roles = kit.raw["cap_array"]
    enclosure = kit.mim["bottom_enclosure"]
    tab_pad = via_pad(kit, roles["tab_via"], roles["tab"])
    tie_top = via_pad(kit, roles["tie_via"], roles["top"])
    tie_plate = via_pad(kit, roles["tie_via"], roles["plate"])
    offset = snap_up(max(tab_pad, tie_top, tie_plate) + 0.1)
    centre = snap(side / 2)
    if kit.tag == "sky130":
        # below the plate, clear of capm by the deck's capm-to-met2 rule
        tab_y = tie_y = snap(-roles["cap_to_tab"] - tab_pad)
        tie_x = snap(centre + offset)
        bottom = snap(tab_y - max(via_pad(kit, roles["tab_via"], roles["plate"]), tie_plate))
        reach = bottom - roles["cap_to_plate"]
    else:
        # The tab via fits in the plate's enclosure of MIM, and the tie via stays clear of MIM. The tie's
        # TopMetal1 pad must stay within the top plate's width, which at the least side is no wider
        # than the pad, so there the tie moves to the unit's centre.
        tab_y = snap(-enclosure / 2)
        tie_x = snap(centre + offset)
        if tie_x + tie_top > side + top_overhang(kit, side):
            tie_x = centre
        tie_y = snap(-roles["cap_to_via"] - kit.raw["vias"][roles["tie_via"]]["size"] / 2)
        bottom = snap(min(-enclosure, tie_y - tie_plate))
        reach = tie_y - tie_top - kit.raw["metals"][roles["top"]]["space"] - top_overhang(kit, side)
    return {"tab_x": snap(centre - offset), "tab_y": tab_y, "tie_x": tie_x, "tie_y": tie_y,
            "bottom": bottom, "reach": snap(reach)}


def _frame(kit, side, channels, placement):
    roles = kit.raw["cap_array"]
    enclosure = kit.mim["bottom_enclosure"]
    ledge = _ledge(kit, side)
    pitch_x = snap_up(side + max(roles["unit_space"], roles.get("top_space", 0.0) + 2 * top_overhang(kit, side)))

    # rows: what hangs below a unit keeps its distance, and the channel holds its tracks
    most = max(len(nets) for nets in channels.values())
    tracks = -ledge["tab_y"] + (most - 1) * _track_pitch(kit) \
        + via_pad(kit, roles["track_via"], roles["tab"]) + roles["cap_to_tab"]
    gap_y = snap_up(max(-ledge["reach"], tracks, roles["unit_space"]))
    return Frame(side, enclosure, pitch_x, snap(side + gap_y), placement.rows + 2, placement.columns + 2, ledge)


def _track_pitch(kit):
    roles = kit.raw["cap_array"]
    pad = max(via_pad(kit, roles["track_via"], roles["track"]), via_pad(kit, roles["track_via"], roles["tab"]))
    return snap(2 * pad + max(kit.raw["metals"][roles["track"]]["space"], kit.raw["metals"][roles["tab"]]["space"]))


# units

def _unit_cells(kit, layout, side, ledge, name):
    """Three variants of one unit: active (tab via), dummy of the ring (tie via) and spare (both)."""
    cells = {}
    for kind, tab, tie in (("unit", True, False), ("dummy", False, True), ("spare", True, True)):
        cell = layout.create_cell(f"{kind}_of_{name}")
        if kit.tag == "sky130":
            _capacitor_sky130(cell, kit, side, ledge)
        else:
            _capacitor_sg13g2(cell, kit, side, ledge)
        _ledge_vias(cell, kit, side, ledge, tab, tie)
        cells[kind] = cell
    return cells


def _top_cuts(kit, side):
    """Lower-left corners of the via3 cuts from capm up to the top plate. Magic reads a via3 array
    inside capm as one MIM contact, which must not overlap the contact of the strap's via4 above it,
    so the cuts keep clear of that contact by the kit's margin."""
    mim = kit.mim
    roles = kit.raw["cap_array"]
    size, space, inset = mim["via_size"], mim["via_space"], mim["via_enclosure"]
    half = kit.raw["vias"][roles["strap_via"]]["size"] / 2 + roles["top_contact_keepout"]
    centre = snap(side / 2)
    width = side - 2 * inset
    count = math.floor((width - size) / (size + space) + 1e-9) + 1
    start = snap(inset + (width - (count * size + (count - 1) * space)) / 2)
    places = [snap(start + index * (size + space)) for index in range(count)]
    return [(x, y) for x in places for y in places
            if not (x < centre + half and x + size > centre - half and y < centre + half and y + size > centre - half)]


def array_minimum_side(kit):
    """The least unit side that the array can draw: the unit's own, and on sky130A one at which some
    via3 cuts stand clear of the strap's via4."""
    side = minimum_side(kit)
    if kit.tag == "sky130":
        while not _top_cuts(kit, side):
            side = snap(side + GRID_UM)
    return side


def _capacitor_sky130(cell, kit, side, ledge):
    roles = kit.raw["cap_array"]
    mim = kit.mim
    enclosure = mim["bottom_enclosure"]

    # capm on its bottom plate, with the ledge below
    box(cell, kit, mim["cap"], 0, 0, side, side)
    box(cell, kit, roles["plate"], -enclosure, -enclosure, side + enclosure, side + enclosure)
    pad = via_pad(kit, roles["tie_via"], roles["plate"])
    box(cell, kit, roles["plate"], ledge["tab_x"] - pad, ledge["bottom"], ledge["tie_x"] + pad, -enclosure)

    # top plate
    for x, y in _top_cuts(kit, side):
        box(cell, kit, mim["via"], x, y, x + mim["via_size"], y + mim["via_size"])
    top_inset = mim["via_enclosure"] - mim["top_via_enclosure"]
    box(cell, kit, roles["top"], top_inset, top_inset, side - top_inset, side - top_inset)


def _capacitor_sg13g2(cell, kit, side, ledge):
    roles = kit.raw["cap_array"]
    size = f"{side:g}u"
    device = ihp_pcell(cell.layout(), kit, "cmim", w=size, l=size)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # ledge under the tie via
    pad = via_pad(kit, roles["tie_via"], roles["plate"])
    enclosure = kit.mim["bottom_enclosure"]
    box(cell, kit, roles["plate"], ledge["tie_x"] - pad, ledge["bottom"], ledge["tie_x"] + pad, -enclosure)


def _ledge_vias(cell, kit, side, ledge, tab, tie):
    roles = kit.raw["cap_array"]
    if tab:
        via(cell, kit, roles["tab_via"], ledge["tab_x"], ledge["tab_y"])
    if tie:
        via(cell, kit, roles["tie_via"], ledge["tie_x"], ledge["tie_y"])
        pad = via_pad(kit, roles["tie_via"], roles["top"])
        box(cell, kit, roles["top"], ledge["tie_x"] - pad, ledge["tie_y"], ledge["tie_x"] + pad,
            min(side / 2, ledge["tie_y"] + 2 * pad))


def _units(cell, kit, frame, placement):
    cells = _unit_cells(kit, cell.layout(), frame.side, frame.ledge, cell.name)
    ring = set(frame.ring_sites())
    for row in range(frame.rows):
        for column in range(frame.columns):
            if (row, column) in ring:
                kind = "dummy"
            elif placement.sites[(row - 1, column - 1)] is None:
                kind = "spare"
            else:
                kind = "unit"
            x, y = frame.origin(row, column)
            cell.insert(db.CellInstArray(cells[kind].cell_index(), db.Trans(dbu(x), dbu(y))))

    # an array with no spare site leaves that variant unused
    for variant in cells.values():
        if variant.parent_cells() == 0:
            cell.layout().delete_cell(variant.cell_index())


def _dummy_bridges(cell, kit, frame):
    """The dummies' bottom plates joined all round the ring, as wide as the plates so that no pocket
    of space faces a capacitor."""
    plate = kit.raw["cap_array"]["plate"]
    enclosure = frame.enclosure
    last_row, last_column = frame.rows - 1, frame.columns - 1
    for row in (0, last_row):
        for column in range(last_column):
            x, y = frame.origin(row, column)
            box(cell, kit, plate, x + frame.side, y - enclosure, x + frame.pitch_x, y + frame.side + enclosure)
    for column in (0, last_column):
        for row in range(last_row):
            x, y = frame.origin(row, column)
            box(cell, kit, plate, x - enclosure, y + frame.side, x + frame.side + enclosure, y + frame.pitch_y)


# bottom-plate wiring

def _tracks(cell, kit, frame, channels):
    """Tabs from each unit's tab via down to its net's track in the channel below. Returns
    {net: [(y, east end)]}; the tracks themselves are drawn with the buses."""
    roles = kit.raw["cap_array"]
    pitch = _track_pitch(kit)
    tab_half = via_pad(kit, roles["tab_via"], roles["tab"])
    track_half = via_pad(kit, roles["track_via"], roles["track"])
    tracks = {}
    for row, nets in channels.items():
        _, y0 = frame.origin(row, 0)
        top_track = snap(y0 + frame.ledge["tab_y"])
        for index, (net, columns) in enumerate(nets):
            y = snap(top_track - index * pitch)
            east = 0.0
            for column in columns:
                x0, _ = frame.origin(row, column)
                x = snap(x0 + frame.ledge["tab_x"])
                box(cell, kit, roles["tab"], x - tab_half, y - track_half, x + tab_half, top_track + tab_half)
                via(cell, kit, roles["track_via"], x, y)
                east = max(east, x + track_half)
            tracks.setdefault(net, []).append((y, east))
    return tracks


def _bus_pitch(kit):
    roles = kit.raw["cap_array"]
    pad = via_pad(kit, roles["track_via"], roles["tab"])
    return snap(2 * pad + kit.raw["metals"][roles["tab"]]["space"])


def _buses(cell, kit, placement, tracks, frame):
    """One bus a net west of the dummy ring, joined to its tracks. Returns {net: (x, lowest track)}."""
    roles = kit.raw["cap_array"]
    pitch = _bus_pitch(kit)
    half = via_pad(kit, roles["track_via"], roles["tab"])
    track_half = via_pad(kit, roles["track_via"], roles["track"])
    order = [bottom_port(group.name) for group in placement.groups] + [VSS]
    first = snap(-frame.enclosure - RING_MARGIN - half)
    buses = {}
    for index, net in enumerate(net for net in order if net in tracks):
        x = snap(first - index * pitch)
        buses[net] = (x, min(y for y, _ in tracks[net]))
        for y, east in tracks[net]:
            box(cell, kit, roles["track"], x - track_half, y - track_half, east, y + track_half)
            via(cell, kit, roles["track_via"], x, y)
    return buses


# top-plate wiring

def _strap_half(kit):
    """Straps as wide as the pads of their vias."""
    roles = kit.raw["cap_array"]
    return via_pad(kit, roles["strap_via"], roles["strap"])


def _straps(cell, kit, frame, placement):
    """TOP: a strap over each row to a spine east of the array. Other top nets: a strap over their
    units in the top row and a riser north from it. Returns {net: (x1, x2, lowest y)}."""
    roles = kit.raw["cap_array"]
    half = _strap_half(kit)
    space = kit.raw["metals"][roles["strap"]]["space"]
    reach = max(0.0, snap(min(1.0, (frame.side - space) / 2)))

    # the spine stands clear of the east dummies, so that no unit has more TOP beside it than another
    east_plate = frame.origin(0, frame.columns - 1)[0] + frame.side + frame.enclosure
    spine_x = snap_up(east_plate + max(space, RING_MARGIN) + half)

    tops = {group.name: group.top for group in placement.groups}
    exits = {}
    lowest = None
    for row in range(placement.rows):
        members = {}
        for column in range(placement.columns):
            group = placement.sites[(row, column)]
            if group:
                members.setdefault(tops[group], []).append(column)
        for net, columns in members.items():
            centres = [frame.centre(row + 1, column + 1) for column in columns]
            y = centres[0][1]
            for x, _ in centres:
                via(cell, kit, roles["strap_via"], x, y)

            # each strap runs on over the gap beyond its end units, so that every unit has strap
            # over both of its sides and no group's weight depends on where its units sit
            west = snap(frame.origin(row + 1, columns[0] + 1)[0] - (frame.pitch_x - frame.side) - reach)
            if net == TOP:
                box(cell, kit, roles["strap"], west, y - half, spine_x + half, y + half)
                lowest = y if lowest is None else min(lowest, y)
            else:
                east = snap(frame.origin(row + 1, columns[-1] + 1)[0] + frame.pitch_x + reach)
                box(cell, kit, roles["strap"], west, y - half, east, y + half)
                riser = snap((centres[0][0] + centres[-1][0]) / 2)
                exits[net] = (riser - half, riser + half, y - half)
    exits[TOP] = (spine_x - half, spine_x + half, lowest - half)
    return exits


# guard ring and exits

def _guard_ring(cell, kit, frame, buses, exits):
    """A p-tap ring round the units, buses and spine. Returns its outer box and band width."""
    band = ring_band_um(kit, "p")
    clearance = max(ring_clearance_um(kit, "p"), RING_MARGIN)
    bus_half = via_pad(kit, kit.raw["cap_array"]["track_via"], kit.raw["cap_array"]["tab"])
    last_x, last_y = frame.origin(frame.rows - 1, frame.columns - 1)
    inner = (min(x for x, _ in buses.values()) - bus_half - clearance,
             frame.ledge["bottom"] - clearance,
             max([last_x + frame.side + frame.enclosure] + [x2 for _, x2, _ in exits.values()]) + clearance,
             last_y + frame.side + frame.enclosure + clearance)
    x1, y1 = snap(inner[0] - band), snap(inner[1] - band)
    x2, y2 = snap_up(inner[2] + band), snap_up(inner[3] + band)
    cell.set_property(RING_PROPERTY, " ".join(f"{value:g}" for value in (x1, y1, x2, y2)))
    ring = gilcap_guard_ring(kit, snap(x2 - x1), snap(y2 - y1), "p", layout=cell.layout(),
                             name=f"ring_of_{cell.name}")
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(dbu(x1), dbu(y1))))
    return {"outer": (x1, y1, x2, y2), "band": band, "south": south_straight(kit, ring, x1, y1, x2, y2)}


def _stack(cell, kit, vias, x, y):
    for name in vias:
        via(cell, kit, name, x, y)


def _ring_ties(cell, kit, frame, ring, buses):
    """The dummy ring's plates down to the guard ring under each south dummy, and the spare
    dummies' bus onto the ring where it crosses."""
    roles = kit.raw["cap_array"]
    x1, y1, x2, y2 = ring["outer"]
    band_y = snap(y1 + ring["band"] / 2)
    plate_half = via_pad(kit, roles["plate_to_ring"][0], roles["plate"])
    for column in range(frame.columns):
        x, _ = frame.centre(0, column)
        box(cell, kit, roles["plate"], x - plate_half, band_y - plate_half, x + plate_half, -frame.enclosure)
        _stack(cell, kit, roles["plate_to_ring"], x, band_y)
    if VSS in buses:
        _stack(cell, kit, roles["tab_to_ring"], buses[VSS][0], snap(y2 - ring["band"] / 2))


def _exits(cell, kit, ring, buses, exits):
    """Buses, risers and the spine carried north over the guard ring."""
    roles = kit.raw["cap_array"]
    _, _, _, y2 = ring["outer"]
    half = via_pad(kit, roles["track_via"], roles["tab"])
    for x, lowest in buses.values():
        box(cell, kit, roles["tab"], x - half, lowest - half, x + half, y2)
    for x1, x2, lowest in exits.values():
        box(cell, kit, roles["strap"], x1, lowest, x2, y2)


def _ports(cell, kit, ring, buses, exits, groups):
    """Top nets, then each group's bottom plates, at the north edge; VSS on the ring."""
    roles = kit.raw["cap_array"]
    x1, y1, x2, y2 = ring["outer"]
    strap_half = _strap_half(kit)
    bus_half = via_pad(kit, roles["track_via"], roles["tab"])
    for net in _top_nets(groups):
        left, right, _ = exits[net]
        port(cell, kit, roles["strap"], net, left, y2 - 2 * strap_half, right, y2)
    for group in groups:
        x, _ = buses[bottom_port(group.name)]
        port(cell, kit, roles["tab"], bottom_port(group.name), x - bus_half, y2 - 2 * bus_half, x + bus_half, y2)
    port(cell, kit, kit.raw["guard_ring"]["metal"], VSS, *ring["south"])


def _top_nets(groups):
    return [TOP] + [net for net in dict.fromkeys(group.top for group in groups) if net != TOP]


# schematic

@dataclass(frozen=True)
class Unit:
    name: str
    top: str
    bottom: str


def array_ports(groups):
    groups = check_groups(groups)
    return _top_nets(groups) + [bottom_port(group.name) for group in groups] + [VSS]


def array_units(groups, style):
    """The units of each group in order, and the number of dummies (ring and spare sites)."""
    groups = check_groups(groups)
    placement = place(groups, style)
    units = [Unit(f"{group.name}_{index}", group.top, bottom_port(group.name))
             for group in groups for index in range(group.units)]
    ring = 2 * (placement.rows + placement.columns) + 4
    return units, ring + len(placement.spares())
