"""gilcap_switch on ihp-sg13g2, placed from the kit's SG13_dev PCells."""

import json

from .common import LayoutError, PCellDevice, box, port, snap, snap_up


# SG13_dev PCell of each device model the generator can place
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def pcell_name(model):
    try:
        return PCELLS[model]
    except KeyError:
        known = ", ".join(PCELLS)
        raise LayoutError(f"gilcap_switch has no PCell for {model!r}; it places {known}") from None


def um(value):
    return f"{value:g}u"


def _down(value):
    return -snap_up(-value)


def pcell_limit(kit, *keys):
    """The greatest of some PCell limits in the kit's technology file, in um."""
    path = kit.root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    return max(float(params[key].rstrip("u")) for key in keys)


def _via_column(cell, kit, x, y1, y2):
    """Via1 centred on x, as many as fit between y1 and y2."""
    size = kit.rule("V1.a")
    pitch = size + kit.rule("V1.b")
    count = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if y2 - y1 < size - 1e-6:
        raise LayoutError(f"no Via1 fits between {y1:.3f} and {y2:.3f} um")
    start = snap(y1 + (y2 - y1 - size - (count - 1) * pitch) / 2)
    for index in range(count):
        y = start + index * pitch
        box(cell, kit, "Via1", x - size / 2, y, x + size / 2, y + size)


def _centre(shape):
    return snap((shape[0] + shape[2]) / 2)


def _span(strips, via_span, upward):
    """The rows' strap span for vias; a narrow finger's reaches on into the channel."""
    low = min(s[1] for s in strips)
    high = max(s[3] for s in strips)
    if high - low < via_span:
        if upward:
            high = low + via_span
        else:
            low = high - via_span
    return low, high


def _tracks(kit):
    """Metal2 track width in the channel, the gap between the two tracks and the room they take."""
    rule = kit.rule
    track = max(rule("Mn.a"), rule("V1.a") + 2 * rule("Mn.c"))
    gap = max(rule("Mn.e"), rule("M1.b") + 2 * rule("V1.c1"))
    return track, gap, 2 * track + gap + 2 * rule("Mn.e")


def _straight(cell, kit, columns, n_span, p_span):
    """Aligned columns: each strap runs from the NMOS row to the PMOS row; A on Metal2 over the NMOS
    row and B over the PMOS row. Returns the A and B buses."""
    rule = kit.rule
    strap_half = rule("V1.a") / 2 + rule("V1.c")
    inset = max(rule("Mn.c1"), rule("V1.c1"))
    end = rule("V1.a") / 2 + rule("Mn.c1")
    for x in columns:
        box(cell, kit, "Metal1", x - strap_half, n_span[0], x + strap_half, p_span[1])

    buses = []
    for span, first in ((n_span, 0), (p_span, 1)):
        bus = (columns[0] - end, span[0], columns[-1] + end, span[1])
        box(cell, kit, "Metal2", *bus)
        for x in columns[first::2]:
            _via_column(cell, kit, x, span[0] + inset, span[1] - inset)
        buses.append(bus)
    return buses


def _split(cell, kit, n_columns, p_columns, n_span, p_span):
    """Columns out of line (narrow fingers on one side only): each row joins its own columns. A is on
    Metal2 over the NMOS row and in the upper channel, B in the lower channel and over the PMOS row,
    and a Metal2 riser at each end of the gate joins the two halves of a net. Returns the A and B
    buses."""
    rule = kit.rule
    strap_half = rule("V1.a") / 2 + rule("V1.c")
    inset = max(rule("Mn.c1"), rule("V1.c1"))
    end = rule("V1.a") / 2 + rule("Mn.c1")
    track, gap, room = _tracks(kit)

    # channel tracks, wide-line spacing (Mn.e) from the row buses
    if p_span[0] - n_span[1] < room - 1e-6:
        raise LayoutError("the channel has no room for the Metal2 tracks")
    middle = snap((n_span[1] + p_span[0]) / 2)
    b_track = (middle - gap / 2 - track, middle - gap / 2)
    a_track = (middle + gap / 2, middle + gap / 2 + track)

    # straps that stay in their row reach away from the channel for area (M1.d)
    length = max(n_span[1] - n_span[0], snap_up(rule("M1.d") / (2 * strap_half)))
    for x in n_columns[0::2]:
        box(cell, kit, "Metal1", x - strap_half, n_span[1] - length, x + strap_half, n_span[1])
        _via_column(cell, kit, x, n_span[0] + inset, n_span[1] - inset)
    for x in n_columns[1::2]:
        box(cell, kit, "Metal1", x - strap_half, n_span[0], x + strap_half, b_track[1] + rule("V1.c1"))
        _via_column(cell, kit, x, b_track[0] + rule("Mn.c"), b_track[1] - rule("Mn.c"))
    length = max(p_span[1] - p_span[0], snap_up(rule("M1.d") / (2 * strap_half)))
    for x in p_columns[1::2]:
        box(cell, kit, "Metal1", x - strap_half, p_span[0], x + strap_half, p_span[0] + length)
        _via_column(cell, kit, x, p_span[0] + inset, p_span[1] - inset)
    for x in p_columns[0::2]:
        box(cell, kit, "Metal1", x - strap_half, a_track[0] - rule("V1.c1"), x + strap_half, p_span[1])
        _via_column(cell, kit, x, a_track[0] + rule("Mn.c"), a_track[1] - rule("Mn.c"))

    # A: the risers sit west of column 0, which is A on both rows
    west = min(n_columns[0], p_columns[0]) - end
    a_upper_east = p_columns[0::2][-1] + end
    box(cell, kit, "Metal2", west, n_span[0], west + rule("Mn.a"), a_track[1])
    a_bus = (west, n_span[0], n_columns[0::2][-1] + end, n_span[1])
    box(cell, kit, "Metal2", *a_bus)
    box(cell, kit, "Metal2", west, a_track[0], a_upper_east, a_track[1])

    # B: east of the upper A track
    east = max(a_upper_east, n_columns[-1] + end, p_columns[-1] + end) + rule("Mn.e")
    box(cell, kit, "Metal2", east, b_track[0], east + rule("Mn.a"), p_span[1])
    box(cell, kit, "Metal2", n_columns[1] - end, b_track[0], east + rule("Mn.a"), b_track[1])
    b_bus = (p_columns[1] - end, p_span[0], east + rule("Mn.a"), p_span[1])
    box(cell, kit, "Metal2", *b_bus)
    return a_bus, b_bus


def draw(cell, kit, wn, wp, l, fingers):
    rule = kit.rule
    switch = kit.switch

    poly_pad = rule("Cnt.a") + 2 * rule("Cnt.d")
    strap_half = rule("V1.a") / 2 + rule("V1.c")
    via_span = rule("V1.a") + 2 * max(rule("Mn.c1"), rule("V1.c1"))

    nmos = PCellDevice(cell, kit, pcell_name(switch["nmos"]), w=um(wn), l=um(l), ng=fingers)
    pmos = PCellDevice(cell, kit, pcell_name(switch["pmos"]), w=um(wp), l=um(l), ng=fingers)
    inverter_n = PCellDevice(cell, kit, pcell_name(kit.devices["nmos"]), w=um(switch["inverter_wn"]),
                             l=um(switch["inverter_l"]), ng=1)
    inverter_p = PCellDevice(cell, kit, pcell_name(kit.devices["pmos"]), w=um(switch["inverter_wp"]),
                             l=um(switch["inverter_l"]), ng=1)

    # gate poly beyond Activ, as the PCells draw it
    def reach_up(device):
        return max(g[3] for g in device.gates()) - device.origin[3]

    def reach_down(device):
        return device.origin[1] - min(g[1] for g in device.gates())

    # rows: NMOS Activ tops on y = 0, PMOS Activ bottoms on y = p_row
    en_bar = max(reach_up(nmos), reach_up(inverter_n))
    below_pmos = max(reach_down(pmos), reach_down(inverter_p))
    p_row = max(en_bar + 2 * poly_pad + rule("Gat.b") + below_pmos, rule("NW.c") + rule("NW.d"))

    # with columns out of line the channel also carries two Metal2 tracks
    aligned = ([_centre(s) - nmos.origin[0] for s in nmos.strips()]
               == [_centre(s) - pmos.origin[0] for s in pmos.strips()])
    if not aligned:
        n_reach = _span(nmos.strips(), via_span, upward=True)[1] - nmos.origin[3]
        p_reach = pmos.origin[1] - _span(pmos.strips(), via_span, upward=False)[0]
        p_row = max(p_row, n_reach + _tracks(kit)[2] + p_reach)
    p_row = snap_up(p_row)
    en_b_bar = p_row - below_pmos - poly_pad
    if min(en_bar, p_row - en_b_bar - poly_pad) + rule("Cnt.d") < rule("Cnt.e"):
        raise LayoutError("the gate contacts are too close to Activ")

    nmos.place(0, -nmos.height)
    pmos.place(0, p_row)
    n_strips = nmos.strips()
    p_strips = pmos.strips()
    n_columns = [_centre(s) for s in n_strips]
    p_columns = [_centre(s) for s in p_strips]

    # EN_B poly contact just clear of the last strap, then the inverter
    last_strap = max(n_columns[-1], p_columns[-1]) + strap_half
    en_b_contact = snap_up(last_strap + rule("M1.b") + rule("M1.c1"))
    en_b_pad_right = en_b_contact + rule("Cnt.a") + rule("Cnt.d")
    gate_offset = inverter_n.gates()[0][0] - inverter_n.origin[0]
    tg_right = max(nmos.bbox("Activ")[2], pmos.bbox("Activ")[2])
    x_inverter = snap_up(max(tg_right + rule("Act.b"), en_b_pad_right + rule("Gat.b") - gate_offset))
    inverter_n.place(x_inverter, -inverter_n.height)
    inverter_p.place(x_inverter, p_row)
    inverter_gate = inverter_n.gates()[0]
    if inverter_gate[0::2] != inverter_p.gates()[0][0::2]:
        raise LayoutError("the inverter's NMOS and PMOS gates do not line up")
    drain_n, source_n = inverter_n.strips()
    drain_p, source_p = inverter_p.strips()

    # transmission gate straps and the A and B buses
    n_span = _span(n_strips, via_span, upward=True)
    p_span = _span(p_strips, via_span, upward=False)
    if aligned:
        a_bus, b_bus = _straight(cell, kit, n_columns, n_span, p_span)
    else:
        a_bus, b_bus = _split(cell, kit, n_columns, p_columns, n_span, p_span)

    # EN poly: TG NMOS gates, the inverter's gate column and a contact east of it
    en_contact = snap_up(max(inverter_gate[2], drain_n[2] + rule("M1.b") + rule("M1.c1")))
    for gate in nmos.gates():
        if gate[3] < en_bar:
            box(cell, kit, "GatPoly", gate[0], gate[3], gate[2], en_bar)
    box(cell, kit, "GatPoly", nmos.gates()[0][0], en_bar, en_contact + rule("Cnt.a") + rule("Cnt.d"),
        en_bar + poly_pad)
    box(cell, kit, "GatPoly", inverter_gate[0], 0, inverter_gate[2], p_row)
    en_y = en_bar + rule("Cnt.d")
    box(cell, kit, "Cont", en_contact, en_y, en_contact + rule("Cnt.a"), en_y + rule("Cnt.a"))
    pad_height = rule("Cnt.a") + 2 * rule("M1.c1")
    pad_length = snap_up(max(pad_height, rule("M1.d") / pad_height))
    en_pad = (en_contact - rule("M1.c1"), en_y - rule("M1.c1"),
              en_contact - rule("M1.c1") + pad_length, en_y - rule("M1.c1") + pad_height)
    if en_pad[1] - max(s[3] for s in n_strips + [source_n]) < rule("M1.b"):
        raise LayoutError("the EN pad is too close to the NMOS row")
    box(cell, kit, "Metal1", *en_pad)

    # EN_B poly: TG PMOS gates to a contact, Metal1 on to the inverter's drains
    for gate in pmos.gates():
        if gate[1] > en_b_bar + poly_pad:
            box(cell, kit, "GatPoly", gate[0], en_b_bar + poly_pad, gate[2], gate[1])
    box(cell, kit, "GatPoly", pmos.gates()[0][0], en_b_bar, en_b_pad_right, en_b_bar + poly_pad)
    en_b_y = en_b_bar + rule("Cnt.d")
    box(cell, kit, "Cont", en_b_contact, en_b_y, en_b_contact + rule("Cnt.a"), en_b_y + rule("Cnt.a"))
    box(cell, kit, "Metal1", en_b_contact - rule("M1.c1"), en_b_y, drain_n[2], en_b_y + rule("Cnt.a"))
    box(cell, kit, "Metal1", drain_n[0], drain_n[1], drain_n[2], drain_p[3])

    # one pSD over both PMOS so that no notch is left between them
    select = [d.bbox("pSD") for d in (pmos, inverter_p)]
    box(cell, kit, "pSD", min(s[0] for s in select), min(s[1] for s in select),
        max(s[2] for s in select), max(s[3] for s in select))

    # taps across the cell, ptap1 under the NMOS row and ntap1 over the PMOS row
    left = 0
    right = snap_up(max(en_pad[2], inverter_n.bbox("Activ")[2], inverter_p.bbox("Activ")[2]))
    tap_height = snap_up(max(pcell_limit(kit, "ptap1_minLW", "ntap1_minLW"), rule("NBL.a") - 2 * rule("NW.e")))
    n_bottom = min(nmos.bbox("Activ")[1], inverter_n.bbox("Activ")[1])
    n_gate_bottom = min(g[1] for g in nmos.gates() + inverter_n.gates())
    ptap = PCellDevice(cell, kit, "ptap1", w=um(right - left), l=um(tap_height))
    ptap_select = ptap.origin[1] - ptap.bbox("pSD")[1]
    metal = cell.dbbox(cell.layout().find_layer(*kit.layer("Metal1")))
    ptap_metal = ptap.origin[3] - ptap.bbox("Metal1")[3]
    ptap_top = _down(min(n_bottom - rule("pSD.j") - ptap_select, n_gate_bottom - rule("Gat.d"),
                         n_bottom - rule("Act.b"), metal.bottom - rule("M1.b") + ptap_metal))
    ptap.place(left, ptap_top - tap_height)

    p_top = max(pmos.bbox("Activ")[3], inverter_p.bbox("Activ")[3])
    p_gate_top = max(g[3] for g in pmos.gates() + inverter_p.gates())
    select_top = max(s[3] for s in select)
    ntap = PCellDevice(cell, kit, "ntap1", w=um(right - left), l=um(tap_height))
    ntap_metal = ntap.bbox("Metal1")[1] - ntap.origin[1]
    ntap_bottom = snap_up(max(select_top + rule("pSD.d1"), p_gate_top + rule("Gat.d"), p_top + rule("Act.b"),
                          metal.top + rule("M1.b") - ntap_metal))
    ntap.place(left, ntap_bottom)
    box(cell, kit, "NWell", left - rule("NW.c"), p_row - rule("NW.c"),
        right + rule("NW.c"), ntap_bottom + tap_height + rule("NW.e"))

    # inverter sources down to VSS and up to VDD
    vss = ptap.bbox("Metal1")
    vdd = ntap.bbox("Metal1")
    box(cell, kit, "Metal1", source_n[0], vss[1], source_n[2], source_n[3])
    box(cell, kit, "Metal1", source_p[0], source_p[1], source_p[2], vdd[3])

    port(cell, kit, "Metal2", "A", *a_bus)
    port(cell, kit, "Metal2", "B", *b_bus)
    port(cell, kit, "Metal1", "EN", *en_pad)
    port(cell, kit, "Metal1", "VDD", *vdd)
    port(cell, kit, "Metal1", "VSS", *vss)
