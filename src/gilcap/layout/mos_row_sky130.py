"""A row of nfet_01v8 on sky130A in our own geometry, with its gate buses, straps and ties to the guard ring."""

import math
from dataclasses import dataclass

from .common import LayoutError, box, cuts, snap, snap_up
from .mos_row import exit_pads


@dataclass(frozen=True)
class Frame:
    finger: float
    l: float
    contact: float
    gates: tuple
    columns: tuple
    right: float
    half: float
    pad: float
    exits: dict
    levels: dict

    def centre(self, column):
        return snap(self.columns[column] + self.contact / 2)


def _frame(kit, row, finger, l):
    rule = kit.rule
    contact = rule("licon.1")
    gate_to_contact = rule("licon.11")

    # x: gates and licon columns as the switch spaces them
    end_region = snap(max(rule("poly.7"), rule("licon.5c") + contact + gate_to_contact))
    inner_region = snap(max(rule("poly.7"), 2 * gate_to_contact + contact))
    pitch = snap(l + inner_region)
    gates = tuple(snap(end_region + index * pitch) for index in range(len(row.gates)))
    columns = [snap(end_region - gate_to_contact - contact)]
    columns += [snap(gate + l + (inner_region - contact) / 2) for gate in gates[:-1]]
    columns.append(snap(gates[-1] + l + gate_to_contact))
    right = snap(gates[-1] + l + end_region)

    # met1 columns hold an mcon and a via1; exit pads an mcon, a via1 and the met1 area
    half = snap_up(max(rule("ct.1") / 2 + rule("m1.4"), rule("via.1a") / 2 + rule("via.4a")))
    pad = snap_up(max(rule("ct.1") / 2 + rule("m1.5"), rule("via.1a") / 2 + rule("via.5a"),
                      math.sqrt(rule("m1.6")) / 2))
    if pitch - 2 * half < rule("m1.2") or pitch - contact < rule("li.3"):
        raise LayoutError(f"finger pitch {pitch} um is too tight for the met1 and li columns")
    first = snap(columns[0] + contact / 2)
    last = snap(columns[-1] + contact / 2)
    exits = {"lower": snap(first - half - rule("m1.2") - pad), "upper": snap(last + half + rule("m1.2") + pad)}

    levels = _levels(kit, row, finger, half, pad)
    return Frame(finger, l, contact, gates, tuple(columns), right, half, pad, exits, levels)


def _poly_level(kit, edge, downward):
    """Gate bus next to the row: its poly and licon rows, from `edge` away from the row."""
    rule = kit.rule
    sign = -1 if downward else 1
    near = snap(edge + sign * rule("poly.2"))
    contact_near = snap(near + sign * rule("licon.8"))
    contact_far = snap(contact_near + sign * rule("licon.1"))
    far = snap(contact_far + sign * rule("licon.8"))
    low, high = sorted((near, far))
    contact_low, contact_high = sorted((contact_near, contact_far))
    return {"bus": (low, high), "contact": (contact_low, contact_high),
            "centre": snap((contact_low + contact_high) / 2)}


def _levels(kit, row, finger, half, pad):
    """y of every routing level: gate buses next to the row, the down bus, the up buses and the
    dummies' contacts beyond them."""
    rule = kit.rule
    contact = rule("licon.1")
    npc = rule("licon.15")
    endcap = rule("poly.8")
    levels = {}

    # under the row: lower gate bus, the down bus under its exit pad, then the east dummy's contact
    lower = _poly_level(kit, -endcap, downward=True)
    levels["lower"] = lower
    down_top = snap(lower["centre"] - pad - rule("m1.2"))
    levels["down"] = (snap(down_top - 2 * half), down_top)
    east_top = snap(levels["down"][0] - npc)
    levels["east"] = (snap(east_top - contact), east_top)

    # over the row: upper gate bus, the up buses, then the west dummy's contact
    above = snap(finger + endcap)
    if row.upper:
        upper = _poly_level(kit, finger + endcap, downward=False)
        levels["upper"] = upper
        above = max(upper["bus"][1], upper["contact"][1] + npc, upper["centre"] + pad)
    height = snap_up(rule("via.1a") + 2 * rule("m2.5"))
    bottom = snap(above + rule("m2.2"))
    levels["up"] = []
    for _ in row.up:
        levels["up"].append((bottom, snap(bottom + height)))
        bottom = snap(bottom + height + rule("m2.2"))
    west_bottom = snap(levels["up"][-1][1] + npc)
    levels["west"] = (west_bottom, snap(west_bottom + contact))
    return levels


def draw(cell, kit, row, finger, l):
    frame = _frame(kit, row, finger, l)
    _rows(cell, kit, frame)
    _gates(cell, kit, frame, row)
    _contacts(cell, kit, frame, row)
    terminals = _straps(cell, kit, frame, row)
    return terminals, lambda ring: _taps(cell, kit, frame, row, ring)


def _rows(cell, kit, frame):
    implant = kit.rule("nsd.5a")
    box(cell, kit, "diff", 0, 0, frame.right, frame.finger)
    box(cell, kit, "nsdm", -implant, -implant, frame.right + implant, frame.finger + implant)


def _dummy_pad(kit, frame, index, level):
    """Poly around the licon of a dummy gate's far contact."""
    rule = kit.rule
    contact = rule("licon.1")
    centre = snap(frame.gates[index] + frame.l / 2)
    x1 = snap(centre - contact / 2)
    return (x1, level[0]), (snap(x1 - rule("licon.8")), snap(level[0] - rule("licon.8a")),
                            snap(x1 + contact + rule("licon.8")), snap(level[1] + rule("licon.8a")))


def _gates(cell, kit, frame, row):
    endcap = kit.rule("poly.8")
    top = snap(frame.finger + endcap)
    levels = frame.levels
    last = len(row.gates) - 1

    # gate fingers, each reaching its bus
    for index, (x, net) in enumerate(zip(frame.gates, row.gates)):
        if index in (0, last):
            continue
        if net == row.lower:
            box(cell, kit, "poly", x, levels["lower"]["bus"][1], x + frame.l, top)
        else:
            box(cell, kit, "poly", x, -endcap, x + frame.l, levels["upper"]["bus"][0])

    # gate buses
    for name, net in (("lower", row.lower), ("upper", row.upper)):
        if net is None:
            continue
        members = [x for index, (x, gate) in enumerate(zip(frame.gates, row.gates))
                   if gate == net and 0 < index < last]
        y1, y2 = levels[name]["bus"]
        box(cell, kit, "poly", members[0], y1, members[-1] + frame.l, y2)

    # dummy gates out to their contacts, the west one up and the east one down
    _, west = _dummy_pad(kit, frame, 0, levels["west"])
    box(cell, kit, "poly", *west)
    box(cell, kit, "poly", frame.gates[0], -endcap, frame.gates[0] + frame.l, west[3])
    _, east = _dummy_pad(kit, frame, last, levels["east"])
    box(cell, kit, "poly", *east)
    box(cell, kit, "poly", frame.gates[last], east[1], frame.gates[last] + frame.l, top)


def _contacts(cell, kit, frame, row):
    rule = kit.rule
    contact = rule("licon.1")
    mcon = rule("ct.1")
    enclosure = rule("licon.5c")
    li_enclosure = rule("li.5")
    npc = rule("licon.15")
    last = len(row.gates) - 1

    # source and drain columns
    for x in frame.columns:
        cuts(cell, kit, "licon", x, enclosure, x + contact, frame.finger - enclosure, contact, rule("licon.2"))
        cuts(cell, kit, "mcon", x, enclosure, x + mcon, frame.finger - enclosure, mcon, rule("ct.2"))
        box(cell, kit, "li", x, enclosure - li_enclosure, x + contact, frame.finger - enclosure + li_enclosure)

    # gate buses: licons along the bus, li out to the exit, west for the lower bus and east for the upper
    inset = max(rule("licon.8a"), li_enclosure)
    for name, net in (("lower", row.lower), ("upper", row.upper)):
        if net is None:
            continue
        level = frame.levels[name]
        members = [x for index, (x, gate) in enumerate(zip(frame.gates, row.gates))
                   if gate == net and 0 < index < last]
        x1 = snap(members[0] + inset)
        x2 = snap(members[-1] + frame.l - inset)
        y1, y2 = level["contact"]
        cuts(cell, kit, "licon", x1, y1, x2, y2, contact, rule("licon.2"))
        box(cell, kit, "npc", x1 - npc, y1 - npc, x2 + npc, y2 + npc)
        exit_x = frame.exits[name]
        box(cell, kit, "mcon", exit_x - mcon / 2, y1, exit_x + mcon / 2, y2)
        if name == "lower":
            box(cell, kit, "li", exit_x - mcon / 2 - li_enclosure, y1, members[-1] + frame.l, y2)
        else:
            box(cell, kit, "li", members[0], y1, exit_x + mcon / 2 + li_enclosure, y2)

    # the dummies' far contacts
    for index, level in ((0, frame.levels["west"]), (last, frame.levels["east"])):
        (x, y), _ = _dummy_pad(kit, frame, index, level)
        box(cell, kit, "licon", x, y, x + contact, y + contact)
        box(cell, kit, "npc", x - npc, y - npc, x + contact + npc, y + contact + npc)


def _straps(cell, kit, frame, row):
    """met1 columns down to the down bus or up to their drain's met2 bus, and the gate exit pads.
    Returns {net: (metal, box)} of the nets that reach a port inside the ring."""
    rule = kit.rule
    enclosure = rule("licon.5c")
    m1_end = rule("m1.5")
    via = rule("via.1a")
    via_end = rule("via.5a")
    half = frame.half
    levels = frame.levels
    terminals = {}

    # gate exit pads
    pads = exit_pads(cell, kit, frame, row, "met1")
    terminals.update({net: ("met1", pad) for net, pad in pads.items()})

    # down columns and their bus
    down = [frame.centre(index) for index, net in enumerate(row.columns) if net == row.down]
    bottom, top = levels["down"]
    for x in down:
        box(cell, kit, "met1", x - half, bottom, x + half, frame.finger - enclosure + m1_end)
    bus = (snap(down[0] - half), bottom, snap(down[-1] + half), top)
    box(cell, kit, "met1", *bus)
    terminals[row.down] = ("met1", bus)

    # up columns, one via1 each onto their bus
    bus_end = snap(via / 2 + rule("m2.5"))
    for net, (y1, y2) in zip(row.up, levels["up"]):
        y = snap((y1 + y2) / 2)
        xs = [frame.centre(index) for index, column in enumerate(row.columns) if column == net]
        for x in xs:
            box(cell, kit, "met1", x - half, enclosure - m1_end, x + half, y + via / 2 + via_end)
            box(cell, kit, "via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        west = xs[0] - bus_end

        # a gate that is also this drain rises from its exit pad on met2
        if net in pads:
            x = frame.exits["lower"] if net == row.lower else frame.exits["upper"]
            pad_y = levels["lower" if net == row.lower else "upper"]["centre"]
            box(cell, kit, "via1", x - via / 2, pad_y - via / 2, x + via / 2, pad_y + via / 2)
            riser = snap(via / 2 + rule("m2.4"))
            box(cell, kit, "met2", x - riser, pad_y - via / 2 - rule("m2.5"), x + riser, y2)
            west = min(west, x - riser)
        bus = (snap(west), y1, snap(xs[-1] + bus_end), y2)
        box(cell, kit, "met2", *bus)
        terminals[net] = ("met2", bus)
    return terminals


def _taps(cell, kit, frame, row, ring):
    """li from the dummies' contacts into the ring's li, and a down bus on the ring's net out to its sides."""
    contact = kit.rule("licon.1")
    li_enclosure = kit.rule("li.5")
    x1, y1, x2, y2 = ring["outer"]
    middle = ring["band"] / 2
    last = len(row.gates) - 1

    (x, y), _ = _dummy_pad(kit, frame, 0, frame.levels["west"])
    box(cell, kit, "li", x, y - li_enclosure, x + contact, y2 - middle)
    (x, y), _ = _dummy_pad(kit, frame, last, frame.levels["east"])
    box(cell, kit, "li", x, y1 + middle, x + contact, y + contact + li_enclosure)

    if row.down == row.body:
        bottom, top = frame.levels["down"]
        box(cell, kit, "met1", x1 + middle, bottom, x2 - middle, top)
