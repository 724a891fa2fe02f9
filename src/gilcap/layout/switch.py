"""gilcap_switch: CMOS transmission gate with the inverter that drives its PMOS gate."""

import math

from .common import LayoutError, new_cell, snap

CELL = "gilcap_switch"
PORTS = ("A", "B", "EN", "VDD", "VSS")


def check_params(kit, wn, wp, l, fingers):
    for name, value in (("wn", wn), ("wp", wp), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"switch {name} must be a finite number, got {value!r}")
        if value <= 0:
            raise LayoutError(f"switch {name} must be positive, got {value} um")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"switch fingers must be a whole number of at least 1, got {fingers!r}")
    if l < kit.switch["l_min"]:
        raise LayoutError(f"switch l {l} um is under the {kit.name} minimum of {kit.switch['l_min']} um")
    for name, width in (("wn", wn), ("wp", wp)):
        finger = width / fingers
        if finger < kit.switch["w_min"]:
            raise LayoutError(
                f"switch {name} {width} um over {fingers} fingers gives {finger:g} um a finger, "
                f"under the {kit.name} minimum of {kit.switch['w_min']} um")
        if abs(snap(finger) - finger) > 1e-9:
            raise LayoutError(f"switch {name} {width} um over {fingers} fingers is off the 0.005 um grid")
        if finger > kit.switch.get("w_max", math.inf):
            raise LayoutError(
                f"switch {name} {width} um over {fingers} fingers gives {finger:g} um a finger, "
                f"over the {kit.name} maximum of {kit.switch['w_max']} um")
        narrow_grid = kit.switch.get("w_narrow_grid")
        if narrow_grid and finger < kit.switch["w_narrow"]:
            steps = finger / narrow_grid
            if abs(steps - round(steps)) > 1e-6:
                raise LayoutError(
                    f"switch {name} finger of {finger:g} um is under {kit.switch['w_narrow']} um "
                    f"and off the {narrow_grid} um grid of {kit.name}")


def gilcap_switch(kit, wn, wp, l, fingers, layout=None, name=CELL):
    check_params(kit, wn, wp, l, fingers)
    cell = new_cell(kit, name, layout)
    if kit.tag == "sky130":
        from .switch_sky130 import draw
    else:
        from .switch_sg13g2 import draw
    draw(cell, kit, wn, wp, l, fingers)
    return cell
