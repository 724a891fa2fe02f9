"""Drawing helpers shared by the generators: boxes, via arrays, ports and the SG13G2 PCells."""

import contextlib
import ctypes
import math
import os
import sys
import tempfile

import klayout.db as db

GRID_UM = 0.005

_libc = ctypes.CDLL(None)


class LayoutError(ValueError):
    pass


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    if kit.tag == "sg13g2":
        layout.technology_name = "sg13g2"
    return layout


def new_cell(kit, name, layout=None):
    if layout is None:
        layout = new_layout(kit)
    cell = layout.create_cell(name)
    # klayout frees a Layout that nothing in Python holds, so a cell made here keeps its own
    cell.owner = layout
    return cell


def snap(value_um):
    return round(round(value_um / GRID_UM) * GRID_UM, 6)


def dbu(value_um):
    return int(round(snap(value_um) * 1000))


def rect(x1, y1, x2, y2):
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def layer_index(layout, spec):
    layer, datatype = spec
    return layout.layer(layer, datatype)


def box(cell, kit, name, x1, y1, x2, y2):
    shape = rect(x1, y1, x2, y2)
    cell.shapes(layer_index(cell.layout(), kit.layer(name))).insert(shape)
    return shape


# GDS property that holds a label's place in the cell's port list
PORT_ORDER = 1


def port(cell, kit, metal, name, x1, y1, x2, y2):
    """A pin shape and its label on `metal`, in `cell`, which must be the top cell.

    Ports are numbered in the order they are drawn, so the schematic can be held to the same order.
    """
    layout = cell.layout()
    shape = rect(x1, y1, x2, y2)
    cell.shapes(layer_index(layout, kit.pins[metal])).insert(shape)
    centre = shape.center()
    text = db.Text(name, db.Trans(centre.x, centre.y))
    order = len(port_names(cell, kit))
    properties = layout.properties_id([[PORT_ORDER, str(order)]])
    cell.shapes(layer_index(layout, kit.labels[metal])).insert(text, properties)


def port_names(cell, kit):
    """Port labels of the cell in the order they were drawn."""
    layout = cell.layout()
    found = []
    for spec in set(kit.labels.values()):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.property(PORT_ORDER) is not None:
                found.append((int(shape.property(PORT_ORDER)), shape.text.string))
    return [name for _, name in sorted(found)]


def via_array(cell, kit, via, x1, y1, x2, y2, size, space):
    """Fill the box with as many vias as fit, centred; returns the count."""
    width = x2 - x1
    height = y2 - y1
    columns = max(0, math.floor((width - size) / (size + space) + 1e-9) + 1) if width >= size else 0
    rows = max(0, math.floor((height - size) / (size + space) + 1e-9) + 1) if height >= size else 0
    if columns == 0 or rows == 0:
        raise LayoutError(f"no {via} fits in {width:.3f} x {height:.3f} um")
    span_x = columns * size + (columns - 1) * space
    span_y = rows * size + (rows - 1) * space
    start_x = snap(x1 + (width - span_x) / 2)
    start_y = snap(y1 + (height - span_y) / 2)
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * (size + space)
            y = start_y + row * (size + space)
            box(cell, kit, via, x, y, x + size, y + size)
    return columns * rows


_ihp_loaded = False


@contextlib.contextmanager
def _each_line_once():
    """Print each distinct line that the process writes to its standard output inside only once.

    The kit's library warns "Python package 'psutil' not found!" through KLayout's logger, which
    writes to file descriptor 1 and not to sys.stdout, once for each of its modules that tests a
    define. We catch the descriptor itself and print the lines again afterwards, in their order.
    """
    sys.stdout.flush()
    saved = os.dup(1)
    with tempfile.TemporaryFile() as caught:
        os.dup2(caught.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            _libc.fflush(None)
            os.dup2(saved, 1)
            os.close(saved)
            caught.seek(0)
            lines = dict.fromkeys(caught.read().decode(errors="replace").splitlines())
            if lines:
                sys.stdout.write("".join(f"{line}\n" for line in lines))
                sys.stdout.flush()


def ihp_pcell(layout, kit, name, **params):
    """A variant of one of the kit's SG13_dev PCells, loaded without a KLayout window."""
    global _ihp_loaded
    if not _ihp_loaded:
        tech = kit.root / "libs.tech" / "klayout" / "python"
        for path in (tech / "pycell4klayout-api" / "source" / "python", tech):
            if not path.is_dir():
                raise LayoutError(f"{kit.name} has no KLayout Python folder {path}")
            if str(path) not in sys.path:
                sys.path.insert(0, str(path))
        # The library writes each PCell module to a fixed name in the temporary folder and deletes
        # it, so two processes loading it at once trip over each other. Each gets its own folder.
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory() as private, _each_line_once():
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
            finally:
                tempfile.tempdir = saved

        _ihp_loaded = True
    library = kit.devices["pcell_library"]
    cell = layout.create_cell(name, library, {key: str(value) for key, value in params.items()})
    if cell is None:
        raise LayoutError(f"{library} has no PCell {name!r}")
    return cell


def cuts(cell, kit, via, x1, y1, x2, y2, size, space):
    """via_array with a margin, which keeps a box of exactly one cut from rounding to none."""
    margin = GRID_UM / 10
    return via_array(cell, kit, via, x1 - margin, y1 - margin, x2 + margin, y2 + margin, size, space)


def via(cell, kit, name, x, y):
    """One via centred on (x, y) with square pads on both of its metals; returns the pads."""
    spec = kit.raw["vias"][name]
    half = spec["size"] / 2
    box(cell, kit, name, x - half, y - half, x + half, y + half)
    pads = {}
    for metal in (spec["lower"], spec["upper"]):
        pad = via_pad(kit, name, metal)
        pads[metal] = box(cell, kit, metal, x - pad, y - pad, x + pad, y + pad)
    return pads


def via_pad(kit, name, metal):
    """Half the side of the pad that via() draws on one of the via's metals: the via's enclosure,
    or the metal's least width or area where either asks for more."""
    spec = kit.raw["vias"][name]
    index = (spec["lower"], spec["upper"]).index(metal)
    rules = kit.raw["metals"][metal]
    return max(snap_up(spec["size"] / 2 + spec["enclosure"][index]), snap_up(rules["width"] / 2),
               snap_up(math.sqrt(rules["area"]) / 2))


def snap_up(value_um):
    """Round up to the grid, so that a derived size never shrinks."""
    return round(math.ceil(round(value_um / GRID_UM, 6)) * GRID_UM, 6)


def extent(kit, cell, *layers):
    """x1, y1, x2, y2 of a cell's shapes on some layers, in its own um."""
    layout = cell.layout()
    found = db.Box()
    for layer in layers:
        index = layout.find_layer(*kit.layer(layer))
        if index is not None:
            found += cell.bbox_per_layer(index)
    if found.empty():
        raise LayoutError(f"{cell.name} has nothing on {', '.join(layers)}")
    scale = layout.dbu
    return found.left * scale, found.bottom * scale, found.right * scale, found.top * scale


class PCellDevice:
    """One PCell variant and its shapes, in the top cell's um once placed."""

    def __init__(self, top, kit, name, **params):
        self.top = top
        self.kit = kit
        self.name = name
        self.pcell = ihp_pcell(top.layout(), kit, name, **params)
        self.dx = 0.0
        self.dy = 0.0
        activ = self.bbox("Activ")
        if activ is None:
            raise LayoutError(f"the {name} PCell drew no Activ")
        self.origin = activ

    def _region(self, layer):
        layout = self.top.layout()
        index = layout.find_layer(*self.kit.layer(layer))
        if index is None:
            return db.Region()
        return db.Region(self.pcell.begin_shapes_rec(index)).merged()

    def boxes(self, layer):
        scale = self.top.layout().dbu
        found = []
        for polygon in self._region(layer).each():
            shape = polygon.bbox()
            found.append((snap(shape.left * scale + self.dx), snap(shape.bottom * scale + self.dy),
                          snap(shape.right * scale + self.dx), snap(shape.top * scale + self.dy)))
        return sorted(found)

    def bbox(self, layer):
        shapes = self.boxes(layer)
        if not shapes:
            return None
        return (min(s[0] for s in shapes), min(s[1] for s in shapes),
                max(s[2] for s in shapes), max(s[3] for s in shapes))

    def place(self, left, bottom):
        """Insert the PCell with its Activ's lower left corner at (left, bottom)."""
        self.dx = snap(left - self.origin[0])
        self.dy = snap(bottom - self.origin[1])
        layout = self.top.layout()
        shift = db.Trans(int(round(self.dx / layout.dbu)), int(round(self.dy / layout.dbu)))
        self.top.insert(db.CellInstArray(self.pcell.cell_index(), shift))

    @property
    def height(self):
        return self.origin[3] - self.origin[1]

    def strips(self):
        """Source and drain Metal1, left to right, each checked to hold contacts."""
        contacts = self.boxes("Cont")
        strips = self.boxes("Metal1")
        for strip in strips:
            if not any(strip[0] <= c[0] and c[2] <= strip[2] and strip[1] <= c[1] and c[3] <= strip[3]
                       for c in contacts):
                raise LayoutError(f"the {self.name} PCell drew a source or drain without contacts; "
                                  "a finger under 0.3 um must be a multiple of 10 nm")
        return strips

    def gates(self):
        return self.boxes("GatPoly")
