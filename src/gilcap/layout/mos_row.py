"""One row of the kit's core nmos in 2-finger units, a dummy gate at each end, as the pair and the mirror draw it."""

import math
from dataclasses import dataclass

import klayout.db as db

from .common import LayoutError, box, dbu, snap, snap_up
from .guard_ring import gilcap_guard_ring, ring_band_um, ring_clearance_um, south_straight

DUMMY = "D"

# A generator bound: a row holds at most 64 gates besides its two dummies. At sky130A's longest l it is
# 1.3 mm long, well inside klayout's 2147 um of 32-bit coordinates at 1 nm, and SG13G2's nmos PCell,
# which draws the whole row, takes up to 100 gates (maxNG).
MAX_ROW_GATES = 64


@dataclass(frozen=True)
class Row:
    """Nets of a row, west to east. Each unit is source, gate, drain, gate, source, and neighbours
    share their source column. The lower gate net leaves west on a bus under the row, the upper one
    east on a bus over it. Columns of `down` join a first-metal bus under the row, and each net of
    `up` has a second-metal bus over the row, nearest first."""

    units: tuple
    gates: tuple
    devices: tuple
    columns: tuple
    lower: str
    upper: str | None
    down: str
    up: tuple
    body: str


def build_row(units, gate, drain, source, body, upper=None):
    """The row of `units` (device names), with `gate` and `drain` nets by device, one source net,
    and dummies on the body net with both their diffusions on the source net."""
    gates = [body]
    devices = [DUMMY]
    columns = [source, source]
    for unit in units:
        gates += [gate[unit]] * 2
        devices += [unit] * 2
        columns += [drain[unit], source]
    gates.append(body)
    devices.append(DUMMY)
    columns.append(source)
    lower = next(net for net in gates[1:-1] if net != upper)
    # a drain that is also the lower gate (a diode) takes the nearest bus, which its riser reaches
    up = tuple(sorted(dict.fromkeys(drain[unit] for unit in units), key=lambda net: net != lower))
    return Row(tuple(units), tuple(gates), tuple(devices), tuple(columns), lower, upper, source, up, body)


def exit_pads(cell, kit, frame, row, metal):
    """Pads on `metal` where the lower and upper gate nets leave the row. Returns {net: box}."""
    pads = {}
    for name, net in (("lower", row.lower), ("upper", row.upper)):
        if net is None:
            continue
        x = frame.exits[name]
        y = frame.levels[name]["centre"]
        pads[net] = (snap(x - frame.pad), snap(y - frame.pad), snap(x + frame.pad), snap(y + frame.pad))
        box(cell, kit, metal, *pads[net])
    return pads


def limits(kit):
    try:
        return kit.raw["nmos"]
    except KeyError:
        raise LayoutError(f"{kit.name} has no [nmos] table") from None


def check_length(cell, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"{cell} {name} must be a finite number of um, got {value!r}")
    if value <= 0:
        raise LayoutError(f"{cell} {name} must be positive, got {value} um")


def check_count(kit, cell, name, value, least, most):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise LayoutError(f"{cell} {name} must be a whole number of at least {least}, got {value!r}")
    if value > most:
        raise LayoutError(f"{cell} {name} {value} is over the maximum of {most} on {kit.name}")


def check_row(kit, cell, gates):
    """The gates of a row besides its dummies."""
    if gates > MAX_ROW_GATES:
        raise LayoutError(f"{cell} row of {gates} gates is over the maximum of {MAX_ROW_GATES} on {kit.name}")


def check_sizes(kit, cell, w, l, fingers):
    """Length and finger width (w over fingers) against the kit's core nmos and the grid."""
    nmos = limits(kit)
    if l < nmos["l_min"]:
        raise LayoutError(f"{cell} l {l} um is under the {kit.name} minimum of {nmos['l_min']} um")
    if l > nmos["l_max"]:
        raise LayoutError(f"{cell} l {l} um is over the {kit.name} maximum of {nmos['l_max']} um")
    if abs(snap(l) - l) > 1e-9:
        raise LayoutError(f"{cell} l {l} um is off the 0.005 um grid")

    finger = w / fingers
    if finger < nmos["w_min"]:
        raise LayoutError(f"{cell} w {w} um over {fingers} fingers gives {finger:g} um a finger, "
                          f"under the {kit.name} minimum of {nmos['w_min']} um")
    if finger > nmos["w_max"]:
        raise LayoutError(f"{cell} w {w} um over {fingers} fingers gives {finger:g} um a finger, "
                          f"over the {kit.name} maximum of {nmos['w_max']} um")
    if abs(snap(finger) - finger) > 1e-9:
        raise LayoutError(f"{cell} w {w} um over {fingers} fingers is off the 0.005 um grid")
    narrow_grid = nmos.get("w_narrow_grid")
    if narrow_grid and finger < nmos["w_narrow"]:
        steps = finger / narrow_grid
        if abs(steps - round(steps)) > 1e-6:
            raise LayoutError(f"{cell} finger of {finger:g} um is under {nmos['w_narrow']} um "
                              f"and off the {narrow_grid} um grid of {kit.name}")


def draw_row(cell, kit, row, finger, l):
    """Draw the row, its routing and its guard ring, with the ring's lower-left corner on the origin.
    Returns {net: (metal, box)} for the ports."""
    if kit.tag == "sky130":
        from .mos_row_sky130 import draw
    else:
        from .mos_row_sg13g2 import draw
    terminals, tie = draw(cell, kit, row, snap(finger), snap(l))
    ring = place_ring(cell, kit)
    tie(ring)
    terminals[row.body] = (kit.raw["guard_ring"]["metal"], ring["south"])

    x1, y1, _, _ = ring["outer"]
    cell.transform(db.Trans(-dbu(x1), -dbu(y1)))
    return {net: (metal, (snap(a - x1), snap(b - y1), snap(c - x1), snap(d - y1)))
            for net, (metal, (a, b, c, d)) in terminals.items()}


def place_ring(cell, kit):
    """A p-tap guard ring round everything drawn so far, at the ring's clearance. Returns its outer
    box, band width and the straight of its first metal along the south side."""
    band = ring_band_um(kit, "p")
    clearance = ring_clearance_um(kit, "p")
    extent = cell.dbbox()
    x1 = -snap_up(-(extent.left - clearance - band))
    y1 = -snap_up(-(extent.bottom - clearance - band))
    x2 = snap_up(extent.right + clearance + band)
    y2 = snap_up(extent.top + clearance + band)
    ring = gilcap_guard_ring(kit, snap(x2 - x1), snap(y2 - y1), "p", layout=cell.layout(),
                             name=f"ring_of_{cell.name}")
    cell.insert(db.CellInstArray(ring.cell_index(), db.Trans(dbu(x1), dbu(y1))))
    return {"outer": (x1, y1, x2, y2), "band": band, "south": south_straight(kit, ring, x1, y1, x2, y2)}
