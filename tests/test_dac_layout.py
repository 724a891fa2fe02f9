import dataclasses
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilcap.dac.block import main as build_main
from gilcap.dac.block import write_views
from gilcap.dac.ports import port_names as schematic_ports
from gilcap.dac.schematic import render_dac
from gilcap.kits import load_kit
from gilcap.layout import LayoutError
from gilcap.layout.cap_array import gilcap_cap_array
from gilcap.layout.common import box, layer_index, new_cell
from gilcap.layout import dac as dac_layout
from gilcap.layout.dac import CELL, extents, gilcap_dac, port_names, unlabelled_ports
from gilcap.layout.dac_ctrl import PORTS as CONTROL_PORTS
from gilcap.layout.placement import centroid_offsets, place, proposed_groups, worst_offset

from conftest import metal_region, top_labels, written

LIMITS = Path(__file__).parent.parent / "signoff" / "dac8_sky130.limits.toml"


def area_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == f"{CELL}.area_um2")


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130A")


@pytest.fixture(scope="module", params=["sky130A", "ihp-sg13g2"])
def kit(request):
    return load_kit(request.param)


@pytest.fixture(scope="module")
def drawn(kit):
    return gilcap_dac(kit)


@pytest.fixture(scope="module")
def read_back(drawn, tmp_path_factory):
    return written(drawn.cell, tmp_path_factory.mktemp("dac") / f"{CELL}.gds")


@pytest.fixture(scope="module")
def nets(kit, read_back):
    return Nets(kit, read_back)


class Nets:
    """Metal and via connectivity of the flattened block, with the nets named by the top cell's labels.
    A MIM's cuts join its top plate, not the metal under the capacitor, to the metal above."""

    def __init__(self, kit, layout):
        stack = kit.raw["stack"]["layers"]
        mim = kit.mim
        self.regions = {name: metal_region(layout, kit, name) for name in stack + [mim["cap"], mim["via"]]}
        plate_cuts = self.regions[mim["via"]] & self.regions[mim["cap"]]
        self.regions[mim["via"]] -= self.regions[mim["cap"]]
        # SG13G2's tie layer is the transistors' diffusion too, so their channels are cut out
        for poly in ("poly", "GatPoly"):
            if poly in kit.layers:
                self.regions[stack[0]] -= metal_region(layout, kit, poly)
        self.extractor = db.LayoutToNetlist(layout.top_cell().name, layout.dbu)
        for name, region in list(self.regions.items()) + [("plate_cuts", plate_cuts)]:
            self.extractor.register(region, name)
            self.extractor.connect(region)
        for lower, cut, upper in zip(stack[0::2], stack[1::2], stack[2::2]):
            self.extractor.connect(self.regions[lower], self.regions[cut])
            self.extractor.connect(self.regions[cut], self.regions[upper])
        self.extractor.connect(self.regions[mim["cap"]], plate_cuts)
        self.extractor.connect(plate_cuts, self.regions[mim["top"]])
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


def instance(layout, name):
    return next(placed for placed in layout.top_cell().each_inst() if placed.cell.name == name)


def test_every_output_reaches_its_groups_bus_and_no_other(kit, read_back, nets):
    top = read_back.top_cell()
    array = instance(read_back, "gilcap_cap_array")
    buses = {name: pin for name, pin in instance_pins(read_back, kit, array).items() if name.startswith("BOT_")}
    drivers = [placed for placed in top.each_inst() if placed.cell.name.startswith("gilcap_driver_")]
    assert len(drivers) == 8

    reached = []
    for driver in drivers:
        pins = instance_pins(read_back, kit, driver)
        data = nets.names(*pins["D"])
        assert len(data) == 1, f"a driver's D is on {data}"
        group = {"VDD": "BOT_CB"}.get(*data, "BOT_C" + next(iter(data))[1:])
        out = nets.at(*pins["OUT"])
        assert out == nets.at(*buses[group]), f"the driver of {data} does not reach {group}"
        others = [name for name, pin in buses.items() if name != group and nets.at(*pin) == out]
        assert not others, f"the driver of {data} also reaches {others}"
        reached.append(group)
    assert sorted(reached) == sorted(["BOT_CB"] + [f"BOT_C{bit}" for bit in range(1, 8)])


def test_every_control_port_reaches_its_own_net_and_no_other(kit, read_back, nets):
    control = instance_pins(read_back, kit, instance(read_back, f"{CELL}_ctrl"))
    array = instance_pins(read_back, kit, instance(read_back, "gilcap_cap_array"))
    drivers = (placed for placed in read_back.top_cell().each_inst() if placed.cell.name.startswith("gilcap_driver_"))
    driver = instance_pins(read_back, kit, next(drivers))
    assert sorted(control) == sorted(CONTROL_PORTS)

    # the block's ports by their labels, the rest by the pins that they must join
    expected = {net: ("label", net) for net in ("TOP", "RST", "D0", "VDD", "VSS")}
    expected.update({"V1": array["V1"], "A": array["BOT_CA"], "BOT_CT": array["BOT_CT"], "RSTD": driver["HOLD"]})
    found = {}
    for net in CONTROL_PORTS:
        kind, pin = expected[net]
        reached = nets.at(*control[net])
        if kind == "label":
            assert nets.names(*control[net]) == {net}
        else:
            assert reached == nets.at(kind, pin), f"the control cell's {net} does not reach its net"
        found[net] = reached
    assert len(set(found.values())) == len(CONTROL_PORTS)


def test_every_port_is_a_label_on_metal_in_the_schematics_order(kit, read_back):
    order = schematic_ports(render_dac(kit), CELL)
    assert port_names(8) == order
    assert unlabelled_ports(read_back.top_cell(), kit, order) == []
    assert [label[0] for label in top_labels(read_back, kit)] == order


def test_one_missing_label_fails(kit, drawn, tmp_path):
    layout = written(drawn.cell, tmp_path / "copy.gds")
    top = layout.top_cell()
    metal = next(label[1] for label in top_labels(layout, kit) if label[0] == "D0")
    index = layer_index(layout, kit.labels[metal])
    victim = next(shape for shape in top.shapes(index).each() if shape.is_text() and shape.text.string == "D0")
    top.shapes(index).erase(victim)
    assert unlabelled_ports(top, kit, port_names(8)) == ["D0"]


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
def test_a_label_just_off_its_metal_fails(kit, drawn, tmp_path, offset, missing):
    layout = written(drawn.cell, tmp_path / "copy.gds")
    top_metal = metal_region(layout, kit, kit.raw["dac"]["top"])
    east = top_metal.bbox().right
    label = next(label for label in top_labels(layout, kit) if label[0] == "TOP")
    _move_label(layout, kit, "TOP", db.Point(east + offset, label[2].y))
    assert unlabelled_ports(layout.top_cell(), kit, ["VDD", "TOP"]) == missing


def test_the_control_cell_sits_in_its_site_west_of_the_array(kit, drawn, read_back):
    sizes = extents(drawn)
    block, array, site, control = sizes["block"], sizes["array"], sizes["site"], sizes["control"]
    assert block[:2] == (0.0, 0.0)
    alone = gilcap_cap_array(kit, proposed_groups(8), unit=kit.raw["dac8"]["unit_side_um"]).dbbox()
    assert array[2] - array[0] == pytest.approx(alone.width())
    assert array[3] - array[1] == pytest.approx(alone.height())
    for outer, inner in ((block, array), (block, site), (site, control)):
        assert outer[0] <= inner[0] and inner[2] <= outer[2] and outer[1] <= inner[1] and inner[3] <= outer[3]
    assert site[0] == 0.0 and site[2] < array[0]
    assert [cell.name for cell in read_back.top_cells()] == [CELL]
    assert instance(read_back, f"{CELL}_ctrl").cell.name == f"{CELL}_ctrl"


def test_the_block_keeps_to_the_area_row(drawn):
    x1, y1, x2, y2 = extents(drawn)["block"]
    assert (x2 - x1) * (y2 - y1) <= area_limit()


def test_a_kit_without_the_block_fails(sky130):
    with pytest.raises(LayoutError, match="sky130A and ihp-sg13g2 only, not on nokit"):
        gilcap_dac(dataclasses.replace(sky130, name="nokit", tag="nokit"))


# the ends of the range

@pytest.mark.parametrize("bits", range(4, 11))
def test_every_resolution_draws_with_its_ports_and_keeps_the_bus_space(kit, bits):
    # The buses are checked with square corners, as Magic checks them. Before the link drop of N = 10
    # on sky130A landed over its neighbours' ends, its via pad stood 0.115 um from the next bus.
    drawn = gilcap_dac(kit, bits, name=f"gilcap_dac{bits}")
    assert unlabelled_ports(drawn.cell, kit, port_names(bits)) == []
    metals = dac_layout._metals(kit)
    layer = drawn.cell.layout().find_layer(*kit.layer(metals.bus))
    buses = db.Region(drawn.cell.shapes(layer)).merged()
    space = round(kit.raw["metals"][metals.bus]["space"] * 1000)
    assert buses.space_check(space, False, db.Metrics.Square).is_empty()


@pytest.mark.parametrize("bits", [3, 11])
def test_a_resolution_past_the_range_fails_naming_it(sky130, bits):
    with pytest.raises(LayoutError, match=f"gilcap_dac{bits} at N = {bits} on sky130A: resolution {bits} "
                                          "is not supported: use 4 to 10 bits"):
        gilcap_dac(sky130, bits, name=f"gilcap_dac{bits}")


def test_a_link_drop_without_room_over_its_neighbours_fails(sky130):
    metals = dac_layout._metals(sky130)
    array = {"pins": {"BOT_C1": (metals.bus, (0.0, 0.0, 0.32, 0.32)), "BOT_C2": (metals.bus, (0.46, 0.0, 0.78, 0.32))}}
    levels = {"y": {"BOT_C1": 10.0, "BOT_C2": 10.46, "row": 11.5}}
    assert dac_layout._above_neighbours(sky130, metals, array, levels, "BOT_C1", 10.0) == 10.945
    levels["y"]["row"] = 11.0
    with pytest.raises(LayoutError, match="the link drop to BOT_C1 finds no room over its neighbours' buses"):
        dac_layout._above_neighbours(sky130, metals, array, levels, "BOT_C1", 10.0)


# build entry

def test_the_build_writes_both_views_on_sky130(tmp_path):
    assert build_main(["sky130A", str(tmp_path)]) == 0
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.*")) == [
        f"gds/{CELL}.gds", f"spice/{CELL}.spice"]
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / f"{CELL}.gds"))
    names = {cell.name for cell in layout.each_cell()}
    assert {f"{CELL}_ctrl", "gilcap_switch_sd", "gilcap_switch_sd1", "gilcap_cap_array"} <= names


def test_the_build_writes_both_views_on_sg13g2(tmp_path):
    assert build_main(["ihp-sg13g2", str(tmp_path)]) == 0
    assert sorted(path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.*")) == [
        f"gds/{CELL}.gds", f"spice/{CELL}.spice"]


def test_the_build_skips_the_gds_of_a_kit_where_the_block_is_not_drawn(sky130, tmp_path):
    undrawn = dataclasses.replace(sky130, tag="nokit")
    lines = write_views(undrawn, tmp_path)
    assert lines[1] == f"{CELL} on sky130A: the block has no layout on this kit yet, so no GDS is written"
    assert [path.relative_to(tmp_path).as_posix() for path in tmp_path.rglob("*.*")] == [f"spice/{CELL}.spice"]


def test_the_build_of_a_wrong_kit_fails(tmp_path, capsys):
    assert build_main(["nokit", str(tmp_path)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_the_row_style_builds_for_comparison(sky130, tmp_path):
    # the same block with the array in row style: every port on metal, within the area row, and the
    # array's groups off centre where common centroid keeps them within half a pitch
    row = gilcap_dac(sky130, style="row", name=f"{CELL}_row")
    layout = written(row.cell, tmp_path / "row.gds")
    assert unlabelled_ports(layout.top_cell(), sky130, port_names(8)) == []
    x1, y1, x2, y2 = extents(row)["block"]
    assert (x2 - x1) * (y2 - y1) <= area_limit()
    groups = proposed_groups(8)
    assert worst_offset(centroid_offsets(place(groups, "row")), least_units=2, groups=groups)[1] > 1.0
    assert worst_offset(centroid_offsets(place(groups, "common_centroid")), least_units=2, groups=groups)[1] <= 0.5


# metals of the block

def _with_roles(kit, **roles):
    raw = dict(kit.raw, dac=dict(kit.raw["dac"], **roles))
    return dataclasses.replace(kit, name="nokit", raw=raw)


def test_the_metals_come_from_the_kit():
    metals = dac_layout._metals(load_kit("ihp-sg13g2"))
    assert (metals.rail, metals.bus, metals.link, metals.overhead, metals.top) == (
        "Metal1", "Metal2", "Metal3", "Metal4", "TopMetal2")
    assert (metals.rail_via, metals.link_via, metals.overhead_via) == ("Via1", "Via2", "Via3")


def test_a_missing_metal_role_fails(sky130):
    raw = dict(sky130.raw, dac={key: value for key, value in sky130.raw["dac"].items() if key != "link"})
    with pytest.raises(LayoutError, match="nokit has no 'link'"):
        dac_layout._metals(dataclasses.replace(sky130, name="nokit", raw=raw))


def test_metals_that_skip_a_level_fail(sky130):
    with pytest.raises(LayoutError, match="overhead metal is not the one over its link metal"):
        dac_layout._metals(_with_roles(sky130, overhead="met5"))


def test_rails_off_the_ring_metal_fail(sky130):
    with pytest.raises(LayoutError, match="not on the block's rail metal"):
        dac_layout._metals(_with_roles(sky130, rail="met2", bus="met3", link="met4", overhead="met5"))


def test_the_wiring_keeps_the_wide_space_where_the_kit_gives_one(sky130):
    sg13g2 = load_kit("ihp-sg13g2")
    assert dac_layout._space(sg13g2, "Metal2") == 0.24
    assert dac_layout._space(sg13g2, "TopMetal2") == 2.0
    assert dac_layout._space(sky130, "met2") == 0.14
