"""gilcap_lvs_hier: two drivers of different sizes and a switch, each a cell of its own with its own
n-well and taps, placed in a row and wired in the top cell by labelled metal. It has the hierarchy of
gilcap_dac8 on a small scale, so that the KLayout LVS deck can be tried on it before the block is
drawn on ihp-sg13g2."""

from pathlib import Path

import klayout.db as db

from gilcap.layout import gilcap_driver, gilcap_switch
from gilcap.layout.common import box, new_cell, new_layout, port, snap, snap_up, via_pad
from gilcap.netlist import render_driver, render_switch

CELL = "gilcap_lvs_hier"
PORTS = ("VDD", "VSS", "VREF", "HOLD", "D0", "D1", "OUT0", "A", "B")

# space between the cells of the row, over NW.b between their n-wells
CELL_GAP = 3.0
# buses on Metal4 north and south of the row, drops on Metal3 from each pin to its bus
BUS_MARGIN = 1.5
BUS_PITCH = 0.8
BUS_WIDTH = 0.4


def subcells(kit):
    """(cell, layout maker, schematic maker, {pin: top net}) of the row, west to east. The larger
    driver's output is OUT0, the smaller one's drives the switch's gate over an unlabelled net."""
    driver = kit.primitives["driver"]
    large = (driver["wn"], driver["wp"], driver["wl"], driver["l"], driver["fingers"])
    switch = kit.switch
    small = (switch["w_min"], switch["w_min"], switch["inverter_wn"], switch["l_min"], 1)
    gate = kit.primitives["switch"]
    gate = (gate["wn"], gate["wp"], gate["l"], gate["fingers"])
    supplies = {"VDD": "VDD", "VSS": "VSS"}
    return [
        ("gilcap_driver", lambda layout: gilcap_driver(kit, *large, layout=layout, name="gilcap_driver"),
         lambda: render_driver(kit, *large, name="gilcap_driver"),
         {"OUT": "OUT0", "D": "D0", "HOLD": "HOLD", "VREF": "VREF", **supplies}),
        ("gilcap_driver_min", lambda layout: gilcap_driver(kit, *small, layout=layout, name="gilcap_driver_min"),
         lambda: render_driver(kit, *small, name="gilcap_driver_min"),
         {"OUT": "EN", "D": "D1", "HOLD": "HOLD", "VREF": "VREF", **supplies}),
        ("gilcap_switch", lambda layout: gilcap_switch(kit, *gate, layout=layout, name="gilcap_switch"),
         lambda: render_switch(kit, *gate, name="gilcap_switch"),
         {"A": "A", "B": "B", "EN": "EN", **supplies}),
    ]


# nets whose drops go south from their pins; the rest go north
SOUTH = ("VSS", "A")


def pins(cell, kit):
    """{net: (metal, x, y)} of a cell's port labels, in its own um."""
    layout = cell.layout()
    found = {}
    for metal, spec in kit.labels.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                found[shape.text.string] = (metal, point.x * layout.dbu, point.y * layout.dbu)
    return found


def stack(cell, kit, metal, x, y):
    """Vias from a pin's metal up to Metal3 at (x, y), with pads on the metals over the pin's only,
    so that nothing is drawn on the pin's own metal beside it."""
    order = ["Metal1", "Metal2", "Metal3"]
    for lower, name in zip(order[order.index(metal):-1], ("Via1", "Via2")[order.index(metal):]):
        spec = kit.raw["vias"][name]
        half = spec["size"] / 2
        box(cell, kit, name, x - half, y - half, x + half, y + half)
        upper = spec["upper"]
        pad = via_pad(kit, name, upper)
        box(cell, kit, upper, x - pad, y - pad, x + pad, y + pad)


def well_box(cell, kit, trans):
    """The bounding box of a placed cell's n-well, in the top's um."""
    layout = cell.layout()
    index = layout.find_layer(*kit.layer("NWell"))
    return db.Region(cell.begin_shapes_rec(index)).transformed(trans).bbox().to_dtype(layout.dbu)


def gilcap_lvs_hier(kit, joined=False):
    """With `joined`, an NWell bridge in the top cell joins the n-wells of the smaller driver and the
    switch into one, as the control cell of the DAC joins its switches' wells to its own."""
    layout = new_layout(kit)
    top = new_cell(kit, CELL, layout)

    # the row, each cell's bottom on y = 0
    placed = []
    wells = {}
    x = 0.0
    for name, draw, _, nets in subcells(kit):
        cell = draw(layout)
        bbox = cell.dbbox()
        dx, dy = snap(x - bbox.left), snap(-bbox.bottom)
        instance = top.insert(db.CellInstArray(cell.cell_index(), db.Trans(round(dx * 1000), round(dy * 1000))))
        wells[name] = well_box(cell, kit, instance.cplx_trans)
        for pin, (metal, px, py) in pins(cell, kit).items():
            placed.append((nets[pin], metal, snap(px + dx), snap(py + dy)))
        x = snap(x + bbox.width() + CELL_GAP)
    row = top.dbbox()

    # bridge across the gap, 1 um high under the top of the switch's well
    if joined:
        west, east = wells["gilcap_driver_min"], wells["gilcap_switch"]
        box(top, kit, "NWell", west.right - 0.1, east.top - 1.0, east.left + 0.1, east.top)

    # buses, one a net on each side that it needs
    north = [net for net in dict.fromkeys(net for net, *_ in placed) if net not in SOUTH]
    south = [net for net in dict.fromkeys(net for net, *_ in placed) if net in SOUTH]
    levels = {}
    for index, net in enumerate(north):
        levels[net] = snap(row.top + BUS_MARGIN + index * BUS_PITCH)
    for index, net in enumerate(south):
        levels[net] = snap(row.bottom - BUS_MARGIN - index * BUS_PITCH)

    # drops from each pin to its bus
    half = snap_up(via_pad(kit, "Via3", "Metal3"))
    spans = {}
    for net, metal, px, py in placed:
        stack(top, kit, metal, px, py)
        y = levels[net]
        box(top, kit, "Metal3", px - half, min(py, y) - half, px + half, max(py, y) + half)
        spec = kit.raw["vias"]["Via3"]
        cut = spec["size"] / 2
        box(top, kit, "Via3", px - cut, y - cut, px + cut, y + cut)
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))

    # buses, each reaching west past the row for its port
    west = snap(row.left - 1.0)
    width = BUS_WIDTH / 2
    for net, (low, high) in spans.items():
        y = levels[net]
        box(top, kit, "Metal4", west, y - width, high + half, y + width)
    for net in PORTS:
        y = levels[net]
        port(top, kit, "Metal4", net, west, y - width, snap(west + 1.0), y + width)
    return top


def netlist(kit):
    """The case's schematic: the top cell calling each subcircuit, and the subcircuits."""
    calls = []
    bodies = []
    ports_of = {"gilcap_driver": ("OUT", "D", "HOLD", "VREF", "VDD", "VSS"),
                "gilcap_driver_min": ("OUT", "D", "HOLD", "VREF", "VDD", "VSS"),
                "gilcap_switch": ("A", "B", "EN", "VDD", "VSS")}
    for index, (name, _, render, nets) in enumerate(subcells(kit)):
        calls.append(f"X{index} {' '.join(nets[pin] for pin in ports_of[name])} {name}")
        bodies.append(render())
    text = f"* {CELL} on {kit.name}: written by tests/lvs_hier_case.py\n"
    text += f".subckt {CELL} {' '.join(PORTS)}\n" + "\n".join(calls) + f"\n.ends {CELL}\n\n"
    return text + "\n".join(bodies)


def write(kit, folder, joined=False):
    """GDS and SPICE of the case in `folder`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{CELL}.gds"
    spice = folder / f"{CELL}.spice"
    gilcap_lvs_hier(kit, joined).layout().write(str(gds))
    spice.write_text(netlist(kit))
    return gds, spice
