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
