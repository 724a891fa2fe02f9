"""gilcap_switch: CMOS transmission gate with the inverter that drives its PMOS gate."""

import math

from .common import GRID_UM, LayoutError, new_cell, snap

CELL = "gilcap_switch"
PORTS = ("A", "B", "EN", "VDD", "VSS")

# A generator bound: a row of 64 gates is 1.3 mm long at sky130A's longest l, well inside klayout's
# 2147 um of 32-bit coordinates at 1 nm, and under the 100 gates (maxNG) of SG13G2's PCells.
MAX_FINGERS = 64


def check_fingers(kit, label, fingers):
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"{label} fingers must be a whole number of at least 1, got {fingers!r}")
    if fingers > MAX_FINGERS:
        raise LayoutError(f"{label} fingers {fingers} is over the maximum of {MAX_FINGERS} on {kit.name}")


def check_gate_length(kit, label, l):
    """The transmission gate's length against the kit's range and the grid, which the layout would
    otherwise round to while the schematic keeps the value asked for."""
    if l < kit.switch["l_min"]:
        raise LayoutError(f"{label} l {l} um is under the {kit.name} minimum of {kit.switch['l_min']} um")
    if l > kit.switch["l_max"]:
        raise LayoutError(f"{label} l {l} um is over the {kit.name} maximum of {kit.switch['l_max']} um")
    if abs(snap(l) - l) > 1e-9:
        raise LayoutError(f"{label} l {l} um is off the {GRID_UM} um grid")


def check_finger(kit, label, name, width, fingers, least):
    """One device's width over its fingers against the least finger, the grid and the kit's widest
    finger."""
    finger = width / fingers
    if finger < least - 1e-9:
        raise LayoutError(f"{label} {name} {width} um over {fingers} fingers gives {finger:g} um a finger, "
                          f"under the {kit.name} minimum of {least} um")
    if abs(snap(finger) - finger) > 1e-9:
        raise LayoutError(f"{label} {name} {width} um over {fingers} fingers is off the {GRID_UM} um grid")
    if finger > kit.switch["w_max"] + 1e-9:
        raise LayoutError(f"{label} {name} {width} um over {fingers} fingers gives {finger:g} um a finger, "
                          f"over the {kit.name} maximum of {kit.switch['w_max']} um")
    narrow_grid = kit.switch.get("w_narrow_grid")
    if narrow_grid and finger < kit.switch["w_narrow"]:
        steps = finger / narrow_grid
        if abs(steps - round(steps)) > 1e-6:
            raise LayoutError(f"{label} {name} finger of {finger:g} um is under {kit.switch['w_narrow']} um "
                              f"and off the {narrow_grid} um grid of {kit.name}")


def check_params(kit, wn, wp, l, fingers):
    for name, value in (("wn", wn), ("wp", wp), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"switch {name} must be a finite number, got {value!r}")
        if value <= 0:
            raise LayoutError(f"switch {name} must be positive, got {value} um")
    check_fingers(kit, "switch", fingers)
    check_gate_length(kit, "switch", l)
    for name, width in (("wn", wn), ("wp", wp)):
        check_finger(kit, "switch", name, width, fingers, kit.switch["w_min"])


def gilcap_switch(kit, wn, wp, l, fingers, layout=None, name=CELL):
    check_params(kit, wn, wp, l, fingers)
    cell = new_cell(kit, name, layout)
    if kit.tag == "sky130":
        from .switch_sky130 import draw
    else:
        from .switch_sg13g2 import draw
    draw(cell, kit, wn, wp, l, fingers)
    return cell
