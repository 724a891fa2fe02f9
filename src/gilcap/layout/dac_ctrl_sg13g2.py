"""gilcap_dac8_ctrl on ihp-sg13g2: the delay loads, the logic on a channel of Metal2 tracks and the two
switches, all from the kit's SG13_dev PCells."""

from dataclasses import dataclass, replace

import klayout.db as db

from . import channel_sg13g2 as channel
from .common import LayoutError, PCellDevice, box, dbu, extent, port, snap, snap_up
from .dac_ctrl import ORDER, PORTS, SWITCH_NETS, control_tracks
from .driver import SUPPLIES, risers
from .switch_sg13g2 import pcell_name, um

# switches west to east; Sd1 is mirrored, so that its EN pin faces Sd's across the lane between them
# ports that the block carries on to its west edge, whose tracks keep their level free up to it
WEST_NETS = ("RST", "D0")
# metals of the switch pins that a spur from a lane can reach
SPUR_METALS = ("Metal1", "Metal2")


class TurnedDevice(PCellDevice):
    """A PCell turned a quarter to the left, so that its gate runs along x."""

    def _region(self, layer):
        return super()._region(layer).transformed(db.Trans(db.Trans.R90))

    def place(self, left, bottom):
        self.dx = snap(left - self.origin[0])
        self.dy = snap(bottom - self.origin[1])
        turn = db.Trans(db.Trans.R90, dbu(self.dx), dbu(self.dy))
        self.top.insert(db.CellInstArray(self.pcell.cell_index(), turn))


@dataclass(frozen=True)
class LoadFrame:
    """A load's x: its VSS strap's west edge, its Activ, the centre of its gate contact east of it and
    the east edge of that contact's Metal1."""

    load: object
    device: TurnedDevice
    strap: float
    left: float
    right: float
    contact: float
    east: float


@dataclass(frozen=True)
class Reach:
    """A stage's extent on each layer from the left edge of its Activ: Metal1, GatPoly and Activ."""

    metal: tuple
    poly: tuple
    activ: float


@dataclass(frozen=True)
class Landing:
    """Where a switch pin's net leaves its track: the pin, its net and the x of the riser in its lane."""

    key: str
    pin: str
    net: str
    x: float


@dataclass(frozen=True)
class SwitchFrame:
    """A placed switch: its cell, its x and whether it is mirrored, and its pins in its own um."""

    key: str
    cell: object
    x: float
    mirrored: bool
    pins: dict

    def trans(self, y):
        if self.mirrored:
            return db.DTrans(db.DTrans.M90, self.x, y)
        return db.DTrans(self.x, y)

    def instance(self, y):
        if self.mirrored:
            return db.Trans(db.Trans.M90, dbu(self.x), dbu(y))
        return db.Trans(dbu(self.x), dbu(y))

    def placed(self, corners, y=0.0):
        shape = db.DBox(*corners).transformed(self.trans(y))
        return snap(shape.left), snap(shape.bottom), snap(shape.right), snap(shape.top)


def draw(cell, kit, plan, switches):
    sizes = _sizes(kit)
    series = _series(plan)
    tracks = control_tracks(plan, lambda chain, net: net not in series)
    lifted = risers(tracks)
    devices = [(stage, channel.device(cell, kit, stage.n, True) if stage.n else None,
                channel.device(cell, kit, stage.p, False) if stage.p else None) for stage in plan.stages]
    pcell = pcell_name(kit.devices["nmos"])
    turned = [TurnedDevice(cell, kit, pcell, w=um(load.width), l=um(load.length), ng=1) for load in plan.loads]

    # x: loads from the west edge, the logic, then each switch with the lane of risers west of it
    loads, logic_left = _load_columns(kit, sizes, plan.loads, turned, devices)
    lefts, riser_x, east = _logic_columns(kit, sizes, devices, lifted, series, logic_left)
    elements = _elements(sizes, devices, lefts, loads, series, tracks)
    frames, landings = _switch_columns(kit, sizes, switches, elements, east)
    for landing in landings:
        elements.setdefault((_zone(tracks, landing.net), landing.net), []).append(landing.x)
    east = max([frame.placed(extent(kit, frame.cell, "Activ", "Metal1"))[2] for frame in frames]
               + [snap(landing.x + sizes.strap) for landing in landings])

    # y: NMOS row from 0, the channel's tracks, the PMOS row, the loads and the switches
    levels, p_bottom = _levels(kit, sizes, tracks, elements, riser_x, landings, devices)
    for (stage, n, p), left in zip(devices, lefts):
        for placed, bottom in ((n, 0.0), (p, p_bottom)):
            if placed:
                placed.place(left, bottom)
    _place_loads(kit, sizes, loads, levels)

    # the logic, then the loads, the switches and their wiring
    channel.gates(cell, kit, sizes, devices, levels)
    rails, heights = _taps(cell, kit, sizes, devices, loads, p_bottom, east, frames, levels, landings, tracks)
    channel.straps(cell, kit, sizes, devices, levels, {net: rails[net] for net in SUPPLIES}, {}, series)
    drawn = channel.tracks(cell, kit, sizes, levels, elements, riser_x)
    _loads(cell, kit, sizes, loads, levels, rails)
    pins = _switches(cell, kit, frames, heights, rails, east)
    _spurs(cell, kit, sizes, frames, heights, landings, pins, levels, tracks)
    _ports(cell, kit, drawn, rails)

    # lower-left corner of the drawing to the origin
    bounds = cell.bbox()
    cell.transform(db.Trans(-bounds.left, -bounds.bottom))


def _sizes(kit):
    """The driver's sizes, with the tracks a wide-line space apart. The block tests its own wiring
    against the cell's at that space, which it keeps beside its wide lines."""
    sizes = channel.sizes(kit)
    pitch = snap(sizes.track + _track_space(kit))
    return replace(sizes, pitch=pitch, gate_pitch=max(sizes.gate_pitch, pitch))


def _track_space(kit):
    return max(kit.rule("Mn.b"), kit.rule("Mn.e"))


# nets and tracks

def _series(plan):
    """Nodes inside a gate: nets on one source or drain only, which no port, gate or switch uses."""
    count = {}
    gates = set()
    for stage in plan.stages:
        for chain in (stage.n, stage.p):
            if chain is None:
                continue
            for net in chain.columns:
                count[net] = count.get(net, 0) + 1
            gates.update(chain.gates)
    used = set(PORTS) | set(SUPPLIES) | gates | {net for nets in SWITCH_NETS.values() for net in nets.values()}
    return {net for net, number in count.items() if number == 1 and net not in used}


def _zone(tracks, net):
    """The zone of the track that a switch's net leaves from: the lowest that it has."""
    for zone in ("n", "gate", "p"):
        if (zone, net) in tracks.order:
            return zone
    raise LayoutError(f"{net} has no track in the control cell")


def _span(kit, sizes, xs):
    """x extent of a track through `xs`, stretched as channel.tracks stretches a short one."""
    stretch = snap_up(kit.rule("Mn.d") / sizes.track)
    return snap(min(xs) - sizes.end), snap(max(max(xs) + sizes.end, min(xs) - sizes.end + stretch))


# x

def _relative(placed):
    """A device's gate and strip centres from its Activ's left edge."""
    left = placed.origin[0]
    gates = [snap((g[0] + g[2]) / 2 - left) for g in sorted(placed.gates())]
    strips = [snap((s[0] + s[2]) / 2 - left) for s in placed.strips()]
    return gates, strips


def _reach(kit, sizes, stage, n, p):
    """A stage's straps, gate pads and Activ from its left edge."""
    metal = []
    poly = []
    activ = 0.0
    for chain, placed in ((stage.n, n), (stage.p, p)):
        if placed is None:
            continue
        gates, strips = _relative(placed)
        if len(gates) != len(chain.gates) or len(strips) != len(chain.columns):
            raise LayoutError(f"the {placed.name} PCell drew {len(gates)} gates and {len(strips)} sources and "
                              f"drains for {len(chain.gates)} gates")
        metal += [x - sizes.strap for x in strips] + [x + sizes.strap for x in strips]
        metal += [x - sizes.pad for x in gates] + [x + sizes.pad for x in gates]
        first = sorted(placed.gates())[0]
        half = max(sizes.poly_pad, snap(first[2] - first[0]) / 2)
        poly += [x - half for x in gates] + [x + half for x in gates]
        activ = max(activ, placed.origin[2] - placed.origin[0])
    if n and p and stage.n.gates == stage.p.gates and _relative(n)[0] != _relative(p)[0]:
        raise LayoutError("the control cell's NMOS and PMOS gates do not line up")
    return Reach((snap(min(metal)), snap(max(metal))), (snap(min(poly)), snap(max(poly))), snap(activ))


def _load_columns(kit, sizes, loads, turned, devices):
    """Loads west to east from x = 0, each a VSS strap, the device and its gate contact east of it.
    Returns the frames and the left edge of the logic's Activ."""
    rule = kit.rule
    frames = []
    strap = 0.0
    for load, device in zip(loads, turned):
        gates = device.gates()
        if len(gates) != 1:
            raise LayoutError(f"the {device.name} PCell drew {len(gates)} gates for a load")
        overhang = snap(device.origin[0] - gates[0][0])
        left = snap(strap + 2 * sizes.strap)
        right = snap(left + device.origin[2] - device.origin[0])

        # the contact clear of Activ, and its pad clear of the source and drain strips
        contact = snap_up(right + max(rule("Cnt.e") + rule("Cnt.a") / 2, rule("M1.b") + sizes.pad))
        east = snap(contact + max(sizes.pad, sizes.poly_pad))
        frames.append(LoadFrame(load, device, strap, left, right, contact, east))
        poly = contact + sizes.poly_pad + rule("Gat.b") - 2 * sizes.strap + overhang
        strap = snap_up(max(east + rule("M1.b"), poly))

    # the logic's Activ, NWell, poly and Metal1 clear of the last load
    last = frames[-1]
    stage, n, p = devices[0]
    reach = _reach(kit, sizes, stage, n, p)
    logic_left = snap_up(max(last.right + rule("NW.c") + rule("NW.d"), last.right + rule("Act.b"),
                             last.east + rule("M1.b") - reach.metal[0],
                             last.contact + sizes.poly_pad + rule("Gat.b") - reach.poly[0]))
    return frames, logic_left


def _logic_columns(kit, sizes, devices, lifted, series, left):
    """Stages west to east from `left`, each net's riser just east of the last stage that drives it.
    Returns the stages' left edges, the risers' x and the logic's east edges on Metal1, Activ and
    GatPoly. Straps of one net in neighbouring stages share a track, so Metal1 keeps the space that
    holds their Via1s apart too."""
    rule = kit.rule
    drivers = {}
    for index, (stage, _, _) in enumerate(devices):
        for chain in (stage.n, stage.p):
            for net in (chain.columns if chain else ()):
                if net in lifted and net not in series:
                    drivers[net] = index

    lefts = []
    riser_x = {}
    activ = metal = poly = None
    for index, (stage, n, p) in enumerate(devices):
        reach = _reach(kit, sizes, stage, n, p)
        if activ is None:
            x = left
        else:
            x = snap_up(max(activ + rule("Act.b"), metal + sizes.space - reach.metal[0],
                            poly + rule("Gat.b") - reach.poly[0]))
        lefts.append(x)
        activ = snap(x + reach.activ)
        metal = snap(x + reach.metal[1])
        poly = snap(x + reach.poly[1])
        for net in sorted(net for net, driver in drivers.items() if driver == index):
            riser_x[net] = snap(metal + sizes.space + sizes.strap)
            metal = snap(riser_x[net] + sizes.strap)
    return lefts, riser_x, {"Metal1": metal, "Activ": activ, "GatPoly": poly}


def _elements(sizes, devices, lefts, loads, series, tracks):
    """{(zone, net): [x]} of the logic's columns and gates and the loads' gate contacts. A gate track of
    VSS reaches down to the westmost load's VSS strap."""
    found = {}
    for (stage, n, p), left in zip(devices, lefts):
        shared = n and p and stage.n.gates == stage.p.gates
        for zone, chain, placed in (("n", stage.n, n), ("p", stage.p, p)):
            if placed is None:
                continue
            gates, strips = _relative(placed)
            for x, net in zip(strips, chain.columns):
                if net not in SUPPLIES and net not in series:
                    found.setdefault((zone, net), []).append(snap(left + x))
            if zone == "p" and shared:
                continue
            for x, net in zip(gates, chain.gates):
                found.setdefault(("gate", net), []).append(snap(left + x))
    for frame in loads:
        found.setdefault(("gate", frame.load.net), []).append(frame.contact)
    if ("gate", "VSS") in tracks.order:
        found.setdefault(("gate", "VSS"), []).append(snap(loads[0].strap + sizes.strap))
    return found


def _pins(kit, switch):
    """{port: (metal, (x1, y1, x2, y2))} of a switch cell's pins, in its own um."""
    layout = switch.layout()
    scale = layout.dbu
    found = {}
    for metal, spec in kit.labels.items():
        labels = layout.find_layer(*spec)
        shapes = layout.find_layer(*kit.pins[metal])
        if labels is None or shapes is None:
            continue
        for label in switch.shapes(labels).each():
            if not label.is_text():
                continue
            point = label.text.trans.disp
            inside = [shape.box for shape in switch.shapes(shapes).each() if shape.box.contains(point)]
            if len(inside) != 1:
                raise LayoutError(f"{switch.name} has no single pin under its label {label.text.string}")
            shape = inside[0]
            found[label.text.string] = (metal, (shape.left * scale, shape.bottom * scale, shape.right * scale,
                                                shape.top * scale))
    for name in ("A", "B", "EN", "VDD", "VSS"):
        if name not in found:
            raise LayoutError(f"{switch.name} has no {name} pin")
        if name in ("A", "B", "EN") and found[name][0] not in SPUR_METALS:
            raise LayoutError(f"{switch.name}'s {name} pin is on {found[name][0]}, which no spur reaches")
    return found


def _switch_columns(kit, sizes, switches, elements, east):
    """The switches east of the logic, with a lane of risers before each and after the last. A pin is
    reached from the side of its switch that it lies on. Each lane holds the risers of the switch west
    of it nearest that switch, and a Metal1 spur's riser nearest its own switch, so that no Metal1 spur
    crosses a riser. Returns the frames and the landings."""
    rule = kit.rule
    space = sizes.space
    base = ("Activ", "GatPoly", "pSD")

    # the first lane clear of the logic's Metal1, the ends of its tracks, and its Activ, poly and pSD
    walls = {"Metal1": east["Metal1"], "Metal2": max(_span(kit, sizes, xs)[1] for xs in elements.values()),
             "base": max(east["Activ"] + max(rule("pSD.c"), rule("pSD.c1")), east["GatPoly"])}
    frames = []
    landings = []
    waiting = []
    for key, mirrored in ORDER:
        cell = switches[key]
        pins = _pins(kit, cell)
        own = {layer: extent(kit, cell, layer) for layer in ("Metal1", "Metal2")}
        own["base"] = extent(kit, cell, *base)
        middle = (own["Metal1"][0] + own["Metal1"][2]) / 2
        sides = {"west": [], "east": []}
        for pin in ("A", "B", "EN"):
            corners = pins[pin][1]
            west = (corners[0] + corners[2]) / 2 < middle
            sides["west" if west != mirrored else "east"].append(pin)
        lane = waiting + [(key, pin) for pin in sorted(sides["west"], key=lambda pin: pins[pin][0] == "Metal1")]
        waiting = [(key, pin) for pin in sorted(sides["east"], key=lambda pin: pins[pin][0] != "Metal1")]
        walls = _lane(kit, sizes, lane, walls, landings)

        # the switch's Metal1 and Metal2 clear of the lane's risers and spurs
        least = {"Metal1": snap(walls["Metal1"] + space), "Metal2": snap(walls["Metal2"] + rule("Mn.e")),
                 "base": snap(walls["base"] + max(rule("pSD.b"), rule("Act.b"), rule("Gat.b")))}
        origin = snap_up(max(least[layer] + (own[layer][2] if mirrored else -own[layer][0]) for layer in own))
        frame = SwitchFrame(key, cell, origin, mirrored, pins)
        frames.append(frame)
        walls = {layer: frame.placed(corners)[2] for layer, corners in own.items()}
    _lane(kit, sizes, waiting, walls, landings)
    return frames, landings


def _lane(kit, sizes, lane, walls, landings):
    """Risers west to east from the walls, one a (switch, pin) of `lane`. Returns the walls east of them."""
    x = snap_up(max(walls["Metal1"] + sizes.space + sizes.strap, walls["Metal2"] + _track_space(kit) + sizes.end))
    for owner, pin in lane:
        landings.append(Landing(owner, pin, SWITCH_NETS[owner][pin], x))
        walls = dict(walls, Metal1=snap(x + sizes.strap), Metal2=snap(x + sizes.end))
        x = snap(x + 2 * sizes.strap + sizes.space)
    return walls


# y

def _levels(kit, sizes, tracks, elements, riser_x, landings, devices):
    """y of every track, and the PMOS row's bottom. Nets of one zone share a level where their spans
    keep the Metal2 space. The nets that go to the switches take the lowest levels of their zones, and
    RST and D0 keep theirs free up to the west edge."""
    space = _track_space(kit)

    def span(zone, net):
        xs = list(elements[(zone, net)])
        if net in riser_x:
            xs.append(riser_x[net])
        low, high = _span(kit, sizes, xs)
        return (float("-inf") if net in WEST_NETS else low), high

    pinned = []
    for landing in landings:
        if landing.net not in pinned:
            pinned.append(landing.net)

    indices = {}
    counts = {}
    for zone in ("n", "gate", "p"):
        rows = []
        nets = tracks.nets(zone)
        first = [net for net in pinned if net in nets and _zone(tracks, net) == zone]
        rest = sorted((net for net in nets if net not in first), key=lambda net: span(zone, net))
        for net in first:
            rows.append([span(zone, net)])
            indices[(zone, net)] = len(rows) - 1
        for net in rest:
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

    # zones stacked as the driver stacks them, from over the tallest NMOS
    n_top = max(n.origin[3] - n.origin[1] for _, n, _ in devices if n)
    bottoms = {}
    y = snap(n_top + sizes.gate_pitch)
    for zone, pitch in (("n", sizes.pitch), ("gate", sizes.gate_pitch), ("p", sizes.pitch)):
        bottoms[zone] = (y, pitch)
        if counts[zone]:
            y = snap(y + (counts[zone] - 1) * pitch + sizes.gate_pitch)
    levels = {}
    for (zone, net), index in indices.items():
        y0, pitch = bottoms[zone]
        levels[(zone, net)] = snap(y0 + index * pitch)
    return levels, y


def _place_loads(kit, sizes, loads, levels):
    """Each load from the NMOS row's bottom, or higher where its gate must reach its track."""
    for frame in loads:
        device = frame.device
        gate = device.gates()[0]
        low = snap(gate[1] - device.origin[1])
        high = snap(gate[3] - device.origin[1])
        y = levels[("gate", frame.load.net)]
        bottom = max(0.0, snap(y + sizes.poly_pad - high))
        if snap(y - sizes.poly_pad) < snap(bottom + low):
            raise LayoutError(f"the gate of the load on {frame.load.net} is too short to reach its track")
        device.place(frame.left, bottom)


# drawing

def _taps(cell, kit, sizes, devices, loads, p_bottom, east, frames, levels, landings, tracks):
    """ptap1 from the loads' west edge to `east` under the loads and the NMOS row, ntap1 over the PMOS
    row, one pSD over every PMOS and the NWell. The switches' VDD rails lie in line with the ntap1's,
    which stands as high as the switches need. Returns the rails, the ptap1's Activ, the NWell and the
    ntap1's nBuLay, and the switches' y."""
    nmos = [n for _, n, _ in devices if n]
    pmos = [p for _, _, p in devices if p]
    left = min(d.bbox("Activ")[0] for d in nmos + pmos)
    right = snap_up(max(d.bbox("Activ")[2] for d in nmos + pmos))
    select = channel.p_select(cell, kit, pmos)
    vss = channel.ptap(cell, kit, nmos + [frame.device for frame in loads], loads[0].strap, snap_up(east))
    least = _switch_floors(kit, sizes, frames, levels, landings, tracks, vss.bbox("Activ"))
    top = max(y + frame.pins["VDD"][1][3] for frame, y in zip(frames, least))
    vdd = channel.ntap(cell, kit, pmos, select, p_bottom, left, right, top)
    found = {"VSS": vss.bbox("Metal1"), "VDD": vdd.bbox("Metal1"), "ptap": vss.bbox("Activ")}
    for layer in ("NWell", "nBuLay"):
        found[layer] = extent(kit, cell, layer)
    heights = {frame.key: snap(found["VDD"][3] - frame.pins["VDD"][1][3]) for frame in frames}
    return found, heights


def _loads(cell, kit, sizes, loads, levels, rails):
    """Each load's gate contact east of it on its track, and its source and drain strips joined by a
    strap down to the VSS rail."""
    rule = kit.rule
    contact = rule("Cnt.a")
    vss = rails["VSS"]
    for frame in loads:
        y = levels[("gate", frame.load.net)]
        box(cell, kit, "GatPoly", frame.right, y - sizes.poly_pad, frame.contact + sizes.poly_pad,
            y + sizes.poly_pad)
        box(cell, kit, "Cont", frame.contact - contact / 2, y - contact / 2, frame.contact + contact / 2,
            y + contact / 2)
        box(cell, kit, "Metal1", frame.contact - sizes.pad, y - sizes.pad, frame.contact + sizes.pad, y + sizes.pad)

        strips = frame.device.strips()
        for strip in strips:
            box(cell, kit, "Metal1", frame.strap, strip[1], strip[2], strip[3])
        top = max(strip[3] for strip in strips)
        box(cell, kit, "Metal1", frame.strap, vss[1], frame.strap + 2 * sizes.strap, top)
        if frame is loads[0] and ("gate", "VSS") in levels:
            if not vss[3] + sizes.end <= levels[("gate", "VSS")] <= top - sizes.end:
                raise LayoutError("the gate track of VSS misses the loads' strap")


def _switch_floors(kit, sizes, frames, levels, landings, tracks, ptap):
    """The least y of each switch: its Metal2 clear of the tracks that run into the lanes and under
    the switches, and its ptap1 a ptap1's least length over the logic's, so that one joins them."""
    top = max(levels[(_zone(tracks, landing.net), landing.net)] for landing in landings) + sizes.track / 2
    least = snap(top + _track_space(kit))
    floor = snap(ptap[3] + channel.tap_height(kit))
    return [max(snap(least - extent(kit, frame.cell, "Metal2")[1]), snap(floor - _tap_activ(kit, frame.cell)[1]))
            for frame in frames]


def _ptap(kit):
    return kit.raw["guard_ring"]["pcell"]["p"]


def _tap_activ(kit, cell):
    """x1, y1, x2, y2 of the Activ of the ptap1 PCells in a cell, in its own um."""
    layout = cell.layout()
    found = db.Box()
    shapes = cell.begin_shapes_rec(layout.find_layer(*kit.layer("Activ")))
    while not shapes.at_end():
        if shapes.cell().basic_name() == _ptap(kit):
            found += shapes.shape().bbox().transformed(shapes.trans())
        shapes.next()
    if found.empty():
        raise LayoutError(f"{cell.name} has no ptap1")
    scale = layout.dbu
    return found.left * scale, found.bottom * scale, found.right * scale, found.top * scale


def _switches(cell, kit, frames, heights, rails, east):
    """The switch cells on a ptap1 each down to the logic's, their VDD rails joined to the logic's, and
    their NWells and nBuLay to the logic's. Returns every switch's pins in the cell."""
    rule = kit.rule
    vss = rails["VSS"]
    vdd = rails["VDD"]
    placed = {}
    wells = {layer: [rails[layer]] for layer in ("NWell", "nBuLay")}
    for frame in frames:
        y = heights[frame.key]
        cell.insert(db.CellInstArray(frame.cell.cell_index(), frame.instance(y)))
        placed[frame.key] = {name: (metal, frame.placed(corners, y)) for name, (metal, corners) in frame.pins.items()}
        for layer, found in wells.items():
            found.append(frame.placed(extent(kit, frame.cell, layer), y))

        # a ptap1 from the logic's up to the switch's, so that the substrate ties are one, and VSS on it
        tap = frame.placed(_tap_activ(kit, frame.cell), y)
        riser = PCellDevice(cell, kit, _ptap(kit), w=um(snap(tap[2] - tap[0])),
                            l=um(snap(tap[1] - rails["ptap"][3])))
        riser.place(tap[0], rails["ptap"][3])
        rail = placed[frame.key]["VSS"][1]
        metal = riser.bbox("Metal1")
        box(cell, kit, "Metal1", min(rail[0], metal[0]), vss[1], max(rail[2], metal[2]), rail[3])

    # one VSS rail along the bottom to the east edge, and VDD across to the switches' rails
    east = max([east] + [pins["VSS"][1][2] for pins in placed.values()])
    box(cell, kit, "Metal1", vss[2], vss[1], east, vss[3])
    rails_vdd = [pins["VDD"][1] for pins in placed.values()]
    if any((rail[1], rail[3]) != (vdd[1], vdd[3]) for rail in rails_vdd):
        raise LayoutError("the switches' VDD rails are not in line with the logic's")
    box(cell, kit, "Metal1", vdd[2], vdd[1], max(rail[2] for rail in rails_vdd), vdd[3])

    # NWells and the ntap1s' nBuLay side by side are joined across their lane
    for layer, width, space in (("NWell", "NW.a", "NW.b"), ("nBuLay", "NBL.a", "NBL.b")):
        for west, east_well in zip(wells[layer], wells[layer][1:]):
            bottom = max(west[1], east_well[1])
            top = min(west[3], east_well[3])
            if top - bottom >= rule(width):
                box(cell, kit, layer, west[2], bottom, east_well[0], top)
            elif east_well[0] - west[2] < rule(space):
                raise LayoutError(f"two pieces of {layer} of the control cell are too close to be apart and "
                                  "too far to join")
    return placed


def _spurs(cell, kit, sizes, frames, heights, landings, pins, levels, tracks):
    """From each landing's track to its switch pin: a Metal1 riser up from the track's via, then a
    Metal2 spur through a Via1 to a Metal2 pin or a Metal1 spur to a Metal1 pin."""
    via = kit.rule("V1.a")
    for landing in landings:
        metal, pin = pins[landing.key][landing.pin]
        x = landing.x
        y = levels[(_zone(tracks, landing.net), landing.net)]
        if metal == "Metal2":
            low = pin[1]
            high = snap(low + sizes.track)
            spur = (min(x - sizes.end, pin[0]), low, max(x + sizes.end, pin[2]), high)
            middle = snap((low + high) / 2)
            box(cell, kit, "Via1", x - via / 2, middle - via / 2, x + via / 2, middle + via / 2)
        else:
            spur = (min(x - sizes.strap, pin[0]), pin[1], max(x + sizes.strap, pin[2]), pin[3])
            middle = snap((pin[1] + pin[3]) / 2)
        if middle < y:
            raise LayoutError(f"the {landing.pin} pin of {landing.key} lies under the track of {landing.net}")
        frame = next(frame for frame in frames if frame.key == landing.key)
        _clear_of_switch(kit, frame, heights[frame.key], metal, spur, pin)
        box(cell, kit, metal, *spur)
        box(cell, kit, "Metal1", x - sizes.strap, y - sizes.end, x + sizes.strap, middle + sizes.end)


def _clear_of_switch(kit, frame, y, metal, spur, pin):
    """The part of a spur outside its pin must keep its metal's space from every shape of its switch
    but that pin."""
    layout = frame.cell.layout()
    index = layout.find_layer(*kit.layer(metal))
    space = dbu(kit.rule("M1.b" if metal == "Metal1" else "Mn.b"))
    shapes = db.Region(frame.cell.begin_shapes_rec(index)).merged().transformed(frame.instance(y))
    target = db.Region(db.Box(dbu(pin[0]), dbu(pin[1]), dbu(pin[2]), dbu(pin[3])))
    outside = db.Region(db.Box(dbu(spur[0]), dbu(spur[1]), dbu(spur[2]), dbu(spur[3]))) - target
    if not (outside.sized(space - 1) & shapes.not_interacting(target)).is_empty():
        raise LayoutError(f"the spur to the {metal} pin of {frame.key} runs into the switch")


def _ports(cell, kit, drawn, rails):
    """Ports in the schematic's order: the signals on their Metal2 tracks, the supplies on their rails."""
    shapes = {"VDD": ("Metal1", rails["VDD"]), "VSS": ("Metal1", rails["VSS"])}
    for net in PORTS:
        if net in shapes:
            continue
        zone = next((zone for zone in ("n", "gate", "p") if (zone, net) in drawn), None)
        if zone is None:
            raise LayoutError(f"{net} has no track in the control cell")
        shapes[net] = ("Metal2", drawn[(zone, net)])
    for net in PORTS:
        metal, corners = shapes[net]
        port(cell, kit, metal, net, *corners)
