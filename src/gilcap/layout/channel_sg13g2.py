"""Logic on ihp-sg13g2 from the kit's SG13_dev PCells: an NMOS row over a ptap1, a channel of Metal2
tracks, a PMOS row under an ntap1. gilcap_driver and gilcap_dac8_ctrl draw their logic with these."""

from dataclasses import dataclass

from .common import LayoutError, PCellDevice, box, snap, snap_up
from .switch_sg13g2 import pcell_limit, pcell_name, um


@dataclass(frozen=True)
class Sizes:
    strap: float
    end: float
    track: float
    pitch: float
    pad: float
    poly_pad: float
    gate_pitch: float
    space: float


def sizes(kit):
    rule = kit.rule
    via = rule("V1.a")
    strap = snap(via / 2 + rule("V1.c"))
    end = snap(via / 2 + rule("V1.c1"))
    track = snap(max(rule("Mn.a"), via + 2 * rule("Mn.c")))
    pitch = snap(track + rule("Mn.b"))
    pad = snap_up(max(end, rule("Cnt.a") / 2 + rule("M1.c1"), (rule("M1.d") ** 0.5) / 2))
    poly_pad = snap(rule("Cnt.a") / 2 + rule("Cnt.d"))
    space = max(rule("M1.b"), rule("M1.e"))
    gate_pitch = snap(max(pitch, 2 * poly_pad + rule("Gat.b"), 2 * pad + rule("M1.b"), pad + end + rule("M1.b")))
    return Sizes(strap, end, track, pitch, pad, poly_pad, gate_pitch, space)


def device(cell, kit, chain, nmos):
    """The PCell of a chain, one finger a gate."""
    if chain.switch:
        model = kit.driver["nmos" if nmos else "pmos"]
    else:
        model = kit.devices["nmos" if nmos else "pmos"]
    fingers = len(chain.gates)
    return PCellDevice(cell, kit, pcell_name(model), w=um(snap(chain.width * fingers)), l=um(chain.length),
                       ng=fingers)


def gates(cell, kit, sizes, devices, levels):
    """Gate poly from the devices to each gate's pad on its track, and the pads' contacts up to
    Metal1. Returns {(zone, net): [x]} of the gates that each track reaches."""
    rule = kit.rule
    contact = rule("Cnt.a")
    elements = {}
    for stage, n, p in devices:
        shared = n and p and stage.n.gates == stage.p.gates
        pads = {}
        for chain, placed in ((stage.n, n), (stage.p, p)):
            if placed is None:
                continue
            found = sorted(placed.gates())
            if len(found) != len(chain.gates):
                raise LayoutError(f"the {placed.name} PCell drew {len(found)} gates, not {len(chain.gates)}")
            for shape, net in zip(found, chain.gates):
                y = levels[("gate", net)]
                pad_bottom = snap(y - sizes.poly_pad)
                pad_top = snap(y + sizes.poly_pad)
                if placed is n:
                    top = min(g[1] for g in p.gates()) if shared else pad_top
                    box(cell, kit, "GatPoly", shape[0], shape[3], shape[2], top)
                elif not shared:
                    box(cell, kit, "GatPoly", shape[0], pad_bottom, shape[2], shape[1])
                else:
                    continue
                centre = snap((shape[0] + shape[2]) / 2)
                half = max(sizes.poly_pad, snap((shape[2] - shape[0]) / 2))
                pads.setdefault(net, []).append((centre, half))
                elements.setdefault(("gate", net), []).append(centre)

        # neighbouring pads of one net join in one poly bar
        for net, found in pads.items():
            y = levels[("gate", net)]
            box(cell, kit, "GatPoly", min(c - h for c, h in found), y - sizes.poly_pad,
                max(c + h for c, h in found), y + sizes.poly_pad)
            for centre, _ in found:
                box(cell, kit, "Cont", centre - contact / 2, y - contact / 2, centre + contact / 2, y + contact / 2)
                box(cell, kit, "Metal1", centre - sizes.pad, y - sizes.pad, centre + sizes.pad, y + sizes.pad)
    return elements


def straps(cell, kit, sizes, devices, levels, rails, elements, series=()):
    """Metal1 from every source and drain to its track, or to its rail for a supply. A node in
    `series` is left to the diffusion that it joins."""
    for stage, n, p in devices:
        for zone, chain, placed in (("n", stage.n, n), ("p", stage.p, p)):
            if placed is None:
                continue
            strips = placed.strips()
            if len(strips) != len(chain.columns):
                raise LayoutError(f"the {placed.name} PCell drew {len(strips)} sources and drains, "
                                  f"not {len(chain.columns)}")
            for strip, net in zip(strips, chain.columns):
                if net in series:
                    continue
                centre = snap((strip[0] + strip[2]) / 2)
                if net in rails:
                    rail = rails[net]
                    low, high = (rail[1], strip[3]) if zone == "n" else (strip[1], rail[3])
                else:
                    y = levels[(zone, net)]
                    low, high = (strip[1], y + sizes.end) if zone == "n" else (y - sizes.end, strip[3])
                    elements.setdefault((zone, net), []).append(centre)
                box(cell, kit, "Metal1", centre - sizes.strap, low, centre + sizes.strap, high)


def tracks(cell, kit, sizes, levels, elements, riser_x):
    """Metal2 tracks with a Via1 at every element and riser, and the risers on Metal1. Returns the
    tracks' boxes."""
    via = kit.rule("V1.a")
    end = snap(via / 2 + kit.rule("Mn.c1"))
    drawn = {}
    for (zone, net), y in levels.items():
        xs = list(elements[(zone, net)])
        if net in riser_x:
            xs.append(riser_x[net])
        for x in xs:
            box(cell, kit, "Via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
        # a track of one via is stretched east to the metal's least area
        east = max(max(xs) + end, min(xs) - end + snap_up(kit.rule("Mn.d") / sizes.track))
        drawn[(zone, net)] = (snap(min(xs) - end), snap(y - sizes.track / 2), snap(east), snap(y + sizes.track / 2))
        box(cell, kit, "Metal2", *drawn[(zone, net)])
    for net, x in riser_x.items():
        ys = [y for (_, name), y in levels.items() if name == net]
        box(cell, kit, "Metal1", x - sizes.strap, min(ys) - sizes.end, x + sizes.strap, max(ys) + sizes.end)
    return drawn


def tap_height(kit):
    return snap_up(max(pcell_limit(kit, "ptap1_minLW", "ntap1_minLW"), kit.rule("NBL.a") - 2 * kit.rule("NW.e")))


def ptap(cell, kit, nmos, left, right):
    """A ptap1 from `left` to `right` under the NMOS devices, clear of their Activ, gates and Metal1."""
    rule = kit.rule
    space = max(rule("M1.b"), rule("M1.e"))
    height = tap_height(kit)
    n_bottom = min(d.bbox("Activ")[1] for d in nmos)
    n_gate_bottom = min(g[1] for d in nmos for g in d.gates())
    n_metal_bottom = min(s[1] for d in nmos for s in d.strips())
    tap = PCellDevice(cell, kit, "ptap1", w=um(snap(right - left)), l=um(height))
    select = tap.origin[1] - tap.bbox("pSD")[1]
    metal = tap.origin[3] - tap.bbox("Metal1")[3]
    top = -snap_up(-min(n_bottom - rule("pSD.j") - select, n_gate_bottom - rule("Gat.d"),
                        n_bottom - rule("Act.b"), n_metal_bottom - space + metal))
    tap.place(left, top - height)
    return tap


def p_select(cell, kit, pmos):
    """One pSD over every PMOS so that no notch is left between them. Returns its box."""
    select = [d.bbox("pSD") for d in pmos]
    select = (min(s[0] for s in select), min(s[1] for s in select), max(s[2] for s in select),
              max(s[3] for s in select))
    box(cell, kit, "pSD", *select)
    return select


def ntap(cell, kit, pmos, select, p_bottom, left, right, top=None):
    """An ntap1 from `left` to `right` over the PMOS devices and the NWell under both. With `top`, its
    Metal1 reaches at least that high."""
    rule = kit.rule
    space = max(rule("M1.b"), rule("M1.e"))
    height = tap_height(kit)
    p_top = max(d.bbox("Activ")[3] for d in pmos)
    p_gate_top = max(g[3] for d in pmos for g in d.gates())
    p_metal_top = max(s[3] for d in pmos for s in d.strips())
    tap = PCellDevice(cell, kit, "ntap1", w=um(snap(right - left)), l=um(height))
    metal = tap.bbox("Metal1")[1] - tap.origin[1]
    bottom = snap_up(max(select[3] + rule("pSD.d1"), p_gate_top + rule("Gat.d"), p_top + rule("Act.b"),
                         p_metal_top + space - metal))
    if top is not None:
        bottom = max(bottom, snap_up(top - (tap.bbox("Metal1")[3] - tap.origin[1])))
    tap.place(left, bottom)
    box(cell, kit, "NWell", left - rule("NW.c"), min(select[1], p_bottom - rule("NW.c")), right + rule("NW.c"),
        bottom + height + rule("NW.e"))
    return tap


def taps(cell, kit, devices, p_bottom):
    """ptap1 under the NMOS row and ntap1 over the PMOS row across the devices, one pSD over every
    PMOS and the NWell. Returns the rails."""
    nmos = [n for _, n, _ in devices if n]
    pmos = [p for _, _, p in devices if p]
    left = min(d.bbox("Activ")[0] for d in nmos + pmos)
    right = snap_up(max(d.bbox("Activ")[2] for d in nmos + pmos))
    select = p_select(cell, kit, pmos)
    vss = ptap(cell, kit, nmos, left, right)
    vdd = ntap(cell, kit, pmos, select, p_bottom, left, right)
    return {"VSS": vss.bbox("Metal1"), "VDD": vdd.bbox("Metal1")}
