"""gilcap_driver on ihp-sg13g2, placed from the kit's SG13_dev PCells, one a device pair of the logic."""

from dataclasses import dataclass

from .common import LayoutError, PCellDevice, box, snap, snap_up
from .driver import channel_tracks, label_ports, risers, split_stage
from .switch_sg13g2 import _pcell_limit, _pcell_name, _um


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


def _sizes(kit):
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


def _device(cell, kit, chain, nmos):
    if chain.switch:
        model = kit.driver["nmos" if nmos else "pmos"]
    else:
        model = kit.devices["nmos" if nmos else "pmos"]
    fingers = len(chain.gates)
    return PCellDevice(cell, kit, _pcell_name(model), w=_um(snap(chain.width * fingers)), l=_um(chain.length),
                       ng=fingers)


def draw(cell, kit, logic, gate, low):
    rule = kit.rule
    sizes = _sizes(kit)
    logic = [part for stage in logic for part in split_stage(stage)]
    stages = logic + [gate, low]
    tracks = channel_tracks(stages, lambda chain, net: True)
    bank = risers(tracks)

    # devices, placed later
    devices = []
    for stage in stages:
        n = _device(cell, kit, stage.n, True) if stage.n else None
        p = _device(cell, kit, stage.p, False) if stage.p else None
        devices.append((stage, n, p))

    # y: NMOS Activ from 0, the channel's three zones of tracks, the PMOS Activ
    n_top = max(stage.n.width for stage in stages if stage.n)
    levels = {}
    y = snap(n_top + sizes.gate_pitch)
    for zone, pitch in (("n", sizes.pitch), ("gate", sizes.gate_pitch), ("p", sizes.pitch)):
        for net in tracks.nets(zone):
            levels[(zone, net)] = y
            y = snap(y + pitch)
        y = snap(y - pitch + sizes.gate_pitch)
    p_bottom = snap(y + sizes.pitch)

    # x: logic, the riser bank, the transmission gate and the NMOS to VSS
    gap = snap(2 * sizes.strap + sizes.space)
    x = 0.0
    riser_x = {}
    for index, (stage, n, p) in enumerate(devices):
        if index == len(logic):
            for net in bank:
                riser_x[net] = snap(x + sizes.strap)
                x = snap(x + gap)
            x = snap(x + sizes.space)
        for device, bottom in ((n, 0.0), (p, p_bottom)):
            if device:
                device.place(x, bottom)
        if n and p and stage.n.gates == stage.p.gates:
            if [g[0::2] for g in n.gates()] != [g[0::2] for g in p.gates()]:
                raise LayoutError("the driver's NMOS and PMOS gates do not line up")
        right = max(d.bbox("Activ")[2] for d in (n, p) if d)
        x = snap_up(right + gap)

    elements = _gates(cell, kit, sizes, devices, levels)
    rails = _taps(cell, kit, devices, p_bottom)
    _straps(cell, kit, sizes, devices, levels, rails, elements)
    drawn = _tracks(cell, kit, sizes, levels, elements, riser_x)

    shapes = {"VDD": ("Metal1", rails["VDD"]), "VSS": ("Metal1", rails["VSS"])}
    for net in ("OUT", "D", "HOLD", "VREF"):
        zone = "n" if ("n", net) in levels else "gate"
        shapes[net] = ("Metal2", drawn[(zone, net)])
    label_ports(cell, kit, shapes)


def _gates(cell, kit, sizes, devices, levels):
    """Gate poly from the devices to each gate's pad on its track, and the pads' contacts up to
    Metal1. Returns {(zone, net): [x]} of the gates that each track reaches."""
    rule = kit.rule
    contact = rule("Cnt.a")
    elements = {}
    for stage, n, p in devices:
        shared = n and p and stage.n.gates == stage.p.gates
        pads = {}
        for chain, device in ((stage.n, n), (stage.p, p)):
            if device is None:
                continue
            found = sorted(device.gates())
            if len(found) != len(chain.gates):
                raise LayoutError(f"the {device.name} PCell drew {len(found)} gates, not {len(chain.gates)}")
            for shape, net in zip(found, chain.gates):
                y = levels[("gate", net)]
                pad_bottom = snap(y - sizes.poly_pad)
                pad_top = snap(y + sizes.poly_pad)
                if device is n:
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


def _straps(cell, kit, sizes, devices, levels, rails, elements):
    """Metal1 from every source and drain to its track, or to its rail for a supply."""
    for stage, n, p in devices:
        for zone, chain, device in (("n", stage.n, n), ("p", stage.p, p)):
            if device is None:
                continue
            strips = device.strips()
            if len(strips) != len(chain.columns):
                raise LayoutError(f"the {device.name} PCell drew {len(strips)} sources and drains, "
                                  f"not {len(chain.columns)}")
            for strip, net in zip(strips, chain.columns):
                centre = snap((strip[0] + strip[2]) / 2)
                if net in rails:
                    rail = rails[net]
                    low, high = (rail[1], strip[3]) if zone == "n" else (strip[1], rail[3])
                else:
                    y = levels[(zone, net)]
                    low, high = (strip[1], y + sizes.end) if zone == "n" else (y - sizes.end, strip[3])
                    elements.setdefault((zone, net), []).append(centre)
                box(cell, kit, "Metal1", centre - sizes.strap, low, centre + sizes.strap, high)


def _tracks(cell, kit, sizes, levels, elements, riser_x):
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


def _taps(cell, kit, devices, p_bottom):
    """ptap1 under the NMOS row and ntap1 over the PMOS row across the cell, one pSD over every
    PMOS and the NWell. Returns the rails."""
    rule = kit.rule
    space = max(rule("M1.b"), rule("M1.e"))
    nmos = [n for _, n, _ in devices if n]
    pmos = [p for _, _, p in devices if p]
    left = min(d.bbox("Activ")[0] for d in nmos + pmos)
    right = snap_up(max(d.bbox("Activ")[2] for d in nmos + pmos))
    tap_height = snap_up(max(_pcell_limit(kit, "ptap1_minLW", "ntap1_minLW"), rule("NBL.a") - 2 * rule("NW.e")))
    width = snap(right - left)

    # one pSD over every PMOS so that no notch is left between them
    select = [d.bbox("pSD") for d in pmos]
    select = (min(s[0] for s in select), min(s[1] for s in select), max(s[2] for s in select),
              max(s[3] for s in select))
    box(cell, kit, "pSD", *select)

    n_bottom = min(d.bbox("Activ")[1] for d in nmos)
    n_gate_bottom = min(g[1] for d in nmos for g in d.gates())
    n_metal_bottom = min(s[1] for d in nmos for s in d.strips())
    ptap = PCellDevice(cell, kit, "ptap1", w=_um(width), l=_um(tap_height))
    ptap_select = ptap.origin[1] - ptap.bbox("pSD")[1]
    ptap_metal = ptap.origin[3] - ptap.bbox("Metal1")[3]
    ptap_top = -snap_up(-min(n_bottom - rule("pSD.j") - ptap_select, n_gate_bottom - rule("Gat.d"),
                             n_bottom - rule("Act.b"), n_metal_bottom - space + ptap_metal))
    ptap.place(left, ptap_top - tap_height)

    p_top = max(d.bbox("Activ")[3] for d in pmos)
    p_gate_top = max(g[3] for d in pmos for g in d.gates())
    p_metal_top = max(s[3] for d in pmos for s in d.strips())
    ntap = PCellDevice(cell, kit, "ntap1", w=_um(width), l=_um(tap_height))
    ntap_metal = ntap.bbox("Metal1")[1] - ntap.origin[1]
    ntap_bottom = snap_up(max(select[3] + rule("pSD.d1"), p_gate_top + rule("Gat.d"), p_top + rule("Act.b"),
                              p_metal_top + space - ntap_metal))
    ntap.place(left, ntap_bottom)
    box(cell, kit, "NWell", left - rule("NW.c"), min(select[1], p_bottom - rule("NW.c")), right + rule("NW.c"),
        ntap_bottom + tap_height + rule("NW.e"))

    vss = ptap.bbox("Metal1")
    vdd = ntap.bbox("Metal1")
    return {"VSS": vss, "VDD": vdd}
