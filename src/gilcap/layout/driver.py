"""gilcap_driver: a bottom plate's driver, a transmission gate from VREF and an NMOS to VSS with
break-before-make between them from a non-overlapping pair, held on VSS while HOLD is high."""

import math

from .common import LayoutError, snap

CELL = "gilcap_driver"
PORTS = ("OUT", "D", "HOLD", "VREF", "VDD", "VSS")


def check_params(kit, wn, wp, wl, l, fingers):
    """Widths of the gate's NMOS and PMOS from VREF and of the NMOS to VSS, all over `fingers`, and
    the gate's length."""
    for label, value in (("wn", wn), ("wp", wp), ("wl", wl), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"driver {label} must be a finite number, got {value!r}")
        if value <= 0:
            raise LayoutError(f"driver {label} must be positive, got {value} um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"driver fingers must be a whole number of at least 1, got {fingers!r}")
    if l < kit.switch["l_min"]:
        raise LayoutError(f"driver l {l} um is under the {kit.name} minimum of {kit.switch['l_min']} um")
    for label, width, least in (("wn", wn, kit.switch["w_min"]), ("wp", wp, kit.switch["w_min"]),
                                ("wl", wl, kit.switch["inverter_wn"])):
        finger = width / fingers
        if finger < least - 1e-9:
            raise LayoutError(f"driver {label} {width} um over {fingers} fingers gives {finger:g} um a finger, "
                              f"under the {kit.name} minimum of {least} um")
        if abs(snap(finger) - finger) > 1e-9:
            raise LayoutError(f"driver {label} {width} um over {fingers} fingers is off the 0.005 um grid")
