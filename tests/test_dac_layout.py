import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilcap.kits import load_kit
from gilcap.layout import LayoutError
from gilcap.layout.cap_array import gilcap_cap_array
from gilcap.layout.common import PORT_ORDER, box, layer_index, new_cell
from gilcap.layout.dac import extents, gilcap_dac, port_names, unlabelled_ports
from gilcap.layout.placement import proposed_groups

from conftest import metal_region, top_labels, written

NAME = "gilcap_dac8_without_control"
LIMITS = Path(__file__).parent.parent / "signoff" / "dac8_sky130.limits.toml"


def area_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == "gilcap_dac8.area_um2")


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130A")


@pytest.fixture(scope="module")
def drawn(sky130):
    return gilcap_dac(sky130, label_stubs=True, name=NAME)


@pytest.fixture(scope="module")
def read_back(drawn, tmp_path_factory):
    return written(drawn.cell, tmp_path_factory.mktemp("dac") / f"{NAME}.gds")


@pytest.fixture(scope="module")
def nets(sky130, read_back):
    return Nets(sky130, read_back)


class Nets:
    """Metal and via connectivity of the flattened block, with the nets named by the top cell's labels.
    A MIM's cuts join its top plate, not the metal under the capacitor, to the metal above."""

    def __init__(self, kit, layout):
        stack = kit.raw["stack"]["layers"]
        mim = kit.mim
        self.regions = {name: metal_region(layout, kit, name) for name in stack + [mim["cap"]]}
        plate_cuts = self.regions[mim["via"]] & self.regions[mim["cap"]]
        self.regions[mim["via"]] -= self.regions[mim["cap"]]
        self.extractor = db.LayoutToNetlist(layout.top_cell().name, layout.dbu)
        for name, region in list(self.regions.items()) + [("plate_cuts", plate_cuts)]:
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, cut, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])
        self.extractor.connect(self.regions[mim["cap"]], plate_cuts)
        self.extractor.connect(plate_cuts, self.regions[stack[stack.index(mim["via"]) + 1]])
        self.extractor.extract_netlist()
        self.labels = {}
        for text, metal, point, _ in top_labels(layout, kit):
            self.labels.setdefault(self.at(metal, point), set()).add(text)

    def at(self, metal, point):
        net = self.extractor.probe_net(self.regions[metal], point)
        assert net is not None, f"nothing on {metal} at {point}"
        return net.cluster_id

    def names(self, metal, point):
        return self.labels.get(self.at(metal, point), set())


def instance_pins(layout, kit, instance):
    """{name: (metal, centre in the top cell)} of a placed cell's own pins."""
    child = instance.cell
    found = {}
    for metal, spec in kit.labels.items():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in child.shapes(index).each():
            if shape.is_text():
                disp = shape.text.trans.disp
                found[shape.text.string] = (metal, instance.trans * db.Point(disp.x, disp.y))
    return found


def test_every_output_reaches_its_groups_bus_and_no_other(sky130, read_back, nets):
    top = read_back.top_cell()
    array = next(instance for instance in top.each_inst() if instance.cell.name == "gilcap_cap_array")
    buses = {name: pin for name, pin in instance_pins(read_back, sky130, array).items() if name.startswith("BOT_")}
    drivers = [instance for instance in top.each_inst() if instance.cell.name.startswith("gilcap_driver_")]
    assert len(drivers) == 8

    reached = []
    for driver in drivers:
        pins = instance_pins(read_back, sky130, driver)
        data = nets.names(*pins["D"])
        assert len(data) == 1, f"a driver's D is on {data}"
        group = {"VDD": "BOT_CB"}.get(*data, "BOT_C" + next(iter(data))[1:])
        out = nets.at(*pins["OUT"])
        assert out == nets.at(*buses[group]), f"the driver of {data} does not reach {group}"
        others = [name for name, pin in buses.items() if name != group and nets.at(*pin) == out]
        assert not others, f"the driver of {data} also reaches {others}"
        reached.append(group)
    assert sorted(reached) == sorted(["BOT_CB"] + [f"BOT_C{bit}" for bit in range(1, 8)])


def test_every_port_is_a_label_on_metal_in_port_order(sky130, drawn, read_back):
    assert unlabelled_ports(read_back.top_cell(), sky130, port_names(8, True)) == []
    assert [label[0] for label in top_labels(read_back, sky130)] == port_names(8, True)


def test_one_missing_label_fails(sky130, drawn, tmp_path):
    layout = written(drawn.cell, tmp_path / "copy.gds")
    top = layout.top_cell()
    index = layer_index(layout, sky130.labels["met3"])
    victim = next(shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "RSTD")
    top.shapes(index).erase(victim)
    assert unlabelled_ports(top, sky130, port_names(8, True)) == ["RSTD"]


def test_a_cell_without_labels_misses_every_port(sky130):
    cell = new_cell(sky130, "empty")
    box(cell, sky130, "met1", 0, 0, 1, 1)
    assert unlabelled_ports(cell, sky130, ["VDD", "VSS"]) == ["VDD", "VSS"]


def _move_label(layout, kit, name, point):
    top = layout.top_cell()
    for spec in kit.labels.values():
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == name:
                shape.text = db.Text(name, db.Trans(point))
                return
    raise AssertionError(f"no label {name}")


# the TOP label on the east edge of its metal, then one database unit past it
@pytest.mark.parametrize("offset, missing", [(0, []), (1, ["TOP"])])
def test_a_label_just_off_its_metal_fails(sky130, drawn, tmp_path, offset, missing):
    layout = written(drawn.cell, tmp_path / "copy.gds")
    top_metal = metal_region(layout, sky130, "met5")
    east = top_metal.bbox().right
    label = next(label for label in top_labels(layout, sky130) if label[0] == "TOP")
    _move_label(layout, sky130, "TOP", db.Point(east + offset, label[2].y))
    assert unlabelled_ports(layout.top_cell(), sky130, ["VDD", "TOP"]) == missing


def test_stubs_end_on_the_empty_site_on_their_own_nets(sky130, drawn, read_back, nets):
    x1, y1, x2, y2 = drawn.site.box
    site = db.Box(*(round(value * 1000) for value in drawn.site.box))
    everything = db.Region()
    for index in read_back.layer_indexes():
        everything += db.Region(read_back.top_cell().begin_shapes_rec(index))
    assert (everything & db.Region(site)).is_empty()

    assert {stub.net for stub in drawn.site.stubs} == {"TOP", "V1", "A", "BOT_CT", "RSTD", "VDD", "VSS"}
    for stub in drawn.site.stubs:
        sx1, sy1, sx2, sy2 = stub.box
        on_north = sy1 == pytest.approx(y2) and x1 <= sx1 < sx2 <= x2
        on_east = sx1 == pytest.approx(x2) and y1 <= sy1 < sy2 <= y2
        assert on_north or on_east, f"the {stub.net} stub does not end on the site's edge"
        centre = db.Point(round((sx1 + sx2) * 500), round((sy1 + sy2) * 500))
        assert nets.names(stub.metal, centre) == {stub.net}


def test_extents_of_the_block_and_the_array(sky130, drawn):
    sizes = extents(drawn)
    block, array, site = sizes["block"], sizes["array"], sizes["site"]
    assert block[:2] == (0.0, 0.0)
    alone = gilcap_cap_array(sky130, proposed_groups(8), unit=5.0).dbbox()
    assert array[2] - array[0] == pytest.approx(alone.width())
    assert array[3] - array[1] == pytest.approx(alone.height())
    for inner in (array, site):
        assert block[0] <= inner[0] and inner[2] <= block[2] and block[1] <= inner[1] and inner[3] <= block[3]
    assert site[2] < array[0]
    assert (block[2] - block[0]) * (block[3] - block[1]) <= area_limit()


@pytest.mark.parametrize("site, message", [((10.0, 30.0), "too narrow"), ((30.0, 200.0), "taller"),
                                           ((30.0, 0.0), "positive"), ((30.0,), "width, height"),
                                           ("30x30", "width, height")])
def test_a_site_that_cannot_hold_the_stubs_fails(sky130, site, message):
    with pytest.raises(LayoutError, match=message):
        gilcap_dac(sky130, site=site)


def test_a_kit_without_the_block_fails():
    with pytest.raises(LayoutError, match="sky130A only"):
        gilcap_dac(load_kit("ihp-sg13g2"))


def test_the_unlabelled_block_has_only_its_own_ports(sky130):
    cell = gilcap_dac(sky130).cell
    assert unlabelled_ports(cell, sky130, port_names(8)) == []
    layout = cell.layout()
    found = [shape.text.string for spec in sky130.labels.values() if layout.find_layer(*spec) is not None
             for shape in cell.shapes(layout.find_layer(*spec)).each()
             if shape.is_text() and shape.property(PORT_ORDER) is not None]
    assert sorted(found) == sorted(port_names(8))
