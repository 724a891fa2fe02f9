"""gilcap_mim_unit: one square MIM capacitor with TOP and BOT on metal."""

import math

from .common import LayoutError, box, ihp_pcell, new_cell, port, snap, snap_up, via_array

CELL = "gilcap_mim_unit"


def minimum_side(kit):
    """The least side whose layout passes the kit's rules: the generator's own limit, the least MIM
    area where the kit has one, and a top plate over the PCell's vias at least as wide as its rule."""
    mim = kit.mim
    least = mim["side_min_um"]
    if "area_min_um2" in mim:
        least = max(least, snap_up(math.sqrt(mim["area_min_um2"])))
    if "top_vias" in mim:
        # the fewest vias a row whose top plate meets its width rule, and the side that holds them
        vias = mim["top_vias"]
        pitch = vias["size"] + vias["space"]
        width = kit.rule(mim["top_width_rule"]) - 2 * vias["top_enclosure"] + vias["space"]
        count = math.ceil(width / pitch - 1e-9)
        least = max(least, snap_up(count * pitch - vias["space"] + 2 * vias["mim_enclosure"]))
    return least


def top_overhang(kit, side_um):
    """How far the unit's top plate reaches past its capacitor on each side. The SG13G2 PCell's
    TopMetal1 follows its Vmim array, so it can stand out by a few tens of nanometres; a top plate
    inside its capacitor reaches nothing."""
    vias = kit.mim.get("top_vias")
    if not vias:
        return 0.0
    pitch = vias["size"] + vias["space"]
    count = math.floor((side_um - 2 * vias["mim_enclosure"] + vias["space"]) / pitch + 1e-6)
    width = count * vias["size"] + (count - 1) * vias["space"] + 2 * vias["top_enclosure"]
    return max(0.0, snap_up((width - side_um) / 2))


def check_side(kit, side_um):
    side_min = minimum_side(kit)
    side_max = kit.mim["side_max_um"]
    if isinstance(side_um, bool) or not isinstance(side_um, (int, float)) or not math.isfinite(side_um):
        raise LayoutError(f"MIM side must be a finite number, got {side_um!r}")
    if side_um < side_min:
        raise LayoutError(f"MIM side {side_um} um is under the {kit.name} minimum of {side_min} um")
    if side_um > side_max:
        raise LayoutError(f"MIM side {side_um} um is over the {kit.name} maximum of {side_max} um")
    if abs(snap(side_um) - side_um) > 1e-9:
        raise LayoutError(f"MIM side {side_um} um is off the 0.005 um grid")


def gilcap_mim_unit(kit, side_um, layout=None, name=CELL):
    check_side(kit, side_um)
    cell = new_cell(kit, name, layout)
    if kit.tag == "sky130":
        _draw_sky130(cell, kit, side_um)
    else:
        _draw_sg13g2(cell, kit, side_um)
    return cell


def _draw_sky130(cell, kit, side):
    mim = kit.mim
    enclosure = mim["bottom_enclosure"]

    # capm over the met3 bottom plate
    box(cell, kit, "capm", 0, 0, side, side)
    box(cell, kit, "met3", -enclosure, -enclosure, side + enclosure, side + enclosure)

    # top plate: via3 array up to met4, kept inside capm
    inset = mim["via_enclosure"]
    via_array(cell, kit, "via3", inset, inset, side - inset, side - inset, mim["via_size"], mim["via_space"])
    top_inset = inset - mim["top_via_enclosure"]
    box(cell, kit, "met4", top_inset, top_inset, side - top_inset, side - top_inset)

    # BOT tab on met3, out of the west side
    tab = mim["tab_width"]
    tab_x = -enclosure - mim["tab_clearance"]
    y1 = snap(side / 2 - tab / 2)
    box(cell, kit, "met3", tab_x, y1, -enclosure, y1 + tab)

    port(cell, kit, "met4", "TOP", top_inset, top_inset, side - top_inset, side - top_inset)
    port(cell, kit, "met3", "BOT", tab_x, y1, tab_x + tab, y1 + tab)


def _draw_sg13g2(cell, kit, side):
    layout = cell.layout()
    side_text = f"{side:g}u"
    device = ihp_pcell(layout, kit, "cmim", w=side_text, l=side_text)
    import klayout.db as db

    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    bottom = kit.mim["bottom"]
    top = kit.mim["top"]

    # the PCell's plates, as drawn
    layers = {name: layout.layer(*kit.layer(name)) for name in (bottom, top)}
    plate = device.bbox_per_layer(layers[bottom])
    top_plate = device.bbox_per_layer(layers[top])
    if plate.empty() or top_plate.empty():
        raise LayoutError("the cmim PCell drew no plates")
    to_um = layout.dbu

    # BOT tab on Metal5, out of the west side
    tab = kit.mim["tab_width"]
    x2 = plate.left * to_um
    x1 = x2 - kit.mim["tab_length"]
    y1 = snap(side / 2 - tab / 2)
    box(cell, kit, bottom, x1, y1, x2 + tab, y1 + tab)

    port(cell, kit, top, "TOP", top_plate.left * to_um, top_plate.bottom * to_um,
         top_plate.right * to_um, top_plate.top * to_um)
    port(cell, kit, bottom, "BOT", x1, y1, x1 + tab, y1 + tab)
