"""gilcap_driver on ihp-sg13g2, placed from the kit's SG13_dev PCells, one a device pair of the logic."""

from . import channel_sg13g2 as channel
from .common import LayoutError, snap, snap_up
from .driver import channel_tracks, label_ports, risers, split_stage


def draw(cell, kit, logic, gate, low):
    rule = kit.rule
    sizes = channel.sizes(kit)
    logic = [part for stage in logic for part in split_stage(stage)]
    stages = logic + [gate, low]
    tracks = channel_tracks(stages, lambda chain, net: True)
    bank = risers(tracks)

    # devices, placed later
    devices = []
    for stage in stages:
        n = channel.device(cell, kit, stage.n, True) if stage.n else None
        p = channel.device(cell, kit, stage.p, False) if stage.p else None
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

    elements = channel.gates(cell, kit, sizes, devices, levels)
    rails = channel.taps(cell, kit, devices, p_bottom)
    channel.straps(cell, kit, sizes, devices, levels, rails, elements)
    drawn = channel.tracks(cell, kit, sizes, levels, elements, riser_x)

    shapes = {"VDD": ("Metal1", rails["VDD"]), "VSS": ("Metal1", rails["VSS"])}
    for net in ("OUT", "D", "HOLD", "VREF"):
        zone = "n" if ("n", net) in levels else "gate"
        shapes[net] = ("Metal2", drawn[(zone, net)])
    label_ports(cell, kit, shapes)
