import re
from pathlib import Path

import klayout.db as db
import pytest

from gilcap.kits import KITS, load_kit
from gilcap.layout.common import PORT_ORDER


@pytest.fixture(params=KITS)
def kit(request):
    return load_kit(request.param)


def written(cell, path):
    """Write the cell's layout and read it back, as a user of the GDS would see it."""
    cell.layout().write(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


def top_labels(layout, kit):
    """(text, metal, point, order) of every label in the top cell, in port order."""
    top = layout.top_cell()
    found = []
    for metal, spec in kit.labels.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                order = shape.property(PORT_ORDER)
                assert order is not None, f"label {shape.text.string} carries no port order"
                found.append((shape.text.string, metal, shape.text.trans.disp, int(order)))
    return sorted(found, key=lambda label: label[3])


def metal_region(layout, kit, metal):
    index = layout.find_layer(*kit.layer(metal))
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index))


def parse_subckt(text):
    """The first subcircuit of a SPICE text: (name, ports, [(instance, nodes, model, params)])."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not lines or not lines[0].lower().startswith(".subckt"):
        raise ValueError("no .subckt line")
    header = lines[0].split()
    if len(header) < 3:
        raise ValueError("subckt without ports")
    name, ports = header[1], header[2:]
    devices = []
    closed = False
    for line in lines[1:]:
        if line.lower().startswith(".ends"):
            closed = True
            break
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        positional = [word for word in words if "=" not in word]
        if not re.match(r"^[xX]\w+$", positional[0]) or len(positional) < 3:
            raise ValueError(f"unreadable instance line: {line}")
        devices.append((positional[0], positional[1:-1], positional[-1], params))
    if not closed:
        raise ValueError("subckt without .ends")
    return name, ports, devices


# source/drain layer, gate layer and their contact of each kit
DEVICE_LAYERS = {"sky130": ("diff", "poly", "licon"), "sg13g2": ("Activ", "GatPoly", "Cont")}


class RowNets:
    """The nets of a flattened transistor row, named by the top cell's port labels.

    `gates` lists every gate finger west to east as (x in um, gate net, set of its source and drain nets).
    """

    def __init__(self, kit, layout):
        self.kit = kit
        self.layout = layout
        top = layout.top_cell()
        stack = kit.raw["stack"]["layers"]
        diff, poly, contact = DEVICE_LAYERS[kit.tag]
        self.regions = {name: metal_region(layout, kit, name) for name in {*stack, diff, poly}}
        self.channels = (self.regions[diff] & self.regions[poly]).merged()
        self.regions[diff] = self.regions[diff] - self.regions[poly]

        self.extractor = db.LayoutToNetlist(top.name, layout.dbu)
        for name, region in self.regions.items():
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, via, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
            self.extractor.connect(self.regions[lower], self.regions[via])
            self.extractor.connect(self.regions[via], self.regions[upper])
        for name in (diff, poly):
            self.extractor.connect(self.regions[contact], self.regions[name])
        self.extractor.extract_netlist()

        self.names = {}
        for text, metal, point, _ in top_labels(layout, kit):
            net = self.extractor.probe_net(self.regions[metal], point)
            assert net is not None, f"label {text} is on no {metal}"
            self.names.setdefault(net.cluster_id, text)
        self.gates = [self._finger(channel) for channel in sorted(self.channels.each(), key=lambda p: p.bbox().left)]

    def name(self, layer, point):
        net = self.extractor.probe_net(self.regions[layer], point)
        if net is None:
            return None
        return self.names.get(net.cluster_id, f"net{net.cluster_id}")

    def _finger(self, channel):
        diff, poly, _ = DEVICE_LAYERS[self.kit.tag]
        centre = channel.bbox().center()
        sides = self.regions[diff].merged().interacting(db.Region(channel))
        nets = {self.name(diff, side.bbox().center()) for side in sides.each()}
        return centre.x * self.layout.dbu, self.name(poly, centre), nets


def ptap_ring(layout, kit):
    """The merged p-tap of the cell: the kit's tap under its p implant, outside the well."""
    ptap = kit.raw["stack"]["ptap"]
    return (metal_region(layout, kit, ptap["tap"]) & metal_region(layout, kit, ptap["implant"])
            - metal_region(layout, kit, ptap["well"])).merged()
