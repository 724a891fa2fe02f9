"""gilcap_guard_ring: a closed tap ring, p+ on the substrate or n+ around the n-well that it fills."""

import math

import klayout.db as db

from .common import GRID_UM, LayoutError, PCellDevice, box, cuts, dbu, new_cell, new_layout, port, rect, snap

KINDS = ("p", "n")
CELLS = {"p": "gilcap_guard_ring", "n": "gilcap_guard_ring_n"}
PORTS = {"p": "VSS", "n": "VDD"}
# A generator bound on the width and the height, inside klayout's 2147 um of 32-bit coordinates at 1 nm
# with room for the cells that place a ring round themselves. SG13G2's tap PCells take up to 10 mm.
MAX_SIDE_UM = 2000.0


def check_kind(kind):
    if not isinstance(kind, str) or kind not in KINDS:
        raise LayoutError(f'guard ring kind must be "p" or "n", got {kind!r}')


def _data(kit):
    try:
        return kit.raw["guard_ring"]
    except KeyError:
        raise LayoutError(f"{kit.name} has no [guard_ring] table") from None


def ring_band_um(kit, kind):
    """Width of the ring's tap from its outer edge to its inner edge."""
    check_kind(kind)
    if kit.tag == "sky130":
        return snap(kit.rule("licon.1") + 2 * kit.rule("licon.5c"))
    return _data(kit)["band"][kind]


def ring_clearance_um(kit, kind):
    """Least distance from the band's inner edge to anything inside that is not ring."""
    check_kind(kind)
    rule = kit.rule
    if kit.tag == "sky130":
        # the ring's li and met1 fill the band, so their spacings count from its edge
        spacings = [rule("difftap.3"), rule("nsd.5a") + rule("nsd.7"), rule("li.3"), rule("m1.2")]
        if kind == "p":
            spacings.append(rule("difftap.11"))
    else:
        spacings = [rule("Act.b"), rule("M1.e") - _sg13g2_metal_inset(kit, kind)]
        if kind == "p":
            spacings += [rule("NW.f"), rule("pSD.c1") + rule("pSD.d")]
        else:
            spacings.append(rule("pSD.c") + rule("pSD.d1"))
    return snap(max(spacings))


def ring_minimum_um(kit, kind):
    """Least outer width or height: the hole of every ring layer keeps its spacing, and on SG13G2 the
    side bars keep the PCells' least length."""
    check_kind(kind)
    rule = kit.rule
    band = ring_band_um(kit, kind)
    if kit.tag == "sky130":
        holes = [rule("difftap.3"), rule("li.3"), rule("m1.2"), rule("nsd.2") + 2 * rule("nsd.5a")]
        least = 2 * band + max(holes)
        if kind == "n":
            least = max(least, rule("nwell.1") - 2 * rule("difftap.10"))
        return snap(least)

    data = _data(kit)
    holes = [data["bar_min"], rule("Act.b"), rule("M1.b")]
    if kind == "p":
        holes.append(rule("pSD.b") + 2 * rule("pSD.c1"))
    least = 2 * band + max(holes)
    if kind == "n":
        # the NWell must be wide enough for the deck's own nBuLay to close the bars' nBuLay ring
        well = 2 * data["generated_nbl_inset"] + rule("NBL.a")
        least = max(least, well - 2 * rule("NW.e") + GRID_UM)
    return snap(least)


def south_straight(kit, ring, x1, y1, x2, y2):
    """The box of the ring's first metal along the straight of its south side, with the ring's outer
    box placed at (x1, y1, x2, y2) in um, where a port can sit on it."""
    layout = ring.layout()
    band = ring_band_um(kit, "p")
    metal = db.Region(ring.begin_shapes_rec(layout.layer(*kit.layer(_data(kit)["metal"]))))
    metal.move(dbu(x1), dbu(y1))
    south = (metal & db.Region(db.Box(dbu(x1 + band), dbu(y1), dbu(x2 - band), dbu(y1 + band)))).bbox()
    if south.empty():
        raise LayoutError(f"{ring.name} has no first metal along its south side")
    return tuple(snap(value * layout.dbu) for value in (south.left, south.bottom, south.right, south.top))


def check_size(kit, kind, width_um, height_um):
    least = ring_minimum_um(kit, kind)
    for label, value in (("width", width_um), ("height", height_um)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"guard ring {label} must be a finite number of um, got {value!r}")
        if value < least - 1e-9:
            raise LayoutError(f"guard ring {label} {value} um is under the {kit.name} minimum of {least} um "
                              f"for kind {kind!r}")
        if value > MAX_SIDE_UM + 1e-9:
            raise LayoutError(f"guard ring {label} {value} um is over the maximum of {MAX_SIDE_UM:g} um "
                              f"on {kit.name}")
        if abs(snap(value) - value) > 1e-9:
            raise LayoutError(f"guard ring {label} {value} um is off the 0.005 um grid")
    shorter = _data(kit).get(f"{kind}_short_side_max")
    if shorter is not None and min(width_um, height_um) > shorter + 1e-9:
        raise LayoutError(f"guard ring of kind {kind!r} of {width_um} x {height_um} um has its shorter side over "
                          f"the {kit.name} maximum of {shorter:g} um")


def gilcap_guard_ring(kit, width_um, height_um, kind="p", layout=None, name=None):
    check_kind(kind)
    _data(kit)
    check_size(kit, kind, width_um, height_um)
    cell = new_cell(kit, name or CELLS[kind], layout)
    if kit.tag == "sky130":
        _draw_sky130(cell, kit, snap(width_um), snap(height_um), kind)
    else:
        _draw_sg13g2(cell, kit, snap(width_um), snap(height_um), kind)
    return cell


def _frame(cell, kit, layer, x1, y1, x2, y2, band):
    """A closed rectangular band: full-width bars at the bottom and top, side bars between them."""
    box(cell, kit, layer, x1, y1, x2, y1 + band)
    box(cell, kit, layer, x1, y2 - band, x2, y2)
    box(cell, kit, layer, x1, y1 + band, x1 + band, y2 - band)
    box(cell, kit, layer, x2 - band, y1 + band, x2, y2 - band)


# sky130A: our own tap, licon, li, mcon and met1

def _sky130cuts(cell, kit, via, width, height, band, size, space, end):
    """One row of cuts down the middle of each side. The bottom and top rows keep `end` from the
    outer corners, and the side columns keep `space` from those rows."""
    inset = snap((band - size) / 2)
    for y in (inset, height - inset - size):
        cuts(cell, kit, via, end, y, width - end, y + size, size, space)
    reach = inset + size + space
    for x in (inset, width - inset - size):
        cuts(cell, kit, via, x, reach, x + size, height - reach, size, space)


def _sky130_bars(cell, kit, width, height, band):
    _frame(cell, kit, "tap", 0, 0, width, height, band)


def _sky130_contacts(cell, kit, width, height, band):
    # licon.7 wants 0.12 um of tap on two opposite sides of a contact, so the end rows keep that from the corners
    rule = kit.rule
    _sky130cuts(cell, kit, "licon", width, height, band, rule("licon.1"), rule("licon.2"), rule("licon.7"))


def _sky130_straps(cell, kit, width, height, band):
    rule = kit.rule
    metal = _data(kit)["metal"]
    _frame(cell, kit, "li", 0, 0, width, height, band)
    _sky130cuts(cell, kit, "mcon", width, height, band, rule("ct.1"), rule("ct.2"), rule("m1.5"))
    _frame(cell, kit, metal, 0, 0, width, height, band)


def _sky130_implants(cell, kit, width, height, band, kind):
    grow = kit.rule("nsd.5a")
    implant = _data(kit)["implant"][kind]
    _frame(cell, kit, implant, -grow, -grow, width + grow, height + grow, band + 2 * grow)


def _sky130_well(cell, kit, width, height):
    grow = kit.rule("difftap.10")
    box(cell, kit, _data(kit)["well"], -grow, -grow, width + grow, height + grow)


def _draw_sky130(cell, kit, width, height, kind):
    band = ring_band_um(kit, kind)
    _sky130_bars(cell, kit, width, height, band)
    _sky130_contacts(cell, kit, width, height, band)
    _sky130_straps(cell, kit, width, height, band)
    _sky130_implants(cell, kit, width, height, band, kind)
    if kind == "n":
        _sky130_well(cell, kit, width, height)
    port(cell, kit, _data(kit)["metal"], PORTS[kind], 0, 0, width, band)


# ihp-sg13g2: the kit's ptap1 and ntap1 PCells

def _um(value):
    return f"{snap(value):g}u"


def _bar(cell, kit, kind, length, band, vertical):
    name = _data(kit)["pcell"][kind]
    if vertical:
        return PCellDevice(cell, kit, name, w=_um(band), l=_um(length))
    return PCellDevice(cell, kit, name, w=_um(length), l=_um(band))


def _sg13g2_metal_inset(kit, kind):
    """Least distance from a bar's Activ edge in to its Metal1, across either way of the PCell."""
    band = ring_band_um(kit, kind)
    length = 2 * _data(kit)["bar_min"]
    layout = new_layout(kit)
    probe = layout.create_cell("probe")
    insets = []
    for vertical in (False, True):
        bar = _bar(probe, kit, kind, length, band, vertical)
        activ = bar.bbox("Activ")
        metal = bar.bbox("Metal1")
        if vertical:
            insets += [metal[0] - activ[0], activ[2] - metal[2]]
        else:
            insets += [metal[1] - activ[1], activ[3] - metal[3]]
    return snap(min(insets))


def _sg13g2_bars(cell, kit, width, height, band, kind):
    """Bottom, top, left and right bars; the side bars fit between the other two, Activ to Activ."""
    side = height - 2 * band
    bottom = _bar(cell, kit, kind, width, band, vertical=False)
    top = _bar(cell, kit, kind, width, band, vertical=False)
    left = _bar(cell, kit, kind, side, band, vertical=True)
    right = _bar(cell, kit, kind, side, band, vertical=True)
    bottom.place(0, 0)
    top.place(0, height - band)
    left.place(0, band)
    right.place(width - band, band)
    return bottom, top, left, right


def _placed(bar, layer):
    region = db.Region()
    for shape in bar.boxes(layer):
        region.insert(rect(*shape))
    return region


def _sg13g2_joints(cell, kit, bottom, top, left, right):
    """Hold Cnt.b across the four joints and join the bars' Metal1."""
    ends = _placed(bottom, "Cont") + _placed(top, "Cont")
    sides = _placed(left, "Cont") + _placed(right, "Cont")
    if not ends.separation_check(sides, dbu(kit.rule("Cnt.b"))).is_empty():
        raise LayoutError("the tap PCells put contacts closer than Cnt.b across a corner of the ring")

    # the PCells end their Metal1 short of the bar ends, so each corner gets a raw Metal1 patch
    metal = _data(kit)["metal"]
    for side in (left, right):
        strap = side.bbox("Metal1")
        box(cell, kit, metal, strap[0], bottom.bbox("Metal1")[1], strap[2], strap[1])
        box(cell, kit, metal, strap[0], strap[3], strap[2], top.bbox("Metal1")[3])


def _sg13g2_well(cell, kit, width, height):
    grow = kit.rule("NW.e")
    box(cell, kit, _data(kit)["well"], -grow, -grow, width + grow, height + grow)


def _draw_sg13g2(cell, kit, width, height, kind):
    band = ring_band_um(kit, kind)
    bottom, top, left, right = _sg13g2_bars(cell, kit, width, height, band, kind)
    _sg13g2_joints(cell, kit, bottom, top, left, right)
    if kind == "n":
        _sg13g2_well(cell, kit, width, height)
    port(cell, kit, _data(kit)["metal"], PORTS[kind], *bottom.bbox("Metal1"))
