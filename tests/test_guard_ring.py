import copy
import dataclasses
import json

import klayout.db as db
import pytest

from gilcap.build import primitives
from gilcap.kits import load_kit
from gilcap.layout import LayoutError, gilcap_guard_ring
from gilcap.layout.guard_ring import (CELLS, KINDS, MAX_SIDE_UM, PORTS, ring_band_um, ring_clearance_um,
                                      ring_minimum_um)
from gilcap.netlist import render_guard_ring

from conftest import metal_region, parse_subckt, top_labels, written

TAP = {"sky130": "tap", "sg13g2": "Activ"}
TAP_SPACING = {"sky130": "difftap.3", "sg13g2": "Act.b"}
METAL_SPACING = {"sky130": "m1.2", "sg13g2": "M1.e"}
WELL_ENCLOSURE = {"sky130": "difftap.10", "sg13g2": "NW.e"}


def first_metal(kit):
    return kit.raw["guard_ring"]["metal"]


def default_size(kit):
    size = kit.primitives["guard_ring"]
    return size["width"], size["height"]


def sizes(kit, kind):
    least = ring_minimum_um(kit, kind)
    return {"default": default_size(kit), "least": (least, least), "long": (40.0, least),
            "tall": (least, 40.0)}


def region_um(layout, x1, y1, x2, y2):
    scale = 1 / layout.dbu
    return db.Region(db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale)))


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("shape", ["default", "least", "long", "tall"])
def test_tap_and_metal_rings_are_closed(kit, kind, shape, tmp_path):
    width, height = sizes(kit, kind)[shape]
    layout = written(gilcap_guard_ring(kit, width, height, kind), tmp_path / "ring.gds")
    for layer in (TAP[kit.tag], first_metal(kit)):
        merged = metal_region(layout, kit, layer).merged()
        assert [polygon.holes() for polygon in merged.each()] == [1], f"{layer} is not one closed ring"

    band = ring_band_um(kit, kind)
    tap = metal_region(layout, kit, TAP[kit.tag])
    frame = region_um(layout, 0, 0, width, height) - region_um(layout, band, band, width - band, height - band)
    assert (tap ^ frame).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_least_size_passes_and_just_under_fails(kit, kind):
    least = ring_minimum_um(kit, kind)
    gilcap_guard_ring(kit, least, least, kind)
    with pytest.raises(LayoutError, match=f"minimum of {least} um"):
        gilcap_guard_ring(kit, least - 0.005, least, kind)
    with pytest.raises(LayoutError, match=f"minimum of {least} um"):
        gilcap_guard_ring(kit, least, least - 0.005, kind)


@pytest.mark.parametrize("kind", ["q", "P", "", None, 1, ["p"]])
def test_unknown_kind_fails(kit, kind):
    with pytest.raises(LayoutError, match='"p" or "n"'):
        gilcap_guard_ring(kit, 12.0, 8.0, kind)
    with pytest.raises(LayoutError, match='"p" or "n"'):
        render_guard_ring(kit, kind)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -float("inf"), "12", None, True])
def test_garbled_size_fails(kit, value):
    with pytest.raises(LayoutError, match="finite number"):
        gilcap_guard_ring(kit, value, 8.0)
    with pytest.raises(LayoutError, match="finite number"):
        gilcap_guard_ring(kit, 12.0, value)


def test_size_off_grid_fails(kit):
    with pytest.raises(LayoutError, match="grid"):
        gilcap_guard_ring(kit, 12.002, 8.0)


def test_kit_without_ring_data_fails(kit):
    raw = {key: value for key, value in kit.raw.items() if key != "guard_ring"}
    nokit = dataclasses.replace(kit, name="nokit", raw=raw)
    with pytest.raises(LayoutError, match="nokit has no"):
        gilcap_guard_ring(nokit, 12.0, 8.0)


@pytest.mark.parametrize("kind", KINDS)
def test_port_lies_on_the_first_metal(kit, kind, tmp_path):
    layout = written(gilcap_guard_ring(kit, *default_size(kit), kind), tmp_path / "ring.gds")
    metal = first_metal(kit)
    labels = top_labels(layout, kit)
    assert [(text, on) for text, on, _, _ in labels] == [(PORTS[kind], metal)]
    point = labels[0][2]
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    assert not (metal_region(layout, kit, metal) & probe).is_empty()

    pin = db.Region(layout.top_cell().shapes(layout.find_layer(*kit.pins[metal])))
    assert not pin.is_empty()
    assert (pin - metal_region(layout, kit, metal)).is_empty()
    assert not (pin & probe).is_empty()


@pytest.mark.parametrize("shape", ["default", "least", "long"])
def test_n_ring_well_covers_the_ring_with_its_enclosure(kit, shape, tmp_path):
    width, height = sizes(kit, "n")[shape]
    layout = written(gilcap_guard_ring(kit, width, height, "n"), tmp_path / "ring.gds")
    grow = kit.rule(WELL_ENCLOSURE[kit.tag])
    well = metal_region(layout, kit, kit.raw["guard_ring"]["well"])
    assert (region_um(layout, -grow, -grow, width + grow, height + grow) - well).is_empty()


def test_p_ring_draws_no_well(kit, tmp_path):
    layout = written(gilcap_guard_ring(kit, *default_size(kit), "p"), tmp_path / "ring.gds")
    assert metal_region(layout, kit, kit.raw["guard_ring"]["well"]).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_clearance_keeps_tap_and_metal_spacing(kit, kind, tmp_path):
    width, height = default_size(kit)
    layout = written(gilcap_guard_ring(kit, width, height, kind), tmp_path / "ring.gds")
    clearance = ring_clearance_um(kit, kind)
    band = ring_band_um(kit, kind)
    assert clearance >= kit.rule(TAP_SPACING[kit.tag])

    # a user's metal drawn on the clearance line keeps the metal spacing to the ring's own
    spacing = kit.rule(METAL_SPACING[kit.tag])
    inner = region_um(layout, band + clearance, band + clearance, width - band - clearance,
                      height - band - clearance)
    metal = metal_region(layout, kit, first_metal(kit)).merged()
    assert metal.separation_check(inner, round(spacing / layout.dbu)).is_empty()
    assert (metal & inner).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_schematic_has_the_one_port(kit, kind, tmp_path):
    name, ports, devices = parse_subckt(render_guard_ring(kit, kind))
    assert (name, ports, devices) == (CELLS[kind], [PORTS[kind]], [])
    layout = written(gilcap_guard_ring(kit, *default_size(kit), kind), tmp_path / "ring.gds")
    assert layout.top_cell().name == CELLS[kind]
    assert ports == [text for text, _, _, _ in top_labels(layout, kit)]


def test_given_name_reaches_layout_and_schematic(kit):
    assert gilcap_guard_ring(kit, 12.0, 8.0, "n", name="ring_a").name == "ring_a"
    assert parse_subckt(render_guard_ring(kit, "n", "ring_a"))[0] == "ring_a"


def test_both_rings_are_primitives(kit):
    names = [name for name, _, _ in primitives(kit)]
    assert {"gilcap_guard_ring", "gilcap_guard_ring_n"} <= set(names)


def test_sg13g2_bar_minimum_is_the_pcells_own():
    kit = load_kit("ihp-sg13g2")
    path = kit.root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    least = {float(params[key].removesuffix("u")) for key in ("ptap1_minLW", "ntap1_minLW")}
    assert least == {kit.raw["guard_ring"]["bar_min"]}


def test_sg13g2_contacts_too_close_across_a_joint_fail():
    kit = load_kit("ihp-sg13g2")
    raw = copy.deepcopy(kit.raw)
    raw["guard_ring"]["band"]["p"] = 1.0
    wide = dataclasses.replace(kit, raw=raw)
    # 1 um bars put their contacts 0.08 um in; a side bar of 0.98 um puts its own 0.07 um in, of 1.04 um 0.10
    with pytest.raises(LayoutError, match="Cnt.b"):
        gilcap_guard_ring(wide, 12.0, 2.98, "p")
    gilcap_guard_ring(wide, 12.0, 3.04, "p")


@pytest.mark.parametrize("kind", KINDS)
def test_every_tap_and_metal_piece_is_the_port_net(kit, kind, tmp_path):
    """The ring is one net: each polygon of tap and of first metal is on the net under the port label."""
    from gilcap.checks.rings import FlatArray, inner_point

    width, height = default_size(kit)
    layout = written(gilcap_guard_ring(kit, width, height, kind), tmp_path / "ring.gds")
    ring = FlatArray(kit, layout, layout.top_cell())
    (_, metal, point, _), = top_labels(layout, kit)
    port = ring.net(metal, point)
    assert port is not None
    for layer in (TAP[kit.tag], first_metal(kit)):
        pieces = list(ring.regions[layer].merged().each())
        assert pieces
        for piece in pieces:
            assert ring.net(layer, inner_point(piece)).cluster_id == port.cluster_id, layer


@pytest.mark.parametrize("kind", KINDS)
def test_greatest_size_passes_and_the_next_grid_step_fails(kit, kind):
    least = ring_minimum_um(kit, kind)
    gilcap_guard_ring(kit, MAX_SIDE_UM, least, kind)
    gilcap_guard_ring(kit, least, MAX_SIDE_UM, kind)
    past = MAX_SIDE_UM + 0.005
    with pytest.raises(LayoutError, match=f"width {past} um is over the maximum of 2000 um on {kit.name}"):
        gilcap_guard_ring(kit, past, least, kind)
    with pytest.raises(LayoutError, match=f"height {past} um is over the maximum of 2000 um on {kit.name}"):
        gilcap_guard_ring(kit, least, past, kind)


def test_the_shorter_side_of_an_n_ring_on_sky130_has_a_bound():
    sky130 = load_kit("sky130A")
    # Magic's nwell.4 fails an n ring of 610 x 610 um, whose well has its taps only at its edge
    gilcap_guard_ring(sky130, 300.0, MAX_SIDE_UM, "n")
    gilcap_guard_ring(sky130, MAX_SIDE_UM, 300.0, "n")
    gilcap_guard_ring(sky130, MAX_SIDE_UM, MAX_SIDE_UM, "p")
    for width, height in ((300.005, 300.005), (MAX_SIDE_UM, 300.005), (300.005, MAX_SIDE_UM)):
        with pytest.raises(LayoutError, match=f"kind 'n' of {width} x {height} um has its shorter side over "
                                              "the sky130A maximum of 300 um"):
            gilcap_guard_ring(sky130, width, height, "n")


def test_huge_ring_fails_with_its_bound(kit):
    # 1e7 um once ended in klayout's bare "Value out of range"
    with pytest.raises(LayoutError, match="over the maximum of 2000 um"):
        gilcap_guard_ring(kit, 1e7, 8.0)
