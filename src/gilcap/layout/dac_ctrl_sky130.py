"""gilcap_dac8_ctrl on sky130A: the delay loads, the logic on the driver's routing channel and the two
switches in one row between a VSS rail and a VDD rail."""

from dataclasses import dataclass

import klayout.db as db

from .common import LayoutError, box, cuts, dbu, extent, port, snap
from .dac_ctrl import ORDER, PORTS, SWITCH_NETS, control_tracks
from .driver import SUPPLIES, risers
from .driver_sky130 import _contacted, _contacts, _gates, _place, _rows, _sizes, _straps, _taps, _tracks
from .switch_sky130 import tap_rail


@dataclass(frozen=True)
class LoadFrame:
    """A load's x: its VSS strap, its diffusion, and the centre of its gate contact east of it."""

    load: object
    strap: float
    left: float
    right: float
    pad: float
    east: float


@dataclass(frozen=True)
class SwitchFrame:
    """A placed switch: its instance's x, whether it is mirrored, its width and its nets."""

    key: str
    x: float
    mirrored: bool
    width: float
    nets: dict


def draw(cell, kit, plan, switches):
    sizes = _sizes(kit)
    tracks = control_tracks(plan, _contacted)
    lifted = risers(tracks)

    # x: loads from the west edge, the logic, then the switches
    loads, logic_left = _load_columns(kit, sizes, plan.loads)
    lefts, riser_x, metal, diffusion = _logic_columns(kit, sizes, plan.stages, lifted, logic_left)
    pins = {key: _pins(kit, switches[key]) for key, _ in ORDER}
    frames, drop_x = _switch_columns(kit, sizes, switches, pins, metal, diffusion)

    # y: NMOS row from 0, the channel's tracks, the PMOS row
    n_top = max(stage.n.width for stage in plan.stages if stage.n)
    placed = [(_place(kit, stage.n, left, 0.0) if stage.n else None,
               _place(kit, stage.p, left, 0.0) if stage.p else None) for stage, left in zip(plan.stages, lefts)]
    landings = _landings(frames, pins, tracks)
    elements = _elements(kit, sizes, placed, tracks, loads, landings, drop_x)
    levels, p_bottom = _levels(kit, sizes, tracks, elements, riser_x, landings, n_top)
    placed = [(n, _place(kit, stage.p, n_left, p_bottom) if stage.p else None)
              for (n, _), stage, n_left in zip(placed, plan.stages, lefts)]
    p_top = max(p.top for _, p in placed if p)

    # the logic as the driver draws it, then the loads and the switches
    _rows(cell, kit, placed)
    _gates(cell, kit, sizes, placed, levels, p_bottom)
    _contacts(cell, kit, sizes, placed, levels)
    rails = _taps(cell, kit, placed, n_top, p_bottom, p_top)
    _straps(cell, kit, sizes, placed, levels, rails)
    drawn = _tracks(cell, kit, sizes, levels, elements, riser_x)
    _loads(cell, kit, sizes, loads, levels, rails, logic_left)
    switch_pins = _switches(cell, kit, switches, frames, pins, rails, p_bottom)
    _landing_pads(cell, kit, sizes, levels, tracks, switch_pins, frames)
    _drops(cell, kit, sizes, drop_x, levels, tracks, switch_pins, frames)
    _ports(cell, kit, drawn, rails)

    # lower-left corner of the drawing to the origin
    bounds = cell.bbox()
    cell.transform(db.Trans(-bounds.left, -bounds.bottom))


def _zone(tracks, net):
    """The zone where a switch's net meets its track: the NMOS columns' zone if it has a track
    there, else the gates'."""
    return "n" if ("n", net) in tracks.order else "gate"


def _load_frame(kit, sizes, load, strap):
    """A load with its VSS strap's west edge at `strap`."""
    rule = kit.rule
    left = snap(strap + 2 * sizes.half)
    right = snap(left + load.width)
    pad = snap(right + rule("licon.14") + rule("licon.1") / 2)
    east = snap(max(pad + sizes.half, pad + rule("licon.1") / 2 + rule("licon.15"),
                    pad + rule("licon.1") / 2 + rule("licon.8")))
    return LoadFrame(load, strap, left, right, pad, east)


def _load_columns(kit, sizes, loads):
    """Loads west to east from x = 0. Returns the frames and the least x of the logic's diffusion."""
    rule = kit.rule
    frames = []
    strap = 0.0
    for load in loads:
        frame = _load_frame(kit, sizes, load, strap)
        frames.append(frame)

        # the next strap clear of this gate contact's met1, poly and npc; the npc also keeps off
        # the next gate
        npc = snap(frame.pad + rule("licon.1") / 2 + rule("licon.15"))
        strap = snap(max(frame.east + max(rule("m1.2"), rule("poly.2")), npc + rule("npc.4") - 2 * sizes.half))

    # the logic's n+ implant and n-well clear of the last load's diffusion
    last = frames[-1]
    logic_left = snap(max(last.right + 2 * rule("nsd.5a") + rule("nsd.2"),
                          last.right + rule("difftap.9") + rule("difftap.10"), last.east + rule("m1.2")))
    return frames, logic_left


def _reach(kit, sizes, stage):
    """West and east extent of a stage's met1 in the channel (straps of its contacted columns and its
    gate pads), from its diffusion's left edge."""
    contact = kit.rule("licon.1")
    xs = []
    for chain in (stage.n, stage.p):
        if chain is None:
            continue
        frame = _place(kit, chain, 0.0, 0.0)
        for x, net in zip(frame.columns, chain.columns):
            if net not in SUPPLIES and _contacted(chain, net):
                xs.append(snap(x + contact / 2))
        xs += [snap(x + chain.length / 2) for x in frame.gates]
    return snap(min(xs) - sizes.half), snap(max(xs) + sizes.half)


def _logic_columns(kit, sizes, stages, lifted, left):
    """Stages west to east from `left`, each net's riser just east of the last stage that drives it.
    Returns the stages' left edges, the risers' x, and the east edges of the last met1 and of the
    last diffusion."""
    rule = kit.rule
    space = rule("m1.2")
    width = 2 * sizes.half
    drivers = {}
    for index, stage in enumerate(stages):
        for chain in (stage.n, stage.p):
            for net in (chain.columns if chain else ()):
                if net in lifted and _contacted(chain, net):
                    drivers[net] = index

    lefts = []
    riser_x = {}
    diffusion = None
    metal = None
    for index, stage in enumerate(stages):
        west, east = _reach(kit, sizes, stage)
        x = left if diffusion is None else snap(max(diffusion + rule("difftap.3"), metal + space - west))
        lefts.append(x)
        diffusion = snap(x + max(_place(kit, chain, 0.0, 0.0).right for chain in (stage.n, stage.p) if chain))
        metal = snap(x + east)
        for net in sorted(net for net, driver in drivers.items() if driver == index):
            riser_x[net] = snap(metal + space + sizes.half)
            metal = snap(metal + space + width)
    return lefts, riser_x, metal, diffusion


def _pins(kit, switch):
    """{port: (x1, y1, x2, y2)} of a switch cell's met1 pin shapes, in um."""
    layout = switch.layout()
    scale = layout.dbu
    shapes = [shape.box for shape in switch.shapes(layout.find_layer(*kit.pins["met1"])).each()]
    found = {}
    for label in switch.shapes(layout.find_layer(*kit.labels["met1"])).each():
        point = label.text.trans.disp
        inside = [shape for shape in shapes if shape.contains(db.Point(point.x, point.y))]
        if len(inside) != 1:
            raise LayoutError(f"{switch.name} has no single pin under its label {label.text.string}")
        shape = inside[0]
        found[label.text.string] = (shape.left * scale, shape.bottom * scale, shape.right * scale, shape.top * scale)
    return found


def _switch_columns(kit, sizes, switches, pins, metal, diffusion):
    """The switches east of the logic, west to east, with the EN net of an unmirrored switch dropping
    west of it and that of a mirrored one east of it. Neighbours keep the implant space. Returns the
    frames and the drops' x."""
    rule = kit.rule
    space = rule("m1.2")
    implant = snap(diffusion + rule("nsd.5a"))

    # the first drop reaches down past the rows, whose supply straps lie within the diffusion
    metal = max(metal, diffusion)
    frames = []
    drop_x = {}
    for key, mirrored in ORDER:
        nets = SWITCH_NETS[key]
        cell = switches[key]
        width = cell.dbbox().width()
        rail_left = min(pins[key]["VDD"][0], pins[key]["VSS"][0])
        rail_right = max(pins[key]["VDD"][2], pins[key]["VSS"][2])
        implant_left, _, implant_right, _ = extent(kit, cell, "nsdm", "psdm")
        if mirrored:
            rail_left, rail_right = snap(width - rail_right), snap(width - rail_left)
            implant_left, implant_right = snap(width - implant_right), snap(width - implant_left)
        if not mirrored:
            drop_x[nets["EN"]] = snap(metal + space + sizes.half)
            metal = snap(metal + space + 2 * sizes.half)
        x = snap(max(metal + space - rail_left, implant + rule("nsd.2") - implant_left))
        frames.append(SwitchFrame(key, x, mirrored, width, nets))
        metal = snap(x + rail_right)
        implant = snap(x + implant_right)
        if mirrored:
            drop_x[nets["EN"]] = snap(metal + space + sizes.half)
            metal = snap(metal + space + 2 * sizes.half)
    return frames, drop_x


def _pin_x(frame, pin):
    """A pin's x range in the cell, after the switch's placement."""
    if frame.mirrored:
        return snap(frame.x + frame.width - pin[2]), snap(frame.x + frame.width - pin[0])
    return snap(frame.x + pin[0]), snap(frame.x + pin[2])


def _landings(frames, pins, tracks):
    """{(zone, net): [x]} where the tracks of the A and B nets reach down to their pins."""
    found = {}
    for frame in frames:
        for pin in ("A", "B"):
            net = frame.nets[pin]
            x1, x2 = _pin_x(frame, pins[frame.key][pin])
            found.setdefault((_zone(tracks, net), net), []).append(snap((x1 + x2) / 2))
    return found


def _elements(kit, sizes, placed, tracks, loads, landings, drop_x):
    """{(zone, net): [x]} of everything that each track reaches: contacted columns, gates, the loads'
    gate contacts, the switches' pins and the drops to them. A gate track of VSS reaches down to the
    westmost load's VSS strap."""
    contact = kit.rule("licon.1")
    found = {}
    for n, p in placed:
        for zone, chain in (("n", n), ("p", p)):
            if chain is None:
                continue
            for x, net in zip(chain.columns, chain.chain.columns):
                if net not in SUPPLIES and _contacted(chain.chain, net):
                    found.setdefault((zone, net), []).append(snap(x + contact / 2))
            for x, net in zip(chain.gates, chain.chain.gates):
                found.setdefault(("gate", net), []).append(snap(x + chain.chain.length / 2))
    for frame in loads:
        found.setdefault(("gate", frame.load.net), []).append(frame.pad)
    for key, xs in landings.items():
        found.setdefault(key, []).extend(xs)
    for net, x in drop_x.items():
        found.setdefault((_zone(tracks, net), net), []).append(x)
    if ("gate", "VSS") in tracks.order:
        found[("gate", "VSS")].append(snap(loads[0].strap + sizes.half))
    return found


def _levels(kit, sizes, tracks, elements, riser_x, landings, n_top):
    """y of every track, and the PMOS row's bottom. Nets of one zone share a level where their spans
    keep the met2 space. The nets that land on the switches' pins take the lowest NMOS levels, which
    run under the switches' VDD rails."""
    space = kit.rule("m2.2")

    def span(zone, net):
        xs = list(elements[(zone, net)])
        if net in riser_x:
            xs.append(riser_x[net])
        return snap(min(xs) - sizes.end), snap(max(xs) + sizes.end)

    pinned = [net for zone, net in landings if zone == "n"]

    indices = {}
    counts = {}
    for zone in ("n", "gate", "p"):
        rows = []
        nets = tracks.nets(zone)
        first = [net for net in pinned if net in nets] if zone == "n" else []
        for net in first:
            rows.append([span(zone, net)])
            indices[(zone, net)] = len(rows) - 1
        for net in sorted((net for net in nets if net not in first), key=lambda net: span(zone, net)):
            low, high = span(zone, net)
            for index, row in enumerate(rows):
                if all(high + space <= other_low or other_high + space <= low for other_low, other_high in row):
                    row.append((low, high))
                    indices[(zone, net)] = index
                    break
            else:
                rows.append([(low, high)])
                indices[(zone, net)] = len(rows) - 1
        counts[zone] = len(rows)

    # zones stacked as the driver stacks them
    bottoms = {}
    y = snap(n_top + sizes.pitch)
    for zone, pitch in (("n", sizes.pitch), ("gate", sizes.gate_pitch), ("p", sizes.pitch)):
        bottoms[zone] = (y, pitch)
        y = snap(y + (counts[zone] - 1) * pitch + sizes.gate_pitch)
    levels = {}
    for (zone, net), index in indices.items():
        y0, pitch = bottoms[zone]
        levels[(zone, net)] = snap(y0 + index * pitch)
    return levels, y


def _loads(cell, kit, sizes, frames, levels, rails, logic_left):
    """Each load: its diffusion with a contacted strip under and over the gate, the gate from west to
    east with its contact east of the diffusion, the VSS strap and tap, implants."""
    rule = kit.rule
    contact = rule("licon.1")
    mcon = rule("ct.1")
    enclosure = rule("licon.5c")
    li_enclosure = rule("li.5")
    endcap = rule("poly.8")
    implant = rule("nsd.5a")
    strip = snap(enclosure + contact + rule("licon.11"))
    vss = rails["VSS"]

    for index, frame in enumerate(frames):
        load = frame.load
        top = snap(2 * strip + load.length)

        # diffusion, gate and its contact on the load's own track
        box(cell, kit, "diff", frame.left, 0, frame.right, top)
        box(cell, kit, "poly", frame.left - endcap, strip, frame.right + endcap, strip + load.length)
        y = levels[("gate", load.net)]
        pad_half = snap(contact / 2 + rule("licon.8a"))
        if y - pad_half < strip or y + pad_half > strip + load.length:
            raise LayoutError(f"the track of {load.net} misses the gate of its load")
        box(cell, kit, "poly", frame.right, y - pad_half, frame.pad + contact / 2 + rule("licon.8"), y + pad_half)
        box(cell, kit, "licon", frame.pad - contact / 2, y - contact / 2, frame.pad + contact / 2, y + contact / 2)
        box(cell, kit, "li", frame.pad - contact / 2, y - contact / 2 - li_enclosure, frame.pad + contact / 2,
            y + contact / 2 + li_enclosure)
        box(cell, kit, "mcon", frame.pad - mcon / 2, y - mcon / 2, frame.pad + mcon / 2, y + mcon / 2)
        box(cell, kit, "met1", frame.pad - sizes.half, y - sizes.pad_height / 2, frame.pad + sizes.half,
            y + sizes.pad_height / 2)

        # the nearest load's npc joins the channel's band, which starts within npc space of it
        npc = rule("licon.15")
        npc_right = frame.pad + contact / 2 + npc
        if index == len(frames) - 1:
            npc_right = max(npc_right, logic_left)
        box(cell, kit, "npc", frame.pad - contact / 2 - npc, y - contact / 2 - npc, npc_right, y + contact / 2 + npc)

        # contacted strips under and over the gate, joined by the strap down to the VSS rail
        for row in (enclosure, snap(top - enclosure - contact)):
            x1 = snap(frame.left + enclosure)
            x2 = snap(frame.right - enclosure)
            cuts(cell, kit, "licon", x1, row, x2, row + contact, contact, rule("licon.2"))
            cuts(cell, kit, "mcon", x1, row, x2, row + mcon, mcon, rule("ct.2"))
            box(cell, kit, "li", x1 - li_enclosure, row, x2 + li_enclosure, row + contact)
            box(cell, kit, "met1", frame.strap, row - rule("m1.4"), frame.right, row + mcon + rule("m1.4"))
        strap_top = snap(top - enclosure + rule("m1.4"))
        box(cell, kit, "met1", frame.strap, vss[1], frame.left, strap_top)
        if index == 0 and ("gate", "VSS") in levels and levels[("gate", "VSS")] + sizes.end > strap_top:
            raise LayoutError("the gate track of VSS runs over the top of the loads' strap")

        # n+ implant over the diffusion
        box(cell, kit, "nsdm", frame.left - implant, -max(implant, rule("nsd.7"), rule("licon.9")),
            frame.right + implant, top + implant)

    # p+ tap and VSS rail under the loads, clear of the logic's tap, and met1 on to the logic's rail
    left = frames[0].strap
    right = snap(logic_left - rule("difftap.3"))
    contact_y = snap(vss[1] + rule("m1.5"))
    tap = (snap(contact_y - enclosure), snap(contact_y + contact + enclosure))
    tap_rail(cell, kit, left, right, tap, contact_y, (vss[1], vss[3]))
    box(cell, kit, "met1", right, vss[1], logic_left, vss[3])
    box(cell, kit, "psdm", left - implant, tap[0] - implant, logic_left,
        -max(implant, rule("nsd.7"), rule("licon.9")))


def _switches(cell, kit, switches, frames, pins, rails, p_bottom):
    """The switch cells with their VSS rails on the logic's, VSS and VDD joined to the logic's rails,
    and one n-well across them. Returns every switch's pins in the cell."""
    rule = kit.rule
    vss = rails["VSS"]
    vdd = rails["VDD"]
    placed = {}
    wells = []
    for frame in frames:
        own = pins[frame.key]
        dy = snap(vss[1] - own["VSS"][1])
        if frame.mirrored:
            trans = db.Trans(db.Trans.M90, dbu(frame.x + frame.width), dbu(dy))
        else:
            trans = db.Trans(dbu(frame.x), dbu(dy))
        cell.insert(db.CellInstArray(switches[frame.key].cell_index(), trans))
        placed[frame.key] = {}
        for name, pin in own.items():
            x1, x2 = _pin_x(frame, pin)
            placed[frame.key][name] = (x1, snap(pin[1] + dy), x2, snap(pin[3] + dy))
        well = extent(kit, switches[frame.key], "nwell")
        x1, x2 = _pin_x(frame, well)
        wells.append((x1, snap(well[1] + dy), x2, snap(well[3] + dy)))

        # VDD from the switch's rail up to the logic's
        x1, _, x2, top = placed[frame.key]["VDD"]
        box(cell, kit, "met1", x1, top, x2, vdd[1])

    # neighbours keep the implant space apart, so their n-wells are joined across it
    for west, east in zip(wells, wells[1:]):
        box(cell, kit, "nwell", west[2], max(west[1], east[1]), east[0], min(west[3], east[3]))

    # the switches' n-well stays clear of the logic's, which starts under the PMOS row
    if p_bottom - rule("difftap.8") - max(well[3] for well in wells) < rule("nwell.2a"):
        raise LayoutError("the switches' n-well is too close to the logic's")

    east = max(placed[frame.key]["VDD"][2] for frame in frames)
    box(cell, kit, "met1", vss[2], vss[1], east, vss[3])
    box(cell, kit, "met1", vdd[2], vdd[1], east, vdd[3])
    return placed


def _landing_pads(cell, kit, sizes, levels, tracks, pins, frames):
    """met1 from each A and B pin to its track's level, widened for the via."""
    for frame in frames:
        for pin in ("A", "B"):
            net = frame.nets[pin]
            x1, y1, x2, y2 = pins[frame.key][pin]
            centre = snap((x1 + x2) / 2)
            y = levels[(_zone(tracks, net), net)]
            if y + sizes.end + kit.rule("m1.2") > pins[frame.key]["VDD"][1]:
                raise LayoutError(f"the track of {net} runs into the VDD rail of {frame.key}")
            box(cell, kit, "met1", x1, min(y1, y - sizes.end), x2, max(y2, y + sizes.end))
            box(cell, kit, "met1", centre - sizes.half, y - sizes.end, centre + sizes.half, y + sizes.end)


def _drops(cell, kit, sizes, drop_x, levels, tracks, pins, frames):
    """met1 from a track down to the EN pin beside it."""
    for frame in frames:
        net = frame.nets["EN"]
        x = drop_x[net]
        y = levels[(_zone(tracks, net), net)]
        x1, y1, x2, y2 = pins[frame.key]["EN"]
        box(cell, kit, "met1", x - sizes.half, y1, x + sizes.half, y + sizes.end)
        box(cell, kit, "met1", min(x, x1), y1, max(x, x2), y2)


def _ports(cell, kit, drawn, rails):
    """Ports in the schematic's order: the signals on their met2 tracks, the supplies on their rails."""
    shapes = {"VDD": ("met1", rails["VDD"]), "VSS": ("met1", rails["VSS"])}
    for zone, net in drawn:
        if net in PORTS and net not in shapes:
            shapes[net] = ("met2", drawn[(zone, net)])
    for net in PORTS:
        metal, shape = shapes[net]
        port(cell, kit, metal, net, *shape)
