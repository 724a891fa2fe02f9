"""gilcap_driver on sky130A: NMOS row over a p+ tap, PMOS row under an n+ tap, a routing channel between."""

from dataclasses import dataclass

import klayout.db as db

from .common import LayoutError, box, cuts, snap
from .driver import SERIES, channel_tracks, label_ports, risers
from .switch_sky130 import tap_rail


@dataclass(frozen=True)
class Placed:
    """A chain drawn at its place: its gates' left edges, its licon columns' left edges, the
    diffusion's extent."""

    chain: object
    gates: tuple
    columns: tuple
    left: float
    right: float
    bottom: float
    top: float


@dataclass(frozen=True)
class Sizes:
    half: float
    end: float
    track: float
    pitch: float
    gate_pitch: float
    pad_height: float


def _sizes(kit):
    rule = kit.rule
    via = rule("via.1a")

    # met1 straps hold an mcon and a via1; a gate pad holds both and the met1 area
    half = snap(max(rule("ct.1") / 2 + rule("m1.4"), via / 2 + rule("via.4a")))
    end = snap(via / 2 + rule("via.5a"))
    pad_height = snap(max(2 * end, rule("ct.1") + 2 * rule("m1.5"), rule("m1.6") / (2 * half) + 0.005))
    track = snap(via + 2 * rule("m2.4"))
    pitch = snap(track + rule("m2.2"))

    # gate pads of neighbouring gates sit on different tracks, so their poly must clear in y
    poly_pad = rule("licon.1") + 2 * rule("licon.8a")
    gate_pitch = snap(max(pitch, poly_pad + rule("poly.2"), pad_height + rule("m1.2"),
                          rule("licon.1") + 2 * rule("li.5") + rule("li.3")))
    return Sizes(half, end, track, pitch, gate_pitch, pad_height)


def _contacted(chain, net):
    return net not in SERIES


def _place(kit, chain, left, bottom):
    rule = kit.rule
    contact = rule("licon.1")
    gate_to_contact = rule("licon.11")
    end_region = snap(max(rule("poly.7"), rule("licon.5c") + contact + gate_to_contact))
    inner_region = snap(max(rule("poly.7"), 2 * gate_to_contact + contact))
    pitch = snap(chain.length + inner_region)
    gates = [snap(left + end_region + index * pitch) for index in range(len(chain.gates))]
    columns = [snap(left + end_region - gate_to_contact - contact)]
    columns += [snap(gate + chain.length + (inner_region - contact) / 2) for gate in gates[:-1]]
    columns.append(snap(gates[-1] + chain.length + gate_to_contact))
    right = snap(gates[-1] + chain.length + end_region)
    return Placed(chain, tuple(gates), tuple(columns), left, right, bottom, snap(bottom + chain.width))


def draw(cell, kit, logic, gate, low):
    rule = kit.rule
    sizes = _sizes(kit)
    stages = logic + [gate, low]
    tracks = channel_tracks(stages, _contacted)
    bank = risers(tracks)

    # x: logic, then the riser bank, the transmission gate and the NMOS to VSS
    space = rule("difftap.3")
    margin = snap(sizes.half + rule("m1.2") + rule("licon.5c"))
    threshold_gap = snap(rule("lvtn.4b") + rule("lvtn.2"))
    x = 0.0
    starts = []
    for stage in logic:
        starts.append(x)
        x = snap(x + _width(kit, stage) + space)
    bank_left = snap(x - space + margin)
    riser_x = {net: snap(bank_left + sizes.half + index * (2 * sizes.half + rule("m1.2")))
               for index, net in enumerate(bank)}
    gate_left = snap(bank_left + len(bank) * (2 * sizes.half + rule("m1.2")) - rule("m1.2") + margin)
    gate_left = max(gate_left, snap(x - space + threshold_gap))
    starts.append(gate_left)
    low_left = snap(gate_left + _width(kit, gate) + threshold_gap)
    starts.append(low_left)

    # y: NMOS row from 0, the channel's three zones of tracks, the PMOS row
    n_top = max(stage.n.width for stage in stages if stage.n)
    levels = {}
    y = snap(n_top + sizes.pitch)
    for zone, pitch in (("n", sizes.pitch), ("gate", sizes.gate_pitch), ("p", sizes.pitch)):
        for net in tracks.nets(zone):
            levels[(zone, net)] = y
            y = snap(y + pitch)
        y = snap(y - pitch + sizes.gate_pitch)
    p_bottom = y

    placed = []
    for stage, left in zip(stages, starts):
        n = _place(kit, stage.n, left, 0.0) if stage.n else None
        p = _place(kit, stage.p, left, p_bottom) if stage.p else None
        placed.append((n, p))
    p_top = max(p.top for _, p in placed if p)

    _rows(cell, kit, placed)
    _gates(cell, kit, sizes, placed, levels, p_bottom)
    elements = _contacts(cell, kit, sizes, placed, levels)
    rails = _taps(cell, kit, placed, n_top, p_bottom, p_top)
    _straps(cell, kit, sizes, placed, levels, rails)
    tracks_drawn = _tracks(cell, kit, sizes, levels, elements, riser_x)
    _threshold(cell, kit, placed[-2])

    shapes = {"VDD": ("met1", rails["VDD"]), "VSS": ("met1", rails["VSS"])}
    for net in ("OUT", "D", "HOLD", "VREF"):
        zone = "n" if ("n", net) in levels else "gate"
        shapes[net] = ("met2", tracks_drawn[(zone, net)])
    label_ports(cell, kit, shapes)

    # lower-left corner of the drawing to the origin
    extent = cell.bbox()
    cell.transform(db.Trans(-extent.left, -extent.bottom))


def _width(kit, stage):
    return max(_place(kit, chain, 0.0, 0.0).right for chain in (stage.n, stage.p) if chain)


def _rows(cell, kit, placed):
    """Diffusion of every chain."""
    for row in placed:
        for chain in row:
            if chain:
                box(cell, kit, "diff", chain.left, chain.bottom, chain.right, chain.top)


def _gates(cell, kit, sizes, placed, levels, p_bottom):
    """Gate poly from the rows to each gate's pad on its track, and the pads' contacts up to met1."""
    rule = kit.rule
    endcap = rule("poly.8")
    contact = rule("licon.1")
    mcon = rule("ct.1")
    for n, p in placed:
        shared = n and p and n.chain.gates == p.chain.gates
        pads = {}
        for chain in (n, p):
            if chain is None:
                continue
            for index, (x, net) in enumerate(zip(chain.gates, chain.chain.gates)):
                y = levels[("gate", net)]
                half = snap(max(chain.chain.length / 2, contact / 2 + rule("licon.8")))
                pad_bottom = snap(y - contact / 2 - rule("licon.8a"))
                pad_top = snap(y + contact / 2 + rule("licon.8a"))
                if chain is n:
                    top = p.top + endcap if shared else pad_top
                    box(cell, kit, "poly", x, -endcap, x + chain.chain.length, top)
                elif not shared:
                    box(cell, kit, "poly", x, pad_bottom, x + chain.chain.length, chain.top + endcap)
                elif index >= len(n.gates):
                    raise LayoutError("the driver's shared gates do not line up")
                else:
                    continue
                centre = snap(x + chain.chain.length / 2)
                pads.setdefault(net, []).append((centre, half, pad_bottom, pad_top))

        # neighbouring pads of one net join in one poly bar
        for net, found in pads.items():
            left = min(centre - half for centre, half, _, _ in found)
            right = max(centre + half for centre, half, _, _ in found)
            box(cell, kit, "poly", left, found[0][2], right, found[0][3])
            for centre, _, _, _ in found:
                y = levels[("gate", net)]
                box(cell, kit, "licon", centre - contact / 2, y - contact / 2, centre + contact / 2, y + contact / 2)
                box(cell, kit, "li", centre - contact / 2, y - contact / 2 - rule("li.5"), centre + contact / 2,
                    y + contact / 2 + rule("li.5"))
                box(cell, kit, "mcon", centre - mcon / 2, y - mcon / 2, centre + mcon / 2, y + mcon / 2)
                box(cell, kit, "met1", centre - sizes.half, y - sizes.pad_height / 2, centre + sizes.half,
                    y + sizes.pad_height / 2)

    # one npc band over every gate contact
    gate_levels = [y for (zone, _), y in levels.items() if zone == "gate"]
    npc = rule("licon.15")
    extent = [chain for row in placed for chain in row if chain]
    box(cell, kit, "npc", min(c.left for c in extent) - npc, min(gate_levels) - contact / 2 - npc,
        max(c.right for c in extent) + npc, max(gate_levels) + contact / 2 + npc)


def _contacts(cell, kit, sizes, placed, levels):
    """licon, li and mcon on every contacted column. Returns {(zone, net): [x]} of the columns and
    gates that each track reaches."""
    rule = kit.rule
    contact = rule("licon.1")
    mcon = rule("ct.1")
    enclosure = rule("licon.5c")
    li_enclosure = rule("li.5")
    elements = {}
    for n, p in placed:
        for zone, chain in (("n", n), ("p", p)):
            if chain is None:
                continue
            for x, net in zip(chain.columns, chain.chain.columns):
                if not _contacted(chain.chain, net):
                    continue
                y1 = snap(chain.bottom + enclosure)
                y2 = snap(chain.top - enclosure)
                cuts(cell, kit, "licon", x, y1, x + contact, y2, contact, rule("licon.2"))
                cuts(cell, kit, "mcon", x, y1, x + mcon, y2, mcon, rule("ct.2"))
                box(cell, kit, "li", x, y1 - li_enclosure, x + contact, y2 + li_enclosure)
                elements.setdefault((zone, net), []).append(snap(x + contact / 2))
            for x, net in zip(chain.gates, chain.chain.gates):
                elements.setdefault(("gate", net), []).append(snap(x + chain.chain.length / 2))
    return elements


def _straps(cell, kit, sizes, placed, levels, rails):
    """met1 from every contacted column to its track, or to its rail for a supply."""
    rule = kit.rule
    contact = rule("licon.1")
    enclosure = rule("licon.5c") - rule("m1.5")
    for n, p in placed:
        for zone, chain in (("n", n), ("p", p)):
            if chain is None:
                continue
            for x, net in zip(chain.columns, chain.chain.columns):
                if not _contacted(chain.chain, net):
                    continue
                centre = snap(x + contact / 2)
                low = snap(chain.bottom + enclosure)
                high = snap(chain.top - enclosure)
                if net in rails:
                    rail = rails[net]
                    low, high = (rail[1], high) if zone == "n" else (low, rail[3])
                else:
                    y = levels[(zone, net)]
                    low, high = (low, y + sizes.end) if zone == "n" else (y - sizes.end, high)
                box(cell, kit, "met1", centre - sizes.half, low, centre + sizes.half, high)


def _tracks(cell, kit, sizes, levels, elements, riser_x):
    """met2 tracks with a via1 at every element and riser, and the risers on met1. Returns the
    tracks' boxes."""
    via = kit.rule("via.1a")
    drawn = {}
    for (zone, net), y in levels.items():
        xs = list(elements[(zone, net)])
        if net in riser_x:
            xs.append(riser_x[net])
        for x in xs:
            box(cell, kit, "via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        drawn[(zone, net)] = (snap(min(xs) - sizes.end), snap(y - sizes.track / 2), snap(max(xs) + sizes.end),
                              snap(y + sizes.track / 2))
        box(cell, kit, "met2", *drawn[(zone, net)])
    for net, x in riser_x.items():
        ys = [y for (_, name), y in levels.items() if name == net]
        box(cell, kit, "met1", x - sizes.half, min(ys) - sizes.end, x + sizes.half, max(ys) + sizes.end)
    return drawn


def _taps(cell, kit, placed, n_top, p_bottom, p_top):
    """p+ tap and VSS rail under the NMOS row, n+ tap and VDD rail over the PMOS row, implants and
    the well. Returns the rails."""
    rule = kit.rule
    contact = rule("licon.1")
    enclosure = rule("licon.5c")
    implant = rule("nsd.5a")
    chains = [chain for row in placed for chain in row if chain]
    left = min(c.left for c in chains)
    right = max(c.right for c in chains)

    # taps clear of the low-threshold marker, which reaches past the gates' end caps
    clearance = snap(rule("poly.8") + rule("lvtn.4b") + rule("poly.5") + 0.035)
    ptap_top = -clearance
    vss_contact = snap(ptap_top - enclosure - contact)
    ptap = (snap(vss_contact - enclosure), ptap_top)
    vss = (snap(vss_contact - rule("m1.5")), snap(vss_contact + rule("ct.1") + rule("m1.5")))
    ntap_bottom = snap(p_top + clearance)
    vdd_contact = snap(ntap_bottom + enclosure)
    ntap = (ntap_bottom, snap(vdd_contact + contact + enclosure))
    vdd = (snap(vdd_contact - rule("m1.5")), snap(vdd_contact + rule("ct.1") + rule("m1.5")))
    tap_rail(cell, kit, left, right, ptap, vss_contact, vss)
    tap_rail(cell, kit, left, right, ntap, vdd_contact, vdd)

    # implants and well
    n_edge = -max(implant, rule("nsd.7"), rule("licon.9"))
    p_edge = snap(p_top + max(implant, rule("nsd.7")))
    box(cell, kit, "psdm", left - implant, ptap[0] - implant, right + implant, n_edge)
    box(cell, kit, "nsdm", left - implant, n_edge, right + implant, n_top + implant)
    box(cell, kit, "psdm", left - implant, p_bottom - implant, right + implant, p_edge)
    box(cell, kit, "nsdm", left - implant, p_edge, right + implant, ntap[1] + implant)
    box(cell, kit, "nwell", left - rule("difftap.10"), p_bottom - rule("difftap.8"), right + rule("difftap.10"),
        ntap[1] + rule("difftap.10"))
    return {"VSS": (left, vss[0], right, vss[1]), "VDD": (left, vdd[0], right, vdd[1])}


def _threshold(cell, kit, gate):
    """The low-threshold marker over the transmission gate's rows that the kit marks."""
    marker = kit.switch.get("threshold_layer")
    rows = [row for row, name in zip(gate, ("n", "p")) if name in kit.driver["marked"]]
    if not marker or not rows:
        return
    rule = kit.rule
    enclosure = rule("lvtn.4b")
    reach = rule("poly.8") + enclosure
    box(cell, kit, marker, min(row.left for row in rows) - enclosure, min(row.bottom for row in rows) - reach,
        max(row.right for row in rows) + enclosure, max(row.top for row in rows) + reach)
