"""gilcap_switch on sky130A: NMOS row over a p+ tap, PMOS row under an n+ tap, inverter at the east end."""

import math

import klayout.db as db

from .common import GRID_UM, LayoutError, box, cuts, port, snap


def _length_for_area(area, width):
    """The shortest length on the grid that gives more than the area."""
    return snap((math.floor(area / width / GRID_UM + 1e-6) + 1) * GRID_UM)


def tap_rail(cell, kit, left, right, tap, contact_y, rail):
    """A tap across the cell with one row of contacts up to its met1 rail."""
    rule = kit.rule
    contact = rule("licon.1")
    tap_end = rule("licon.7")
    m1_end = rule("m1.5")
    li_enclosure = rule("li.5")
    box(cell, kit, "tap", left, tap[0], right, tap[1])
    cuts(cell, kit, "licon", left + tap_end, contact_y, right - tap_end, contact_y + contact, contact,
         rule("licon.2"))
    box(cell, kit, "li", left + tap_end - li_enclosure, contact_y, right - tap_end + li_enclosure,
        contact_y + contact)
    cuts(cell, kit, "mcon", left + m1_end, contact_y, right - m1_end, contact_y + rule("ct.1"), rule("ct.1"),
         rule("ct.2"))
    box(cell, kit, "met1", left, rail[0], right, rail[1])


def draw(cell, kit, wn, wp, l, fingers):
    rule = kit.rule
    contact = rule("licon.1")
    contact_space = rule("licon.2")
    mcon = rule("ct.1")
    mcon_space = rule("ct.2")
    diff_enclosure = rule("licon.5c")
    gate_to_contact = rule("licon.11")
    li_enclosure = rule("li.5")
    m1_side = rule("m1.4")
    m1_end = rule("m1.5")
    m1_space = rule("m1.2")
    implant = rule("nsd.5a")

    finger_wn = snap(wn / fingers)
    finger_wp = snap(wp / fingers)
    inverter_wn = kit.switch["inverter_wn"]
    inverter_wp = kit.switch["inverter_wp"]
    inverter_l = kit.switch["inverter_l"]

    # source and drain regions
    end_region = snap(max(rule("poly.7"), diff_enclosure + contact + gate_to_contact))
    inner_region = snap(max(rule("poly.7"), 2 * gate_to_contact + contact))
    pitch = snap(l + inner_region)
    column_m1 = snap(mcon + 2 * m1_side)
    if pitch - column_m1 < m1_space or pitch - contact < rule("li.3"):
        raise LayoutError(f"switch finger pitch {pitch} um is too tight for the met1 and li columns")

    # x: transmission gate from 0, inverter east of it
    gates = [snap(end_region + finger * pitch) for finger in range(fingers)]
    gate_right = gates[-1] + l
    tg_right = snap(gate_right + end_region)
    columns = [snap(end_region - gate_to_contact - contact)]
    columns += [snap(gate + l + (inner_region - contact) / 2) for gate in gates[:-1]]
    columns.append(snap(gate_right + gate_to_contact))

    inverter_left = snap(tg_right + rule("difftap.3"))
    inverter_gate = snap(inverter_left + end_region)
    inverter_right = snap(inverter_gate + inverter_l + end_region)
    drain_column = snap(inverter_gate - gate_to_contact - contact)
    source_column = snap(inverter_gate + inverter_l + gate_to_contact)

    # EN poly contact west of the NMOS row
    en_contact_x = snap(-rule("licon.14") - contact)
    en_npc_x = snap(en_contact_x - rule("licon.15"))
    left = en_npc_x
    right = inverter_right

    # y: NMOS row from 0, PMOS row above the well edge
    n_top = max(finger_wn, inverter_wn)
    p_bottom = snap(n_top + max(rule("difftap.9") + rule("difftap.8"), 2 * rule("poly.8") + rule("poly.2")))
    p_top = snap(p_bottom + max(finger_wp, inverter_wp))

    # EN poly bus under the NMOS row
    en_bus_top = -rule("poly.4")
    en_bus_bottom = snap(en_bus_top - rule("poly.1a"))

    # A bus and VSS rail below the NMOS row
    a_bus_top = snap(diff_enclosure - m1_end - m1_space)
    a_bus_bottom = snap(a_bus_top - column_m1)
    vss_top = snap(a_bus_bottom - m1_space)
    vss_contact = snap(vss_top - m1_end - mcon)
    vss_bottom = snap(vss_contact - m1_end)
    ptap_top = snap(vss_contact + contact + diff_enclosure)
    ptap_bottom = snap(vss_contact - diff_enclosure)
    if ptap_top > en_bus_bottom - rule("poly.5") or ptap_top > -rule("difftap.3"):
        raise LayoutError("switch p+ tap runs into the EN bus")
    implant_edge = -max(implant, rule("nsd.7"), rule("licon.9"))

    # B bus, EN_B poly bus and VDD rail above the PMOS row
    b_bus_bottom = snap(p_top - diff_enclosure + m1_end + m1_space)
    b_bus_top = snap(b_bus_bottom + column_m1)
    enb_bus_bottom = snap(max(p_top + rule("poly.8") + rule("poly.2"),
                              p_top + rule("licon.9") + implant - rule("licon.8")))
    enb_contact_y = snap(enb_bus_bottom + rule("licon.8"))
    enb_bus_top = snap(enb_contact_y + contact + rule("licon.8"))
    enb_npc_top = snap(enb_contact_y + contact + rule("licon.15"))
    ntap_bottom = snap(max(enb_bus_top + rule("poly.5"), enb_contact_y + contact + rule("licon.14"),
                           enb_npc_top + rule("licon.13") - diff_enclosure))
    vdd_contact = snap(ntap_bottom + diff_enclosure)
    ntap_top = snap(vdd_contact + contact + diff_enclosure)
    vdd_bottom = snap(vdd_contact - m1_end)
    vdd_top = snap(vdd_contact + mcon + m1_end)
    if vdd_bottom - b_bus_top < m1_space:
        raise LayoutError("switch VDD rail runs into the B bus")

    # diffusion
    box(cell, kit, "diff", 0, 0, tg_right, finger_wn)
    box(cell, kit, "diff", 0, p_bottom, tg_right, p_bottom + finger_wp)
    box(cell, kit, "diff", inverter_left, 0, inverter_right, inverter_wn)
    box(cell, kit, "diff", inverter_left, p_bottom, inverter_right, p_bottom + inverter_wp)

    # transmission gate poly
    for gate in gates:
        box(cell, kit, "poly", gate, en_bus_top, gate + l, finger_wn + rule("poly.8"))
        box(cell, kit, "poly", gate, p_bottom - rule("poly.8"), gate + l, enb_bus_bottom)

    # inverter gate, from the EN bus through both rows
    box(cell, kit, "poly", inverter_gate, en_bus_top, inverter_gate + inverter_l,
        p_bottom + inverter_wp + rule("poly.8"))

    # EN bus and its contact
    en_pad_x1 = snap(en_contact_x - rule("licon.8"))
    en_pad_x2 = snap(en_contact_x + contact + rule("licon.8"))
    box(cell, kit, "poly", en_pad_x1, en_bus_bottom, inverter_gate + inverter_l, en_bus_top)
    box(cell, kit, "poly", en_pad_x1, en_bus_bottom, en_pad_x2, contact + rule("licon.8a"))
    box(cell, kit, "licon", en_contact_x, 0, en_contact_x + contact, contact)
    box(cell, kit, "npc", en_npc_x, -rule("licon.15"), en_contact_x + contact + rule("licon.15"),
        contact + rule("licon.15"))
    en_li_top = max(snap(contact + li_enclosure), snap(-li_enclosure + _length_for_area(rule("li.6"), contact)))
    box(cell, kit, "li", en_contact_x, -li_enclosure, en_contact_x + contact, en_li_top)
    box(cell, kit, "mcon", en_contact_x, 0, en_contact_x + mcon, mcon)
    en_m1 = (en_contact_x - m1_side, -m1_end, en_contact_x + mcon + m1_side,
             snap(-m1_end + _length_for_area(rule("m1.6"), column_m1)))
    box(cell, kit, "met1", *en_m1)

    # EN_B bus over the PMOS row, contacted above the inverter drain
    enb_bus_right = snap(drain_column + contact + rule("licon.8a"))
    box(cell, kit, "poly", gates[0], enb_bus_bottom, enb_bus_right, enb_bus_top)
    box(cell, kit, "licon", drain_column, enb_contact_y, drain_column + contact, enb_contact_y + contact)
    box(cell, kit, "npc", drain_column - rule("licon.15"), enb_contact_y - rule("licon.15"),
        drain_column + contact + rule("licon.15"), enb_npc_top)
    box(cell, kit, "li", drain_column - li_enclosure, enb_contact_y, drain_column + contact + li_enclosure,
        enb_contact_y + contact)
    if source_column - (drain_column + contact + li_enclosure) < rule("li.3"):
        raise LayoutError("switch EN_B contact runs into the inverter source")

    # source and drain columns of the transmission gate, A and B alternating
    def contacts(x, y1, y2):
        cuts(cell, kit, "licon", x, y1 + diff_enclosure, x + contact, y2 - diff_enclosure, contact, contact_space)
        cuts(cell, kit, "mcon", x, y1 + diff_enclosure, x + mcon, y2 - diff_enclosure, mcon, mcon_space)

    p_finger_top = snap(p_bottom + finger_wp)
    for index, x in enumerate(columns):
        contacts(x, 0, finger_wn)
        contacts(x, p_bottom, p_finger_top)
        box(cell, kit, "li", x, diff_enclosure - li_enclosure, x + contact,
            p_finger_top - diff_enclosure + li_enclosure)
        if index % 2 == 0:
            box(cell, kit, "met1", x - m1_side, a_bus_bottom, x + mcon + m1_side,
                p_finger_top - diff_enclosure + m1_end)
        else:
            box(cell, kit, "met1", x - m1_side, diff_enclosure - m1_end, x + mcon + m1_side, b_bus_top)

    a_columns = columns[0::2]
    b_columns = columns[1::2]
    a_bus = (a_columns[0] - m1_side, a_bus_bottom, a_columns[-1] + mcon + m1_side, a_bus_top)
    b_bus = (b_columns[0] - m1_side, b_bus_bottom, b_columns[-1] + mcon + m1_side, b_bus_top)
    box(cell, kit, "met1", *a_bus)
    box(cell, kit, "met1", *b_bus)

    # inverter drain: EN_B from the NMOS drain through the PMOS drain up to the bus contact
    contacts(drain_column, 0, inverter_wn)
    contacts(drain_column, p_bottom, p_bottom + inverter_wp)
    box(cell, kit, "li", drain_column, diff_enclosure - li_enclosure, drain_column + contact,
        enb_contact_y + contact)
    box(cell, kit, "met1", drain_column - m1_side, diff_enclosure - m1_end, drain_column + mcon + m1_side,
        p_bottom + inverter_wp - diff_enclosure + m1_end)

    # inverter sources down to VSS and up to VDD
    contacts(source_column, 0, inverter_wn)
    contacts(source_column, p_bottom, p_bottom + inverter_wp)
    box(cell, kit, "li", source_column, vss_contact, source_column + contact,
        inverter_wn - diff_enclosure + li_enclosure)
    box(cell, kit, "li", source_column, p_bottom + diff_enclosure - li_enclosure, source_column + contact,
        vdd_contact + contact)
    box(cell, kit, "met1", source_column - m1_side, vss_bottom, source_column + mcon + m1_side,
        inverter_wn - diff_enclosure + m1_end)
    box(cell, kit, "met1", source_column - m1_side, p_bottom + diff_enclosure - m1_end,
        source_column + mcon + m1_side, vdd_top)

    # taps and rails
    tap_rail(cell, kit, left, right, (ptap_bottom, ptap_top), vss_contact, (vss_bottom, vss_top))
    tap_rail(cell, kit, left, right, (ntap_bottom, ntap_top), vdd_contact, (vdd_bottom, vdd_top))

    # threshold marker over the transmission gate, clear of the inverter
    marker = kit.switch.get("threshold_layer")
    if marker:
        if inverter_gate - gate_right < rule("lvtn.3b"):
            raise LayoutError("switch inverter gate is too close to the low-threshold gates")
        enclosure = rule("lvtn.4b")
        if tg_right + enclosure > inverter_left:
            raise LayoutError("switch threshold marker runs into the inverter")
        box(cell, kit, marker, -enclosure, -rule("poly.8") - enclosure, tg_right + enclosure,
            p_top + rule("poly.8") + enclosure)

    # implants and well
    box(cell, kit, "psdm", left - implant, ptap_bottom - implant, right + implant, implant_edge)
    box(cell, kit, "nsdm", left - implant, implant_edge, right + implant, n_top + implant)
    box(cell, kit, "psdm", left - implant, p_bottom - implant, right + implant, p_top + implant)
    box(cell, kit, "nsdm", left - implant, ntap_bottom - implant, right + implant, ntap_top + implant)
    box(cell, kit, "nwell", left - rule("difftap.10"), p_bottom - rule("difftap.8"),
        right + rule("difftap.10"), ntap_top + rule("difftap.10"))

    port(cell, kit, "met1", "A", *a_bus)
    port(cell, kit, "met1", "B", *b_bus)
    port(cell, kit, "met1", "EN", *en_m1)
    port(cell, kit, "met1", "VDD", left, vdd_bottom, right, vdd_top)
    port(cell, kit, "met1", "VSS", left, vss_bottom, right, vss_top)

    # lower-left corner of the drawing to the origin
    extent = cell.bbox()
    cell.transform(db.Trans(-extent.left, -extent.bottom))
