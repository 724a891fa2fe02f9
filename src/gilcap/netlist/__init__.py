"""SPICE views of the cells, rendered from the Jinja2 templates beside this module."""

from pathlib import Path

import jinja2

from ..layout.common import snap
from ..layout.guard_ring import CELLS, PORTS, check_kind


def templates(folder):
    """The Jinja2 environment of the SPICE templates in one folder."""
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


_templates = templates(Path(__file__).parent / "templates")


def um(kit, value):
    """A length as the kit's device models want it."""
    if kit.tag == "sg13g2":
        return f"{value:g}u"
    return f"{value:g}"


def render(cell, kit, **params):
    template = _templates.get_template(f"{cell}.spice.j2")
    return template.render(kit=kit, devices=kit.devices, um=lambda value: um(kit, value), **params)


def render_mim_unit(kit, side_um, name="gilcap_mim_unit"):
    from ..layout.mim import check_side

    check_side(kit, side_um)
    return render("gilcap_mim_unit", kit, name=name, side=side_um)


def render_switch(kit, wn, wp, l, fingers, name="gilcap_switch"):
    from ..layout.switch import check_params

    check_params(kit, wn, wp, l, fingers)
    switch = kit.switch
    return render("gilcap_switch", kit, name=name, wn=wn, wp=wp, l=l, fingers=fingers,
                  finger_wn=wn / fingers, finger_wp=wp / fingers, gate_nmos=switch["nmos"],
                  gate_pmos=switch["pmos"], inverter_wn=switch["inverter_wn"],
                  inverter_wp=switch["inverter_wp"], inverter_l=switch["inverter_l"])


def render_diffpair(kit, w, l, fingers, name="gilcap_diffpair"):
    from ..layout.diffpair import check_params

    check_params(kit, w, l, fingers)
    return render("gilcap_diffpair", kit, name=name, l=l, fingers=fingers, finger_w=snap(w / fingers))


def render_mirror(kit, w, l, ratio, fingers, name="gilcap_mirror"):
    from ..layout.mirror import check_params

    check_params(kit, w, l, ratio, fingers)
    return render("gilcap_mirror", kit, name=name, l=l, ratio=ratio, fingers=fingers, finger_w=snap(w / fingers))


def render_driver(kit, wn, wp, wl, l, fingers, name="gilcap_driver"):
    """The driver's schematic: its input logic from the kit's core devices at the switch's inverter
    size, its transmission gate from the kit's driver devices."""
    from ..layout.driver import check_params

    check_params(kit, wn, wp, wl, l, fingers)
    switch = kit.switch
    return render("gilcap_driver", kit, name=name, l=l, fingers=fingers, finger_wn=snap(wn / fingers),
                  finger_wp=snap(wp / fingers), finger_wl=snap(wl / fingers), gate_nmos=kit.driver["nmos"],
                  gate_pmos=kit.driver["pmos"], logic_nmos=kit.devices["nmos"], logic_pmos=kit.devices["pmos"],
                  logic_wn=switch["inverter_wn"], logic_wp=switch["inverter_wp"], logic_l=switch["inverter_l"])


def render_guard_ring(kit, kind="p", name=None):
    check_kind(kind)
    return render("gilcap_guard_ring", kit, name=name or CELLS[kind], port=PORTS[kind])


def render_cap_array(kit, groups, style, side, name="gilcap_cap_array"):
    """The array's schematic, one gilcap_mim_unit a unit with dummies included, and the unit's own."""
    from ..layout.cap_array import array_ports, array_units, check_array

    check_array(kit, groups, style, side)
    units, dummies = array_units(groups, style)
    array = render("gilcap_cap_array", kit, name=name, style=style, side=side, units=units, dummies=dummies,
                   ports=array_ports(groups))
    return array + "\n" + render_mim_unit(kit, side)
