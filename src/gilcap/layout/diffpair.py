"""gilcap_diffpair: NMOS differential pair in common-centroid order, dummy gates at the row ends, a p-tap guard ring."""

from .common import LayoutError, new_cell, port
from .mos_row import MAX_ROW_GATES, build_row, check_count, check_length, check_sizes, draw_row

CELL = "gilcap_diffpair"
PORTS = ("INP", "INN", "OUTP", "OUTN", "TAIL", "VSS")
GATE = {"A": "INP", "B": "INN"}
DRAIN = {"A": "OUTP", "B": "OUTN"}


def check_params(kit, w, l, fingers):
    check_length(CELL, "w", w)
    check_length(CELL, "l", l)
    check_count(kit, CELL, "fingers", fingers, 4, MAX_ROW_GATES // 2)
    if fingers % 4:
        raise LayoutError(f"{CELL} fingers must be a multiple of 4, got {fingers}")
    check_sizes(kit, CELL, w, l, fingers)


def pair_units(fingers):
    """2-finger units west to east: A B B A, once for every four fingers of a side."""
    return ("A", "B", "B", "A") * (fingers // 4)


def pair_row(fingers):
    return build_row(pair_units(fingers), GATE, DRAIN, "TAIL", "VSS", upper=GATE["B"])


def gilcap_diffpair(kit, w, l, fingers, layout=None, name=CELL):
    check_params(kit, w, l, fingers)
    cell = new_cell(kit, name, layout)
    terminals = draw_row(cell, kit, pair_row(fingers), w / fingers, l)
    for net in PORTS:
        metal, shape = terminals[net]
        port(cell, kit, metal, net, *shape)
    return cell
