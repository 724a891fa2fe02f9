"""gilcap_dac8: the capacitor array, its drivers in a row to the north, and the control cell west of the
array."""

from dataclasses import dataclass

import klayout.db as db

from ..dac.schematic import SchematicError, driver_cells, sizes
from .cap_array import bottom_port, gilcap_cap_array, ring_box
from .common import GRID_UM, LayoutError, box, dbu, new_cell, port, rect, snap, snap_up, via, via_pad
from .dac_ctrl import gilcap_dac_ctrl
from .driver import gilcap_driver
from .guard_ring import ring_band_um
from .placement import proposed_groups

CELL = "gilcap_dac8"
ARRAY = "gilcap_cap_array"
# kits with a drawing of the block, by tag
DRAWN = ("sky130", "sg13g2")

# space between the control site and the array's guard ring
SITE_GAP = 1.0
# The top-plate stubs keep this far from other wiring in their band, so that TOP and V1 see the
# bottom plates only where they cross them.
TOP_CLEARANCE = 1.0
# supply rails grow this far past the drivers' own rails
RAIL_EXTRA = 0.6
VREF_WIDTH = 1.0
# D pins stand this far north of the VDD rail
PIN_MARGIN = 0.5
PIN_LENGTH = 1.0
# a landing may run this far along its track to find room for its pad
LANDING_REACH = 6.0
# VSS straps keep this far from the buses and from the ring's corners
STRAP_MARGIN = 1.0
# the control cell and its wiring keep this far inside the site's east and south edges, and the
# band's wiring this far under the array's north edge
CONTROL_MARGIN = 0.5
# Ports of the control cell taken up to the stubs, in the order that their via stacks are placed,
# and those taken to the block's west edge. The tracks of BOT_CT and A lie between others along most
# of their length, so they go first and take the room at their east ends before V1.
NORTH_NETS = ("BOT_CT", "A", "V1", "TOP", "RSTD", "VDD")
WEST_NETS = ("RST", "D0")
# nets whose stubs come down from the array's side of the site, east of those from the drivers' row
EAST_STUBS = ("TOP", "V1", "A", "BOT_CT")
# The control cell is mirrored about its length, so that the tracks of the nets that leave it north
# lie near its north edge and their risers stay short.
MIRRORED = True
# The band's levels are tried from the control cell's top up to this height over it.
BAND_REACH = 20.0


@dataclass(frozen=True)
class Stub:
    """A wire end on the edge of the control site: its net, its metal and its box in um."""

    net: str
    metal: str
    box: tuple


@dataclass(frozen=True)
class ControlSite:
    """The box of the control cell and its wiring, in the block's um, and the stubs that end on its edges."""

    box: tuple
    stubs: tuple

    def stub(self, net):
        return stub_of(self.stubs, net)


def stub_of(stubs, net):
    for stub in stubs:
        if stub.net == net:
            return stub
    raise KeyError(f"the control site has no stub of {net}")


@dataclass(frozen=True)
class DacLayout:
    cell: object
    array: tuple
    site: ControlSite
    control: tuple


@dataclass(frozen=True)
class Metals:
    """Routing layers by use, from the kit's [dac] table: rails and channel tracks on the ring's
    metal, buses and drops on the drivers' pin metal, links over the drivers, the rails over them,
    and the top-plate stubs. The control cell's tracks are on the bus metal, its nets rise on the
    overhead metal and cross the band over it on the link metal."""

    rail: str
    bus: str
    link: str
    overhead: str
    top: str
    rail_via: str
    link_via: str
    overhead_via: str


@dataclass
class Placed:
    """A driver instance: its schematic entry, lower-left corner and width, its pins, and its shapes on
    the bus metal in the block's dbu."""

    driver: object
    x: float
    y: float
    width: float
    pins: dict
    blocked: db.Region


@dataclass(frozen=True)
class Control:
    """The control cell in its own um as placed, after `flip`: its size, its ports, its metals by
    name, the shapes, as (layer, box), that take each of its nets to the band over it or to the
    block's west edge, and the pins of those at the west edge."""

    cell: object
    flip: db.Trans
    width: float
    height: float
    pins: dict
    regions: dict
    shapes: dict
    west: dict


def gilcap_dac(kit, n_bits=8, layout=None, name=CELL, style="common_centroid"):
    """The whole block, with the control cell under the name that the schematic gives it. The row
    style of the array builds too, for comparison; the schematic and the sign-off use common
    centroid. A drawing error names the block, its resolution and the kit."""
    try:
        return _draw(kit, n_bits, layout, name, style)
    except LayoutError as error:
        raise LayoutError(f"{name} at N = {n_bits!r} on {kit.name}: {error}") from None


def _draw(kit, n_bits, layout, name, style):
    table = _table(kit)
    groups = proposed_groups(n_bits)
    metals = _metals(kit)
    cell = new_cell(kit, name, layout)
    control = control_cell(cell, kit, metals, f"{name}_ctrl")
    width = site_width(control)

    array = place_array(cell, kit, metals, groups, table["unit_side_um"], width, style)
    plates = _plate_nets(groups)
    names, drivers = driver_cells(kit, n_bits)
    levels = channel(kit, metals, array, plates, drivers)
    placed = place_drivers(cell, kit, metals, table, names, drivers, array, levels["y"]["row"])
    rails = supply_rails(cell, kit, metals, placed)
    landings = land(cell, kit, metals, placed, array, levels)

    route_outputs(cell, kit, metals, array, placed, landings, levels)
    overhead = overhead_rails(cell, kit, metals, placed, landings, rails)
    data = data_pins(cell, kit, metals, placed, landings, rails)
    straps = tie_vss(cell, kit, metals, array, placed, rails, plates)
    stubs = control_stubs(cell, kit, metals, array, placed, landings, levels, rails, width)
    shield_top_nets(cell, kit, metals, array, levels, stubs, straps)

    origin, band = control_band(kit, metals, control, stubs, array)
    place_control(cell, kit, metals, control, origin, band, stubs, array)
    site = tie_control_vss(cell, kit, metals, control, origin, stubs, array, width)
    inputs = west_pins(control, origin)

    pins = {"VREF": (metals.overhead, _east_end(overhead["VREF"]))}
    for net in ("VDD", "VSS"):
        pins[net] = (metals.rail, _east_end(rails[net]))
    pins.update({net: (metals.link, corners) for net, corners in data.items()})
    pins.update(inputs)
    pins["TOP"] = top_to_east_edge(cell, kit, metals, array, levels, rails)
    block_ports(cell, kit, pins, port_names(n_bits))
    x0, y0 = origin
    return DacLayout(cell, array["bbox"], site, (x0, y0, snap(x0 + control.width), snap(y0 + control.height)))


def port_names(n_bits=8):
    """The block's ports in the schematic's order."""
    return ["VDD", "VSS", "VREF", "RST"] + [f"D{bit}" for bit in range(n_bits - 1, -1, -1)] + ["TOP"]


def extents(drawn):
    """Bounding boxes of the block, the array, the control site and the control cell, each as
    (x1, y1, x2, y2) in um."""
    return {"block": _um_box(drawn.cell.bbox()), "array": drawn.array, "site": drawn.site.box,
            "control": drawn.control}


def unlabelled_ports(cell, kit, names):
    """The names of `names` with no label on a drawn shape of its metal in the top cell."""
    layout = cell.layout()
    found = set()
    for metal, spec in kit.labels.items():
        labels = layout.find_layer(*spec)
        drawn = layout.find_layer(*kit.layer(metal))
        if labels is None or drawn is None:
            continue
        shapes = db.Region(cell.begin_shapes_rec(drawn))
        for text in cell.shapes(labels).each():
            if not text.is_text():
                continue
            point = text.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (spot & shapes).is_empty():
                found.add(text.text.string)
    return [name for name in names if name not in found]


# data

def _table(kit):
    if kit.tag not in DRAWN:
        raise LayoutError(f"gilcap_dac is drawn on sky130A and ihp-sg13g2 only, not on {kit.name}")
    try:
        return sizes(kit)
    except SchematicError as error:
        raise LayoutError(str(error)) from None


def _metals(kit):
    try:
        roles = kit.raw["dac"]
        names = {key: roles[key] for key in ("rail", "bus", "link", "overhead", "top")}
    except KeyError as error:
        raise LayoutError(f"{kit.name} has no {error} in its [dac] metals") from None
    if kit.raw["guard_ring"]["metal"] != names["rail"]:
        raise LayoutError(f"{kit.name}'s guard ring is not on the block's rail metal")
    layers = kit.raw["stack"]["layers"]
    vias = {}
    for lower, upper, key in (("rail", "bus", "rail_via"), ("bus", "link", "link_via"),
                              ("link", "overhead", "overhead_via")):
        index = layers.index(names[lower])
        if layers[index + 2:index + 3] != [names[upper]]:
            raise LayoutError(f"{kit.name}'s [dac] {upper} metal is not the one over its {lower} metal")
        vias[key] = layers[index + 1]
    return Metals(**names, **vias)


def _plate_nets(groups):
    """The block's net on each group's bottom plate: C_A's is A and C_C's is VSS, as in the schematic."""
    nets = {bottom_port(group.name): bottom_port(group.name) for group in groups}
    nets["BOT_CA"] = "A"
    nets["BOT_CC"] = "VSS"
    return nets


def _half(kit, metal, *vias):
    """Half the width of a wire on `metal` that holds any of `vias`."""
    rules = kit.raw["metals"][metal]
    half = rules["width"] / 2
    for name in vias:
        spec = kit.raw["vias"][name]
        index = (spec["lower"], spec["upper"]).index(metal)
        half = max(half, spec["size"] / 2 + spec["enclosure"][index])
    return snap_up(half)


def _space(kit, metal):
    """The space that the block's wiring keeps on a metal: the one beside wide lines, where the kit
    gives it."""
    rules = kit.raw["metals"][metal]
    return rules.get("wide_space", rules["space"])


def _pitch(kit, metal, half):
    return snap(2 * half + _space(kit, metal))


def _cut(cell, kit, name, x, y):
    half = kit.raw["vias"][name]["size"] / 2
    box(cell, kit, name, x - half, y - half, x + half, y + half)


def _wire(cell, kit, metal, x1, y1, x2, y2, half):
    """A straight wire between two points, reaching `half` past both ends."""
    return box(cell, kit, metal, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _um_box(shape):
    return (shape.left / 1000, shape.bottom / 1000, shape.right / 1000, shape.top / 1000)


def _pins(cell, kit, dx=0.0, dy=0.0):
    """{name: (metal, box in um)} of the cell's own ports, moved by (dx, dy)."""
    layout = cell.layout()
    found = {}
    for metal, spec in kit.labels.items():
        labels = layout.find_layer(*spec)
        pins = layout.find_layer(*kit.pins[metal])
        if labels is None or pins is None:
            continue
        for text in cell.shapes(labels).each():
            if not text.is_text():
                continue
            point = text.text.trans.disp
            for shape in cell.shapes(pins).each_overlapping(db.Box(point, point)):
                x1, y1, x2, y2 = _um_box(shape.bbox())
                found[text.text.string] = (metal, (snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy)))
    return found


def _stub(net, metal, corners):
    return Stub(net, metal, tuple(snap(value) for value in corners))


def _centre(pin):
    x1, y1, x2, y2 = pin
    return snap((x1 + x2) / 2), snap((y1 + y2) / 2)


# array

def place_array(cell, kit, metals, groups, side, site_east, style):
    """The array with the site west of its north-west corner; the block's origin is the lower-left
    corner of the site's column and of the array."""
    array = gilcap_cap_array(kit, groups, style, unit=side, layout=cell.layout(), name=ARRAY)
    x1, y1, x2, y2 = _um_box(array.bbox())
    dx = snap(site_east + SITE_GAP - x1)
    dy = snap(-y1)
    cell.insert(db.CellInstArray(array.cell_index(), db.Trans(dbu(dx), dbu(dy))))

    ring = ring_box(array)
    pins = _pins(array, kit, dx, dy)
    band = ring_band_um(kit, "p")
    for net, (metal, exit_box) in pins.items():
        if net.startswith("BOT_") and metal != metals.bus:
            pins[net] = step_down(cell, kit, metal, metals.bus, exit_box, snap(ring[3] + dy - band))
    return {"bbox": (snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy)),
            "pins": pins,
            "ring": (snap(ring[0] + dx), snap(ring[1] + dy), snap(ring[2] + dx), snap(ring[3] + dy)),
            "band": ring_band_um(kit, "p")}


def step_down(cell, kit, metal, bus, exit_box, band_bottom):
    """Vias from a plate's exit down to the bus metal. Each metal under the exit covers it and the
    ring's band below it, so that it keeps its least area and encloses a tie to the ring. Returns
    the exit on the bus metal."""
    x, y = _centre(exit_box)
    pad = (exit_box[0], min(exit_box[1], band_bottom), exit_box[2], exit_box[3])
    for layer, corners in _stack_shapes(kit, x, y, bus, metal):
        if layer in kit.raw["metals"] and layer != metal:
            corners = (min(corners[0], pad[0]), min(corners[1], pad[1]), max(corners[2], pad[2]),
                       max(corners[3], pad[3]))
        box(cell, kit, layer, *corners)
    return bus, exit_box


def channel(kit, metals, array, plates, drivers):
    """Heights of the wiring between the array and the drivers, from south to north: the plates that
    go to the control site, the top-plate nets, one track a driven plate, then the drivers' row."""
    pins = array["pins"]
    driven = sorted((driver.out for driver in drivers), key=lambda net: pins[net][1][0])
    top = array["bbox"][3]
    rail_half = _half(kit, metals.rail, metals.rail_via)
    rail_pitch = _pitch(kit, metals.rail, rail_half)
    top_half = _half(kit, metals.top)
    top_pitch = _pitch(kit, metals.top, top_half)

    # the net whose exit lies further east runs higher, so that no exit crosses another's stub
    site_plates = sorted((net for net in plates.values() if net != "VSS" and net not in driven),
                         key=lambda net: pins[_array_port(net)][1][0])
    top_nets = sorted((net for net in pins if net not in plates and net != "VSS"), key=lambda net: pins[net][1][0])

    levels = {}
    y = snap(top + _space(kit, metals.rail) + rail_half)
    for net in site_plates:
        levels[net] = y
        y = snap(y + rail_pitch)
    y = snap(y - rail_pitch + rail_half + TOP_CLEARANCE + top_half)
    shields = []
    for index, net in enumerate(top_nets):
        if index:
            shields.append((y, top_nets[index - 1], net))
            y = snap(y + top_pitch)
        levels[net] = y
        y = snap(y + top_pitch)
    y = snap(y - top_pitch + top_half + TOP_CLEARANCE + rail_half)
    for net in driven:
        levels[net] = y
        y = snap(y + rail_pitch)
    levels["row"] = snap(y - rail_pitch + rail_half + _space(kit, metals.rail) + RAIL_EXTRA)
    return {"y": levels, "site_plates": site_plates, "top_nets": top_nets, "shields": shields}


def _array_port(net):
    return "BOT_CA" if net == "A" else net


def _array_net(port_name):
    return "A" if port_name == "BOT_CA" else port_name


# drivers

def place_drivers(cell, kit, metals, table, names, drivers, array, row):
    """One driver a group, west to east in the order of their buses, spread over the block's width,
    with at least the n-well spacing between them. Each cell is sized as the schematic sizes it."""
    msb = table["driver"]
    finger = {key: msb[key] / msb["fingers"] for key in ("wn", "wp", "wl")}
    layout = cell.layout()
    cells = {}
    for fingers, name in names.items():
        cells[name] = gilcap_driver(kit, finger["wn"] * fingers, finger["wp"] * fingers, finger["wl"] * fingers,
                                    msb["l"], fingers, layout=layout, name=name)

    pins = array["pins"]
    order = sorted(drivers, key=lambda driver: pins[driver.out][1][0])
    boxes = [_um_box(cells[driver.cell].bbox()) for driver in order]
    widths = [snap(x2 - x1) for x1, _, x2, _ in boxes]
    west = 0.0
    least = kit.rule(kit.raw["dac"]["well_space"])
    east = max(array["bbox"][2], snap_up(west + sum(widths) + least * (len(order) - 1)))
    gap = max(least, (east - west - sum(widths)) / (len(order) - 1))

    bus = layout.find_layer(*kit.layer(metals.bus))
    placed = []
    x = west
    for driver, width, extent in zip(order, widths, boxes):
        # the cell's lower-left corner on (x, row), wherever its own origin lies
        x = snap(x)
        dx, dy = snap(x - extent[0]), snap(row - extent[1])
        subcell = cells[driver.cell]
        cell.insert(db.CellInstArray(subcell.cell_index(), db.Trans(dbu(dx), dbu(dy))))
        shapes = db.Region(subcell.begin_shapes_rec(bus)).merged().moved(dbu(dx), dbu(dy))
        placed.append(Placed(driver, x, row, width, _pins(subcell, kit, dx, dy), shapes))
        x += width + gap
    return placed


def supply_rails(cell, kit, metals, placed):
    """VSS and VDD along the row, grown past the drivers' own rails away from the devices."""
    west = placed[0].x
    east = placed[-1].x + placed[-1].width
    rails = {}
    for net, grow in (("VSS", -RAIL_EXTRA), ("VDD", RAIL_EXTRA)):
        boxes = {entry.pins[net][1][1::2] for entry in placed}
        if len(boxes) != 1:
            raise LayoutError(f"the drivers' {net} rails do not line up")
        bottom, top = boxes.pop()
        bottom, top = (snap(bottom + grow), top) if grow < 0 else (bottom, snap(top + grow))
        rails[net] = (west, bottom, east, top)
        box(cell, kit, metals.rail, *rails[net])
    return rails


def land(cell, kit, metals, placed, array, levels):
    """Where each driver's pins are taken up: OUT by a drop on the bus metal at its east end, and
    HOLD, VREF and D by a pad for a via up to the link metal. A drop keeps clear of the plates'
    buses, which rise from the array's exits towards the row. Draws the pads and returns
    [{pin: x}] in the row's order."""
    top = {net: y + _half(kit, metals.bus, metals.rail_via) for net, y in levels["y"].items()}
    buses = db.Region()
    for net, (metal, (x1, y1, x2, _)) in array["pins"].items():
        if net.startswith("BOT_") and _array_net(net) in top:
            buses.insert(rect(x1, y1, x2, top[_array_net(net)]))
    space = kit.raw["metals"][metals.bus]["space"]
    drop_half = _half(kit, metals.bus, metals.rail_via)
    pad_half = _half(kit, metals.bus, metals.rail_via, metals.link_via)
    link_half = _half(kit, metals.link, metals.link_via, metals.overhead_via)
    link_space = _space(kit, metals.link)
    found = []
    for entry in placed:
        blocked = entry.blocked + buses
        spots = {}
        for name, half, prefer, drop in (("OUT", drop_half, "east", True), ("HOLD", pad_half, "centre", False),
                                         ("D", pad_half, "centre", False), ("VREF", pad_half, "centre", False)):
            metal, pin = entry.pins[name]
            if metal != metals.bus:
                raise LayoutError(f"{entry.driver.cell}'s {name} pin is not on {metals.bus}")
            bottom = snap(top[entry.driver.out] - 2 * drop_half) if drop else None
            others = blocked.not_interacting(db.Region(db.Box(*(dbu(value) for value in pin))))
            x1, x2 = dbu(pin[0]), dbu(pin[2])
            target = (x2 - dbu(half) if prefer == "east" else (x1 + x2) // 2) / 1000
            span = (entry.x, entry.x + entry.width)
            try:
                x, shapes = _landing(others, pin, half, space, target, bottom, span)
            except LayoutError:
                if not drop:
                    raise
                # Over the buses the drop goes down on the link metal, which crosses them, and
                # joins its own bus at the top.
                x, shapes = _landing(others, pin, pad_half, space, target, None, span)
                spots["link"] = True
            for shape in shapes.each():
                box(cell, kit, metals.bus, *_um_box(shape.bbox()))
            spots[name] = x
            blocked = blocked + shapes

        # the links up from HOLD, D and VREF, and a drop on the link metal, must clear one another
        xs = sorted(spots[name] for name in ("HOLD", "D", "VREF") + ("OUT",) * ("link" in spots))
        if any(right - left < 2 * link_half + link_space for left, right in zip(xs, xs[1:])):
            raise LayoutError(f"{entry.driver.cell}'s links from HOLD, D and VREF would touch")
        found.append(spots)
    return found


def _landing(blocked, pin, half, space, target, bottom, span):
    """The x nearest `target` on a pin where a square pad of `half`, joined to the pin along its own
    height and, with a bottom, dropped to it, keeps `space` from every other shape. Returns x in um
    and the shapes that the pad adds, in dbu."""
    x1, y1, x2, y2 = (dbu(value) for value in pin)
    y = (y1 + y2) // 2
    h = dbu(half)
    step = dbu(0.005)
    target = int(round(target * 1000))
    target -= target % step
    low = max(dbu(span[0]) + h, x1 - dbu(LANDING_REACH))
    high = min(dbu(span[1]) - h, x2 + dbu(LANDING_REACH))
    candidates = sorted(range(low - (low - target) % step, high + 1, step), key=lambda x: (abs(x - target), x))
    gap = dbu(space)
    for x in candidates:
        shapes = [db.Box(x - h, y - h, x + h, y + h)]
        if x - h < x1:
            shapes.append(db.Box(x - h, y1, x1, y2))
        if x + h > x2:
            shapes.append(db.Box(x2, y1, x + h, y2))
        if bottom is not None:
            shapes.append(db.Box(x - h, dbu(bottom), x + h, y))
        grown = db.Region()
        for shape in shapes:
            grown.insert(shape.enlarged(gap - 1, gap - 1))
        if (grown & blocked).is_empty():
            return x / 1000, db.Region(shapes)
    raise LayoutError(f"no room for a {2 * half:g} um pad on the pin at {pin}")


# routing

def route_outputs(cell, kit, metals, array, placed, landings, levels):
    """Each driver's OUT down its drop to a track of its own, and the track to its group's bus,
    which rises from the array's exit."""
    rail_half = _half(kit, metals.rail, metals.rail_via)
    drop_half = _half(kit, metals.bus, metals.rail_via)
    for entry, spots in zip(placed, landings):
        net = entry.driver.out
        y = levels["y"][net]
        _, pin = entry.pins["OUT"]
        out_x = spots["OUT"]

        # the bus keeps the array's width
        _, exit_box = array["pins"][net]
        bus_x = _centre(exit_box)[0]
        if spots.get("link"):
            y = _above_neighbours(kit, metals, array, levels, net, y)
        box(cell, kit, metals.bus, exit_box[0], exit_box[1], exit_box[2], y + drop_half)
        if spots.get("link"):
            link_half = _half(kit, metals.link, metals.link_via)
            pin_y = _centre(pin)[1]
            via(cell, kit, metals.link_via, out_x, pin_y)
            _wire(cell, kit, metals.link, out_x, pin_y, out_x, y, link_half)
            _wire(cell, kit, metals.link, out_x, y, bus_x, y, link_half)
            via(cell, kit, metals.link_via, bus_x, y)
            continue
        box(cell, kit, metals.bus, out_x - drop_half, y - drop_half, out_x + drop_half, pin[3])
        _cut(cell, kit, metals.rail_via, out_x, y)
        _cut(cell, kit, metals.rail_via, bus_x, y)
        _wire(cell, kit, metals.rail, bus_x, y, out_x, y, rail_half)


def _above_neighbours(kit, metals, array, levels, net, y):
    """The height at which a drop on the link metal joins its bus. The via's pad is wider than the
    bus, so it lands above the ends of the buses beside it rather than between them."""
    pad = via_pad(kit, metals.link_via, metals.bus)
    drop_half = _half(kit, metals.bus, metals.rail_via)
    space = _space(kit, metals.bus)
    bus_x = _centre(array["pins"][net][1])[0]
    lowest = y
    for other, (_, (x1, _, x2, _)) in array["pins"].items():
        other_net = _array_net(other)
        if other == net or other_net not in levels["y"] or not other.startswith("BOT_"):
            continue
        if x1 < bus_x + pad + space and x2 > bus_x - pad - space:
            lowest = max(lowest, snap(levels["y"][other_net] + drop_half + space + pad))
    if lowest + pad + space > levels["y"]["row"]:
        raise LayoutError(f"the link drop to {net} finds no room over its neighbours' buses")
    return lowest


def overhead_rails(cell, kit, metals, placed, landings, rails):
    """VREF and HOLD on rails over the row, each driver's pin linked up to them. HOLD is RSTD."""
    link_half = _half(kit, metals.link, metals.link_via, metals.overhead_via)
    hold_half = _half(kit, metals.overhead, metals.overhead_via)
    west, vdd_bottom, east, _ = rails["VDD"]
    hold_y = snap(vdd_bottom - hold_half - _space(kit, metals.overhead))
    vref_y = snap(hold_y - hold_half - _space(kit, metals.overhead) - VREF_WIDTH / 2)
    overhead = {"VREF": (west, snap(vref_y - VREF_WIDTH / 2), east, snap(vref_y + VREF_WIDTH / 2)),
                "RSTD": (west, snap(hold_y - hold_half), east, snap(hold_y + hold_half))}
    for rail in overhead.values():
        box(cell, kit, metals.overhead, *rail)

    for entry, spots in zip(placed, landings):
        for pin, y in (("VREF", vref_y), ("HOLD", hold_y)):
            x = spots[pin]
            pin_y = _centre(entry.pins[pin][1])[1]
            _cut(cell, kit, metals.link_via, x, pin_y)
            _wire(cell, kit, metals.link, x, pin_y, x, y, link_half)
            _cut(cell, kit, metals.overhead_via, x, y)
    return overhead


def data_pins(cell, kit, metals, placed, landings, rails):
    """Each D up to a pin at the block's north edge; C_B's driver's D down onto the VDD rail.
    Returns {D pin: box}."""
    link_half = _half(kit, metals.link, metals.link_via, metals.overhead_via)
    vdd = rails["VDD"]
    north = snap(vdd[3] + PIN_MARGIN)
    pins = {}
    for entry, spots in zip(placed, landings):
        x = spots["D"]
        pin_y = _centre(entry.pins["D"][1])[1]
        _cut(cell, kit, metals.link_via, x, pin_y)
        if entry.driver.data == "VDD":
            y = _centre(vdd)[1]
            _wire(cell, kit, metals.link, x, pin_y, x, y, link_half)
            _cut(cell, kit, metals.link_via, x, y)
            pad = max(_half(kit, metals.bus, metals.rail_via, metals.link_via),
                      snap_up(kit.raw["metals"][metals.bus]["area"] ** 0.5 / 2))
            box(cell, kit, metals.bus, x - pad, y - pad, x + pad, y + pad)
            _cut(cell, kit, metals.rail_via, x, y)
            continue
        box(cell, kit, metals.link, x - link_half, pin_y - link_half, x + link_half, north)
        pins[entry.driver.data] = (x - link_half, snap(north - 2 * link_half), x + link_half, north)
    return pins


def tie_vss(cell, kit, metals, array, placed, rails, plates):
    """The guard ring's north side up to the drivers' VSS rail between drivers, clear of the buses,
    and C_C's bus onto the ring where it crosses it. Returns the straps' x."""
    strap_half = _half(kit, metals.bus, metals.rail_via)
    _, _, x2, y2 = array["ring"]
    band_y = snap(y2 - array["band"] / 2)
    rail_y = _centre(rails["VSS"])[1]
    buses = [_centre(box_)[0] for net, (_, box_) in array["pins"].items() if net.startswith("BOT_")]
    clear = max(buses) + 2 * strap_half + _space(kit, metals.bus) + STRAP_MARGIN
    straps = []
    for left, right in zip(placed, placed[1:]):
        x = snap((left.x + left.width + right.x) / 2)
        if x < clear or x > x2 - array["band"] - STRAP_MARGIN:
            continue
        _cut(cell, kit, metals.rail_via, x, band_y)
        _wire(cell, kit, metals.bus, x, band_y, x, rail_y, strap_half)
        _cut(cell, kit, metals.rail_via, x, rail_y)
        straps.append(x)
    if not straps:
        raise LayoutError("no gap between drivers lies over the array's ring for a VSS strap")

    for port_name, net in plates.items():
        if net == "VSS":
            _cut(cell, kit, metals.rail_via, _centre(array["pins"][port_name][1])[0], band_y)
    return straps


def shield_top_nets(cell, kit, metals, array, levels, stubs, straps):
    """A VSS line between each pair of top-plate stubs where they run side by side, so that TOP and
    V1 do not couple along it, taken down to a VSS strap."""
    half = _half(kit, metals.top)
    space = _space(kit, metals.top)
    layers = kit.raw["stack"]["layers"]
    stack = layers[layers.index(metals.top) - 1]
    cut = kit.raw["vias"][stack]["size"] / 2
    for y, lower, upper in levels["shields"]:
        west = snap(stub_of(stubs, upper).box[2] + space)
        east = snap(array["pins"][lower][1][2] + TOP_CLEARANCE)
        inside = [x for x in straps if west + cut + half <= x <= east - cut - half]
        beyond = [x for x in straps if x > east - cut - half]
        if inside:
            x = inside[0]
        elif beyond:
            # the shield runs on east past the lower net's exit to the nearest strap
            x = beyond[0]
            east = snap(x + cut + half)
        else:
            raise LayoutError(f"no VSS strap runs under the shield between {lower} and {upper}")
        box(cell, kit, metals.top, west, y - half, east, y + half)
        for layer, corners in _stack_shapes(kit, x, y, metals.link, metals.top):
            if layer != metals.top:
                box(cell, kit, layer, *corners)
        via(cell, kit, metals.link_via, x, y)


def control_stubs(cell, kit, metals, array, placed, landings, levels, rails, width):
    """Stubs from the array's exits, RSTD and VDD down to the array's north edge over the control site."""
    north = array["bbox"][3]
    rail_half = _half(kit, metals.rail, metals.rail_via)
    top_half = _half(kit, metals.top)
    link_half = _half(kit, metals.link, metals.link_via, metals.overhead_via)
    bus_half = _half(kit, metals.bus, metals.rail_via)
    stubs = []

    # plates, then top-plate nets, along the north edge from its east end; higher runs end further west
    x = snap(width - TOP_CLEARANCE / 2)
    for net in levels["site_plates"]:
        x = snap(x - rail_half)
        y = levels["y"][net]
        _, exit_box = array["pins"][_array_port(net)]
        bus_x = _centre(exit_box)[0]
        box(cell, kit, metals.bus, exit_box[0], exit_box[1], exit_box[2], y + bus_half)
        _cut(cell, kit, metals.rail_via, bus_x, y)
        _wire(cell, kit, metals.rail, bus_x, y, x, y, rail_half)
        box(cell, kit, metals.rail, x - rail_half, north, x + rail_half, y)
        stubs.append(_stub(net, metals.rail, (x - rail_half, north, x + rail_half, snap(north + 2 * rail_half))))
        x = snap(x - rail_half - _space(kit, metals.rail))
    x = snap(x - TOP_CLEARANCE)
    for net in levels["top_nets"]:
        x = snap(x - top_half)
        y = levels["y"][net]
        _, exit_box = array["pins"][net]
        box(cell, kit, metals.top, exit_box[0], exit_box[1], exit_box[2], y + top_half)
        box(cell, kit, metals.top, x - top_half, y - top_half, exit_box[2], y + top_half)
        box(cell, kit, metals.top, x - top_half, north, x + top_half, y)
        stubs.append(_stub(net, metals.top, (x - top_half, north, x + top_half, snap(north + 2 * top_half))))
        x = snap(x - top_half - _space(kit, metals.top))
    west_most = snap(x + _space(kit, metals.top) - TOP_CLEARANCE)

    # RSTD on from the westmost driver's HOLD link, VDD down the first gap of the row
    first, second = placed[0], placed[1]
    hold_x = landings[0]["HOLD"]
    hold_y = _centre(first.pins["HOLD"][1])[1]
    vdd_x = snap((first.x + first.width + second.x) / 2)
    for net, stub_x in (("RSTD", hold_x), ("VDD", vdd_x)):
        if not link_half <= stub_x <= west_most - link_half:
            raise LayoutError(f"the control site is too narrow for the {net} stub ({width} um)")
    box(cell, kit, metals.link, hold_x - link_half, north, hold_x + link_half, hold_y)
    stubs.append(_stub("RSTD", metals.link, (hold_x - link_half, north, hold_x + link_half,
                                            snap(north + 2 * link_half))))
    vdd_y = _centre(rails["VDD"])[1]
    box(cell, kit, metals.bus, vdd_x - bus_half, north, vdd_x + bus_half, vdd_y + bus_half)
    _cut(cell, kit, metals.rail_via, vdd_x, vdd_y)
    stubs.append(_stub("VDD", metals.bus, (vdd_x - bus_half, north, vdd_x + bus_half, snap(north + 2 * bus_half))))
    return tuple(stubs)


# control cell

def control_cell(cell, kit, metals, name, mirrored=MIRRORED):
    """The control cell, and where each of its nets leaves it, in the cell's um as placed: a via
    stack up from its track and a riser over the cell for the nets of the band, and a wire to the
    block's west edge for RST and D0."""
    drawn = gilcap_dac_ctrl(kit, layout=cell.layout(), name=name)
    extent = drawn.bbox()
    if (extent.left, extent.bottom) != (0, 0):
        raise LayoutError(f"{name} does not start at its origin")
    flip = db.Trans(db.Trans.M0, 0, extent.top) if mirrored else db.Trans()
    pins = {net: (metal, _um_box(rect(*corners).transformed(flip)))
            for net, (metal, corners) in _pins(drawn, kit).items()}
    regions = {metal: region.transformed(flip) for metal, region in _metal_regions(kit, drawn).items()}
    blocked = dict(regions)
    riser_half = kit.raw["metals"][metals.overhead]["width"] / 2
    top = extent.top / 1000

    shapes = {}
    for net in NORTH_NETS:
        metal, track = pins[net]
        x, y, found = _rise(kit, metals, blocked, net, metal, track, extent.right / 1000)
        shapes[net] = tuple(found)
        _block(kit, blocked, found + [(metals.overhead, (x - riser_half, y, x + riser_half, top + BAND_REACH))])

    west = {}
    for net in WEST_NETS:
        metal, track = pins[net]
        if metal != metals.bus:
            raise LayoutError(f"the control cell's {net} is not on {metals.bus}")
        found, pin = _to_west_edge(kit, metals, blocked, net, track)
        shapes[net] = tuple(found)
        west[net] = pin
        _block(kit, blocked, found)
    return Control(drawn, flip, snap(extent.width() / 1000), snap(top), pins, regions, shapes, west)


def site_width(control):
    """The control cell and the vias that stand east of it, with the margin to the site's east edge."""
    east = max([control.width] + [corners[2] for shapes in control.shapes.values() for _, corners in shapes])
    return snap_up(east + CONTROL_MARGIN)


def control_band(kit, metals, control, stubs, array):
    """The cell's origin in the block, and the band over it: each net rises from its via stack to a
    level of its own, where it crosses on the plate metal to its stub. The nets that cross least are
    placed first, and each takes the lowest level that keeps clear of what is already there."""
    ceiling = control.height + BAND_REACH + CONTROL_MARGIN
    riser_half = kit.raw["metals"][metals.overhead]["width"] / 2
    risers = {net: _via_centre(control.shapes[net], metals.overhead_via) for net in NORTH_NETS}
    order = sorted(NORTH_NETS, key=lambda net: abs(_centre(stub_of(stubs, net).box)[0] - risers[net][0]))
    blocked = dict(control.regions)
    _block(kit, blocked, [_vss_wire(metals, control, array, 0.0)])
    levels = {}
    for net in order:
        stub = stub_of(stubs, net)
        others = dict(blocked)
        for name, shapes in control.shapes.items():
            if name != net:
                _block(kit, others, shapes)

        # the risers of the nets still to come, up to the top of the band
        for name in order[len(levels) + 1:]:
            x, y = risers[name]
            _block(kit, others, [(metals.overhead, (x - riser_half, y, x + riser_half, ceiling))])

        for step in range(int(round(BAND_REACH / GRID_UM))):
            y = snap(control.height + step * GRID_UM)
            shapes = _crossing(kit, metals, risers[net], stub, y, ceiling)
            if _clear(kit, shapes, others):
                break
        else:
            raise LayoutError(f"no level in the band over the control cell takes {net} to its stub")
        levels[net] = y
        _block(kit, blocked, shapes)

    # the band's top, from everything but the stubs' runs up to the array's edge
    top = max(corners[3] for net, y in levels.items()
              for _, corners in _crossing(kit, metals, risers[net], stub_of(stubs, net), y, y))
    north = array["bbox"][3]
    origin = (0.0, snap(north - CONTROL_MARGIN - top))
    if origin[1] < CONTROL_MARGIN:
        raise LayoutError("the control cell and its band are taller than the array")
    return origin, {"levels": levels, "risers": risers}


def place_control(cell, kit, metals, control, origin, band, stubs, array):
    """The control cell, its via stacks and wires to the west edge, and the band."""
    x0, y0 = origin
    cell.insert(db.CellInstArray(control.cell.cell_index(), db.Trans(dbu(x0), dbu(y0)) * control.flip))
    north = snap(array["bbox"][3] - y0)
    shapes = [shape for found in control.shapes.values() for shape in found]
    for net, y in band["levels"].items():
        shapes += _crossing(kit, metals, band["risers"][net], stub_of(stubs, net), y, north)
    for layer, (x1, y1, x2, y2) in shapes:
        box(cell, kit, layer, x1 + x0, y1 + y0, x2 + x0, y2 + y0)


def tie_control_vss(cell, kit, metals, control, origin, stubs, array, width):
    """VSS from the guard ring's west side to the control cell's rail, at the rail's height. Returns
    the site: the control cell and its wiring up to the array's north edge."""
    x0, y0 = origin
    metal, wire = _vss_wire(metals, control, array, x0)
    others = {name: region for name, region in control.regions.items() if name != metal}
    others[metal] = control.regions[metal].not_interacting(db.Region(rect(*control.pins["VSS"][1])))
    for found in control.shapes.values():
        _block(kit, others, found)
    if not _clear(kit, [(metal, wire)], others):
        raise LayoutError("VSS cannot reach the control cell's rail from the east")
    box(cell, kit, metal, wire[0] + x0, wire[1] + y0, wire[2] + x0, wire[3] + y0)

    y1, y2 = snap(wire[1] + y0), snap(wire[3] + y0)
    stub = _stub("VSS", metal, (width, y1, snap(width + y2 - y1), y2))
    return ControlSite((0.0, snap(y0 - CONTROL_MARGIN), width, array["bbox"][3]), stubs + (stub,))


def _vss_wire(metals, control, array, x0):
    """The wire from the east end of the control cell's VSS rail to the guard ring, in the cell's um."""
    metal, rail = control.pins["VSS"]
    if metal != metals.rail:
        raise LayoutError(f"the control cell's VSS is not on {metals.rail}")
    joined = control.regions[metal].interacting(db.Region(rect(*rail)))
    east = (joined & db.Region(rect(rail[0], rail[1], control.width, rail[3]))).bbox().right / 1000
    return metal, (east, rail[1], snap(array["ring"][0] - x0 + array["band"]), rail[3])


def west_pins(control, origin):
    """{net: (metal, box)} of RST and D0 at the block's west edge."""
    x0, y0 = origin
    return {net: (metal, (x1 + x0, y1 + y0, x2 + x0, y2 + y0))
            for net, (metal, (x1, y1, x2, y2)) in control.west.items()}


def _rise(kit, metals, blocked, net, metal, track, east):
    """The via stack on a track, nearest the end that faces the net's stub, that takes it up to a
    riser. Returns the stack's centre and the shapes that join it to the track."""
    x1, y1, x2, y2 = track
    y = snap((y1 + y2) / 2)
    others = dict(blocked)
    others[metal] = blocked[metal].not_interacting(db.Region(rect(*track)))
    riser_half = kit.raw["metals"][metals.overhead]["width"] / 2
    layers = kit.raw["stack"]["layers"]
    pad = via_pad(kit, layers[layers.index(metal) + 1], metal)
    target = east if net in EAST_STUBS else x1
    for x in _candidates(max(x1 - LANDING_REACH, pad), x2 + LANDING_REACH, target):
        shapes = [(metal, (min(x, x1), y1, max(x, x2), y2))] + _stack_shapes(kit, x, y, metal, metals.overhead)
        column = (metals.overhead, (x - riser_half, y, x + riser_half, y + BAND_REACH))
        if _clear(kit, shapes + [column], others):
            return x, y, shapes
    raise LayoutError(f"no room for a via up from the control cell's {net} track")


def _to_west_edge(kit, metals, blocked, net, track):
    """A track carried on to the block's west edge on its own metal, or where something is in the
    way, a via near its west end and the plate metal from there. Returns the shapes and the pin."""
    x1, y1, x2, y2 = track
    others = dict(blocked)
    others[metals.bus] = blocked[metals.bus].not_interacting(db.Region(rect(*track)))
    direct = [(metals.bus, (0.0, y1, x1, y2))]
    if _clear(kit, direct, others):
        return direct, (metals.bus, (0.0, y1, PIN_LENGTH, y2))

    y = snap((y1 + y2) / 2)
    half = kit.raw["metals"][metals.link]["width"] / 2
    pad = via_pad(kit, metals.link_via, metals.bus)
    for x in _candidates(max(x1 - LANDING_REACH, pad), x2, x1):
        shapes = [(metals.bus, (min(x, x1), y1, max(x, x2), y2))]
        shapes += _via_shapes(kit, metals.link_via, x, y) + [(metals.link, (0.0, y - half, x, y + half))]
        if _clear(kit, shapes, others):
            return shapes, (metals.link, (0.0, snap(y - half), PIN_LENGTH, snap(y + half)))
    raise LayoutError(f"no way from the control cell's {net} track to the block's west edge")


def _crossing(kit, metals, riser, stub, y, north):
    """A net's wiring in the band at level y: its riser, the run on the plate metal to its stub, the
    vias to the stub's metal, and the stub's metal up to `north`."""
    x, bottom = riser
    stub_x = _centre(stub.box)[0]
    riser_half = kit.raw["metals"][metals.overhead]["width"] / 2
    half = kit.raw["metals"][metals.link]["width"] / 2
    shapes = [(metals.overhead, (x - riser_half, bottom, x + riser_half, y))]
    shapes += _via_shapes(kit, metals.overhead_via, x, y)

    # a run shorter than two pads and their space would leave a notch between them, so it takes
    # the pads' height
    pad = via_pad(kit, metals.overhead_via, metals.link)
    if abs(x - stub_x) < 2 * pad + _space(kit, metals.link):
        half = max(half, pad)
    shapes.append((metals.link, (min(x, stub_x) - half, y - half, max(x, stub_x) + half, y + half)))

    # The stub's own width takes the last via, so that its pad is no wider than the stub.
    stack = _stack_shapes(kit, stub_x, y, metals.link, stub.metal)
    reach = half
    for layer, _ in stack:
        spec = kit.raw["vias"].get(layer)
        if spec and stub.metal in (spec["lower"], spec["upper"]):
            index = (spec["lower"], spec["upper"]).index(stub.metal)
            reach = max(reach, spec["size"] / 2 + spec["enclosure"][index])
    shapes += [shape for shape in stack if shape[0] != stub.metal]
    shapes.append((stub.metal, (stub.box[0], snap(y - snap_up(reach)), stub.box[2], max(north, snap(y + reach)))))
    return shapes


def _candidates(low, high, target):
    """x on the grid from low to high, nearest `target` first."""
    step = 0.005
    first = int(round(snap_up(low) / step))
    last = int(round(snap(high) / step))
    return sorted((snap(index * step) for index in range(first, last + 1)), key=lambda x: (abs(x - target), x))


def _via_centre(shapes, name):
    for layer, (x1, y1, x2, y2) in shapes:
        if layer == name:
            return snap((x1 + x2) / 2), snap((y1 + y2) / 2)
    raise LayoutError(f"no {name} among the shapes")


def _via_shapes(kit, name, x, y):
    """A via's cut and its square pads on both metals, as (layer, box) in um."""
    spec = kit.raw["vias"][name]
    half = spec["size"] / 2
    shapes = [(name, (snap(x - half), snap(y - half), snap(x + half), snap(y + half)))]
    for metal in (spec["lower"], spec["upper"]):
        pad = via_pad(kit, name, metal)
        shapes.append((metal, (snap(x - pad), snap(y - pad), snap(x + pad), snap(y + pad))))
    return shapes


def _stack_shapes(kit, x, y, lower, upper):
    """The vias from one metal to another at one point."""
    layers = kit.raw["stack"]["layers"]
    start, end = sorted((layers.index(lower), layers.index(upper)))
    shapes = []
    for index in range(start + 1, end, 2):
        shapes += _via_shapes(kit, layers[index], x, y)
    return shapes


def _metal_regions(kit, cell):
    """{metal: merged region in dbu} of a cell's shapes, flattened."""
    layout = cell.layout()
    found = {}
    for metal in kit.raw["metals"]:
        index = layout.find_layer(*kit.layer(metal))
        found[metal] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return found


def _block(kit, blocked, shapes):
    for layer, corners in shapes:
        if layer in kit.raw["metals"]:
            blocked[layer] = blocked[layer] + db.Region(rect(*corners))


def _clear(kit, shapes, blocked):
    """Whether every metal shape keeps its metal's space from the blocked shapes."""
    for layer, corners in shapes:
        if layer not in blocked:
            continue
        space = dbu(_space(kit, layer))
        probe = db.Region(rect(*corners).enlarged(space - 1, space - 1))
        if not (probe & blocked[layer]).is_empty():
            return False
    return True


def _east_end(corners):
    x1, y1, x2, y2 = corners
    return (snap(x2 - PIN_LENGTH), y1, x2, y2)


# ports

def top_to_east_edge(cell, kit, metals, array, levels, rails):
    """TOP carried on from its exit to the block's east edge. Returns its pin."""
    half = _half(kit, metals.top)
    y = levels["y"]["TOP"]
    exit_x = array["pins"]["TOP"][1][0]
    east = max(rails["VSS"][2], array["bbox"][2])
    box(cell, kit, metals.top, exit_x, y - half, east, y + half)
    return metals.top, (snap(east - PIN_LENGTH), snap(y - half), east, snap(y + half))


def block_ports(cell, kit, pins, names):
    """The block's ports in the schematic's order, each on its metal and box."""
    for name in names:
        metal, corners = pins[name]
        port(cell, kit, metal, name, *corners)
