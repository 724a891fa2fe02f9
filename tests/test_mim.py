import klayout.db as db
import pytest

from gilcap.kits import load_kit
from gilcap.layout import LayoutError, gilcap_mim_unit
from gilcap.layout.mim import minimum_side
from gilcap.netlist import render_mim_unit

from conftest import metal_region, parse_subckt, top_labels, written

# the dielectric layer that sets the capacitor's area
DIELECTRIC = {"sky130": "capm", "sg13g2": "MIM"}


def test_side_under_minimum_fails(kit):
    side = minimum_side(kit) - 0.005
    with pytest.raises(LayoutError, match="under the .* minimum"):
        gilcap_mim_unit(kit, side)


@pytest.mark.parametrize("side", ["4", float("nan"), float("inf"), None, True])
def test_garbled_side_fails(kit, side):
    with pytest.raises(LayoutError):
        gilcap_mim_unit(kit, side)


def test_minimum_side_is_drawn(kit):
    gilcap_mim_unit(kit, minimum_side(kit))


def test_sg13g2_minimum_side_from_the_rules():
    # The PCell accepts 1.14 um, but 1.14 um squared is 1.2996 um2, under MIM.f's 1.30 um2, and its
    # TopMetal1 covers only its Vmim array, 1.26 um wide with one via, under TM1.a's 1.64 um. Two vias a
    # row need 2 x 0.42 + 0.84 + 2 x 0.36 = 2.40 um of MIM.
    kit = load_kit("ihp-sg13g2")
    assert kit.mim["side_min_um"] == 1.14
    assert minimum_side(kit) == 2.40
    for side in (1.14, 1.6, 2.395):
        with pytest.raises(LayoutError, match="under the ihp-sg13g2 minimum of 2.4 um"):
            gilcap_mim_unit(kit, side)
    layout = gilcap_mim_unit(kit, 2.40).layout()
    top = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layer("TopMetal1")))).merged()
    assert top.bbox().width() * layout.dbu >= kit.rule("TM1.a") - 1e-9
    assert top.bbox().height() * layout.dbu >= kit.rule("TM1.a") - 1e-9


@pytest.mark.parametrize("side", [3.0, 7.5])
def test_drawn_area_is_side_squared(kit, side, tmp_path):
    layout = written(gilcap_mim_unit(kit, side), tmp_path / "unit.gds")
    dielectric = metal_region(layout, kit, DIELECTRIC[kit.tag]).merged()
    assert dielectric.count() == 1
    area_um2 = dielectric.area() * layout.dbu ** 2
    assert area_um2 == pytest.approx(side * side, abs=1e-6)


def test_ports_lie_on_their_metal(kit, tmp_path):
    layout = written(gilcap_mim_unit(kit, 5.0), tmp_path / "unit.gds")
    labels = top_labels(layout, kit)
    assert [(text, metal) for text, metal, _, _ in labels] == [
        ("TOP", kit.mim["top"]), ("BOT", kit.mim["bottom"])]
    for text, metal, point, _ in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal_region(layout, kit, metal) & probe).is_empty(), f"{text} is off {metal}"


def test_schematic_names_the_kit_device(kit, tmp_path):
    name, ports, devices = parse_subckt(render_mim_unit(kit, 5.0))
    layout = written(gilcap_mim_unit(kit, 5.0), tmp_path / "unit.gds")
    assert name == "gilcap_mim_unit"
    assert ports == [text for text, _, _, _ in top_labels(layout, kit)]
    assert len(devices) == 1
    instance, nodes, model, params = devices[0]
    assert model == kit.devices["mim"]
    # top plate first
    assert nodes == ["TOP", "BOT"]
    assert set(params) == {"w", "l"}


def test_greatest_side_passes_and_the_next_grid_step_fails(kit):
    greatest = kit.mim["side_max_um"]
    gilcap_mim_unit(kit, greatest)
    past = round(greatest + 0.005, 6)
    with pytest.raises(LayoutError, match=f"side {past} um is over the {kit.name} maximum of {greatest} um"):
        gilcap_mim_unit(kit, past)
    with pytest.raises(LayoutError, match=f"side {past} um is over the {kit.name} maximum of {greatest} um"):
        render_mim_unit(kit, past)


def test_sg13g2_greatest_side_holds_the_pcells_largest_capacitance():
    # the capacitance of a cmim as the kit's PCell library works it out, leff x weff x caspec plus the
    # perimeter's 2 (leff + weff) x cpspec, with leff and weff the side plus lwd
    import json

    kit = load_kit("ihp-sg13g2")
    path = kit.root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

    def value(key):
        text = params[key]
        return float(text[:-1]) * scale[text[-1]]

    def capacitance(side_um):
        effective = side_um + value("cmim_lwd") * 1e6
        return effective ** 2 * value("cmim_caspec") * 1e-12 + 4 * effective * value("cmim_cpspec") * 1e-6

    greatest = kit.mim["side_max_um"]
    assert capacitance(greatest) <= value("cmim_maxC") < capacitance(greatest + 0.005)
