"""gilcap_mirror: NMOS current mirror, the diode-connected input centred among the output's units, dummy gates at the
row ends, a p-tap guard ring."""

import math

from .common import LayoutError, new_cell, port
from .mos_row import MAX_ROW_GATES, build_row, check_count, check_length, check_row, check_sizes, draw_row

CELL = "gilcap_mirror"
PORTS = ("IN", "OUT", "VSS")
GATE = {"A": "IN", "B": "IN"}
DRAIN = {"A": "IN", "B": "OUT"}
# a generator bound, beside the row's bound on its gates
MAX_RATIO = 16


def check_params(kit, w, l, ratio, fingers):
    check_length(CELL, "w", w)
    check_length(CELL, "l", l)
    check_count(kit, CELL, "ratio", ratio, 1, MAX_RATIO)
    check_count(kit, CELL, "fingers", fingers, 2, MAX_ROW_GATES // 2)
    if fingers % 2:
        raise LayoutError(f"{CELL} fingers must be even, got {fingers}")
    check_row(kit, CELL, fingers * (1 + ratio))
    if (fingers // 2) % 2 and ratio % 2:
        raise LayoutError(
            f"{CELL} ratio {ratio} with {fingers} fingers gives both devices an odd number of units, "
            "so the input cannot sit symmetric about the centre; use an even ratio or fingers a multiple of 4")
    check_sizes(kit, CELL, w, l, fingers)


def mirror_units(fingers, ratio):
    """2-finger units west to east: A's units spread evenly among B's, symmetric about the centre."""
    inputs = fingers // 2
    total = inputs * (1 + ratio)
    slots = set()
    for index in range(inputs // 2):
        slot = math.floor((index + 0.5) * total / inputs)
        slots |= {slot, total - 1 - slot}
    if inputs % 2:
        slots.add((total - 1) // 2)
    return tuple("A" if slot in slots else "B" for slot in range(total))


def mirror_row(fingers, ratio):
    return build_row(mirror_units(fingers, ratio), GATE, DRAIN, "VSS", "VSS")


def gilcap_mirror(kit, w, l, ratio, fingers, layout=None, name=CELL):
    check_params(kit, w, l, ratio, fingers)
    cell = new_cell(kit, name, layout)
    terminals = draw_row(cell, kit, mirror_row(fingers, ratio), w / fingers, l)
    for net in PORTS:
        metal, shape = terminals[net]
        port(cell, kit, metal, net, *shape)
    return cell
