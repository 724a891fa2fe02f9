"""A row of sg13_lv_nmos on ihp-sg13g2 from the kit's nmos PCell, with our own gate buses, straps and ties."""

import math
from dataclasses import dataclass

from .common import LayoutError, PCellDevice, box, snap, snap_up
from .mos_row import exit_pads
from .switch_sg13g2 import PCELLS


@dataclass(frozen=True)
class Frame:
    gates: tuple
    strips: tuple
    half: float
    pad: float
    poly_pad: float
    exits: dict
    levels: dict

    def centre(self, column):
        strip = self.strips[column]
        return snap((strip[0] + strip[2]) / 2)


def _um(value):
    return f"{snap(value):g}u"


def _rows(cell, kit, row, finger, l):
    """One nmos PCell with every gate of the row, dummies included, Activ from the origin."""
    model = kit.devices["nmos"]
    if model not in PCELLS:
        raise LayoutError(f"no SG13_dev PCell is known for {model!r}")
    count = len(row.gates)
    device = PCellDevice(cell, kit, PCELLS[model], w=_um(finger * count), l=_um(l), ng=count)
    device.place(0, 0)
    if len(device.gates()) != count or len(device.strips()) != count + 1:
        raise LayoutError(f"the {PCELLS[model]} PCell drew {len(device.gates())} gates and "
                          f"{len(device.strips())} strips for {count} fingers")
    return device


def _frame(kit, row, device):
    rule = kit.rule
    gates = tuple(device.gates())
    strips = tuple(device.strips())
    half = snap_up(rule("V1.a") / 2 + rule("V1.c"))
    pad = snap_up(max(rule("Cnt.a") / 2 + rule("M1.c1"), rule("V1.a") / 2 + rule("V1.c1"),
                      math.sqrt(rule("M1.d")) / 2))
    poly_pad = snap(rule("Cnt.a") + 2 * rule("Cnt.d"))
    first = snap((strips[0][0] + strips[0][2]) / 2)
    last = snap((strips[-1][0] + strips[-1][2]) / 2)
    exits = {"lower": snap(first - half - rule("M1.b") - pad), "upper": snap(last + half + rule("M1.b") + pad)}
    pitch = min(snap((b[0] + b[2]) / 2 - (a[0] + a[2]) / 2) for a, b in zip(strips, strips[1:]))
    if pitch - 2 * half < rule("M1.b"):
        raise LayoutError(f"strip pitch {pitch} um is too tight for the Metal1 straps")

    levels = {}
    contact = rule("Cnt.a")

    # under the row: lower gate bus, the down bus under its exit pad, then the east dummy's contact
    top = snap(min(gate[1] for gate in gates) - rule("Gat.b"))
    levels["lower"] = {"bus": (snap(top - poly_pad), top), "centre": snap(top - poly_pad / 2)}
    down_top = snap(levels["lower"]["centre"] - pad - rule("M1.b"))
    levels["down"] = (snap(down_top - 2 * half), down_top)
    east_top = snap(levels["down"][0] - rule("M1.b") - rule("M1.c1"))
    levels["east"] = (snap(east_top - contact), east_top)

    # over the row: upper gate bus, the up buses, then the west dummy's contact
    gate_top = max(gate[3] for gate in gates)
    above = gate_top
    if row.upper:
        bottom = snap(gate_top + rule("Gat.b"))
        levels["upper"] = {"bus": (bottom, snap(bottom + poly_pad)), "centre": snap(bottom + poly_pad / 2)}
        above = snap(levels["upper"]["centre"] + pad)
    height = snap_up(rule("V1.a") + 2 * rule("Mn.c1"))
    bottom = snap(above + rule("Mn.b"))
    levels["up"] = []
    for _ in row.up:
        levels["up"].append((bottom, snap(bottom + height)))
        bottom = snap(bottom + height + rule("Mn.b"))
    west_bottom = snap(levels["up"][-1][1] + rule("M1.b") + rule("M1.c1"))
    levels["west"] = (west_bottom, snap(west_bottom + contact))
    return Frame(gates, strips, half, pad, poly_pad, exits, levels)


def draw(cell, kit, row, finger, l):
    device = _rows(cell, kit, row, finger, l)
    frame = _frame(kit, row, device)
    _gates(cell, kit, frame, row)
    _contacts(cell, kit, frame, row)
    terminals = _straps(cell, kit, frame, row)
    return terminals, lambda ring: _taps(cell, kit, frame, row, ring)


def _dummy_contact(kit, frame, index, level):
    gate = frame.gates[index]
    x = snap((gate[0] + gate[2]) / 2 - kit.rule("Cnt.a") / 2)
    return x, level[0]


def _gates(cell, kit, frame, row):
    enclosure = kit.rule("Cnt.d")
    contact = kit.rule("Cnt.a")
    levels = frame.levels
    last = len(row.gates) - 1

    # gate fingers out to their bus
    for index, (gate, net) in enumerate(zip(frame.gates, row.gates)):
        if index in (0, last):
            continue
        if net == row.lower:
            box(cell, kit, "GatPoly", gate[0], levels["lower"]["bus"][1], gate[2], gate[1])
        else:
            box(cell, kit, "GatPoly", gate[0], gate[3], gate[2], levels["upper"]["bus"][0])

    # gate buses on to their exit contacts, west under the row and east over it
    for name, net in (("lower", row.lower), ("upper", row.upper)):
        if net is None:
            continue
        members = [gate for index, (gate, gate_net) in enumerate(zip(frame.gates, row.gates))
                   if gate_net == net and 0 < index < last]
        y1, y2 = levels[name]["bus"]
        if name == "lower":
            box(cell, kit, "GatPoly", frame.exits[name] - frame.poly_pad / 2, y1, members[-1][2], y2)
        else:
            box(cell, kit, "GatPoly", members[0][0], y1, frame.exits[name] + frame.poly_pad / 2, y2)

    # dummy gates out to their contacts, the west one up and the east one down
    for index, level in ((0, levels["west"]), (last, levels["east"])):
        gate = frame.gates[index]
        x, y = _dummy_contact(kit, frame, index, level)
        pad = (x - enclosure, y - enclosure, x + contact + enclosure, y + contact + enclosure)
        box(cell, kit, "GatPoly", *pad)
        if index == 0:
            box(cell, kit, "GatPoly", gate[0], gate[3], gate[2], pad[3])
        else:
            box(cell, kit, "GatPoly", gate[0], pad[1], gate[2], gate[1])


def _contacts(cell, kit, frame, row):
    contact = kit.rule("Cnt.a")
    last = len(row.gates) - 1
    for name, net in (("lower", row.lower), ("upper", row.upper)):
        if net is None:
            continue
        x = frame.exits[name]
        y = frame.levels[name]["centre"]
        box(cell, kit, "Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2)
    for index, level in ((0, frame.levels["west"]), (last, frame.levels["east"])):
        x, y = _dummy_contact(kit, frame, index, level)
        box(cell, kit, "Cont", x, y, x + contact, y + contact)


def _straps(cell, kit, frame, row):
    """Metal1 straps down to the down bus or up to their drain's Metal2 bus, and the gate exit pads.
    Returns {net: (metal, box)} of the nets that reach a port inside the ring."""
    rule = kit.rule
    via = rule("V1.a")
    half = frame.half
    levels = frame.levels
    terminals = {}

    # gate exit pads
    pads = exit_pads(cell, kit, frame, row, "Metal1")
    terminals.update({net: ("Metal1", pad) for net, pad in pads.items()})

    # down straps and their bus
    down = [index for index, net in enumerate(row.columns) if net == row.down]
    bottom, top = levels["down"]
    for index in down:
        x = frame.centre(index)
        box(cell, kit, "Metal1", x - half, bottom, x + half, frame.strips[index][3])
    bus = (snap(frame.centre(down[0]) - half), bottom, snap(frame.centre(down[-1]) + half), top)
    box(cell, kit, "Metal1", *bus)
    terminals[row.down] = ("Metal1", bus)

    # up straps, one Via1 each onto their bus
    bus_end = snap(via / 2 + rule("Mn.c1"))
    for net, (y1, y2) in zip(row.up, levels["up"]):
        y = snap((y1 + y2) / 2)
        members = [index for index, column in enumerate(row.columns) if column == net]
        for index in members:
            x = frame.centre(index)
            box(cell, kit, "Metal1", x - half, frame.strips[index][1], x + half, y + via / 2 + rule("V1.c1"))
            box(cell, kit, "Via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        west = frame.centre(members[0]) - bus_end

        # a gate that is also this drain rises from its exit pad on Metal2
        if net in pads:
            name = "lower" if net == row.lower else "upper"
            x = frame.exits[name]
            pad_y = levels[name]["centre"]
            box(cell, kit, "Via1", x - via / 2, pad_y - via / 2, x + via / 2, pad_y + via / 2)
            box(cell, kit, "Metal2", x - bus_end, pad_y - bus_end, x + bus_end, y2)
            west = min(west, x - bus_end)
        bus = (snap(west), y1, snap(frame.centre(members[-1]) + bus_end), y2)
        box(cell, kit, "Metal2", *bus)
        terminals[net] = ("Metal2", bus)
    return terminals


def _taps(cell, kit, frame, row, ring):
    """Metal1 from the dummies' contacts into the ring's, and a down bus on the ring's net out to its sides."""
    contact = kit.rule("Cnt.a")
    end = kit.rule("M1.c1")
    half = frame.half
    x1, y1, x2, y2 = ring["outer"]
    middle = ring["band"] / 2
    last = len(row.gates) - 1

    x, y = _dummy_contact(kit, frame, 0, frame.levels["west"])
    centre = x + contact / 2
    box(cell, kit, "Metal1", centre - half, y - end, centre + half, y2 - middle)
    x, y = _dummy_contact(kit, frame, last, frame.levels["east"])
    centre = x + contact / 2
    box(cell, kit, "Metal1", centre - half, y1 + middle, centre + half, y + contact + end)

    if row.down == row.body:
        bottom, top = frame.levels["down"]
        box(cell, kit, "Metal1", x1 + middle, bottom, x2 - middle, top)
