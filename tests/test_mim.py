import klayout.db as db
import pytest

from gilcap.layout import LayoutError, gilcap_mim_unit
from gilcap.netlist import render_mim_unit

from conftest import metal_region, parse_subckt, top_labels, written

# the dielectric layer that sets the capacitor's area
DIELECTRIC = {"sky130": "capm", "sg13g2": "MIM"}


def test_side_under_minimum_fails(kit):
    side = kit.mim["side_min_um"] - 0.01
    with pytest.raises(LayoutError, match="under the .* minimum"):
        gilcap_mim_unit(kit, side)


@pytest.mark.parametrize("side", ["4", float("nan"), None])
def test_garbled_side_fails(kit, side):
    with pytest.raises(LayoutError):
        gilcap_mim_unit(kit, side)


def test_minimum_side_is_drawn(kit):
    gilcap_mim_unit(kit, kit.mim["side_min_um"])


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
