import klayout.db as db
import pytest

from gilcap.kits import load_kit
from gilcap.layout import LayoutError, gilcap_switch
from gilcap.layout.common import GRID_UM
from gilcap.layout.switch import MAX_FINGERS, PORTS, check_params
from gilcap.netlist import render_switch

from conftest import metal_region, parse_subckt, top_labels, written


def defaults(kit):
    switch = kit.primitives["switch"]
    return switch["wn"], switch["wp"], switch["l"], switch["fingers"]


@pytest.mark.parametrize("which", [0, 1, 2])
def test_negative_size_fails(kit, which):
    params = list(defaults(kit))
    params[which] = -params[which]
    with pytest.raises(LayoutError, match="positive"):
        check_params(kit, *params)


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan"), "4", None, True])
def test_garbled_size_fails_with_a_clear_error(kit, which, value):
    # an infinite width once raised a bare OverflowError from the finger arithmetic
    params = list(defaults(kit))
    params[which] = value
    with pytest.raises(LayoutError, match="finite number"):
        check_params(kit, *params)
    with pytest.raises(LayoutError, match="finite number"):
        gilcap_switch(kit, *params)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", True])
def test_bad_finger_count_fails(kit, fingers):
    wn, wp, l, _ = defaults(kit)
    with pytest.raises(LayoutError, match="fingers"):
        check_params(kit, wn, wp, l, fingers)


def test_length_under_minimum_fails(kit):
    wn, wp, _, fingers = defaults(kit)
    with pytest.raises(LayoutError, match="under the"):
        check_params(kit, wn, wp, kit.switch["l_min"] - 0.005, fingers)


def test_finger_just_under_minimum_fails_and_at_minimum_passes(kit):
    _, _, l, _ = defaults(kit)
    w_min = kit.switch["w_min"]
    check_params(kit, 2 * w_min, 2 * w_min, l, 2)
    with pytest.raises(LayoutError, match="a finger"):
        check_params(kit, 2 * w_min - 0.01, 2 * w_min, l, 2)
    with pytest.raises(LayoutError, match="a finger"):
        check_params(kit, 2 * w_min, 2 * w_min - 0.01, l, 2)


def test_schematic_names_the_kit_devices(kit):
    name, ports, devices = parse_subckt(render_switch(kit, *defaults(kit)))
    wn, wp, l, fingers = defaults(kit)
    assert name == "gilcap_switch"
    assert ports == list(PORTS)
    models = {instance: model for instance, _, model, _ in devices}
    expected = {f"XN{finger}": kit.switch["nmos"] for finger in range(fingers)}
    expected.update({f"XP{finger}": kit.switch["pmos"] for finger in range(fingers)})
    expected.update({"XNI": kit.devices["nmos"], "XPI": kit.devices["pmos"]})
    assert models == expected
    for instance, nodes, model, params in devices:
        assert len(nodes) == 4 and set(params) == {"w", "l"}, instance
        assert "m" not in params


def test_ports_lie_on_metal_in_schematic_order(kit, tmp_path):
    layout = written(gilcap_switch(kit, *defaults(kit)), tmp_path / "switch.gds")
    labels = top_labels(layout, kit)
    _, ports, _ = parse_subckt(render_switch(kit, *defaults(kit)))
    assert [text for text, _, _, _ in labels] == ports
    for text, metal, point, _ in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal_region(layout, kit, metal) & probe).is_empty(), f"{text} is off {metal}"


def test_sg13g2_finger_limits_of_the_pcells():
    from gilcap.kits import load_kit

    kit = load_kit("ihp-sg13g2")
    check_params(kit, 10.0, 10.0, 0.13, 1)
    with pytest.raises(LayoutError, match="maximum"):
        check_params(kit, 10.01, 10.0, 0.13, 1)
    check_params(kit, 0.29, 0.29, 0.13, 1)
    with pytest.raises(LayoutError, match="grid"):
        check_params(kit, 0.295, 0.3, 0.13, 1)


def test_sg13g2_finger_maximum_is_the_pcells_own():
    import json

    from gilcap.kits import load_kit

    kit = load_kit("ihp-sg13g2")
    path = kit.root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    widest = {float(params[key].removesuffix("u")) for key in ("nmos_maxW", "pmos_maxW")}
    assert widest == {kit.switch["w_max"]}


def test_widest_finger_passes_and_the_next_grid_step_fails(kit):
    _, _, l, _ = defaults(kit)
    widest = kit.switch["w_max"]
    gilcap_switch(kit, 2 * widest, 2 * widest, l, 2)
    past = 2 * round(widest + GRID_UM, 6)
    for wn, wp in ((past, 2 * widest), (2 * widest, past)):
        with pytest.raises(LayoutError, match=f"over the {kit.name} maximum of {widest} um"):
            check_params(kit, wn, wp, l, 2)


def test_sky130_finger_past_the_reach_of_the_taps_fails():
    # 16 um fingers drew a switch that failed Magic's LU.2 and LU.3
    kit = load_kit("sky130A")
    with pytest.raises(LayoutError, match="16 um a finger, over the sky130A maximum of 14.0 um"):
        gilcap_switch(kit, 64.0, 8.0, 0.35, 4)


def test_longest_gate_passes_and_the_next_grid_step_fails(kit):
    wn, wp, _, fingers = defaults(kit)
    longest = kit.switch["l_max"]
    gilcap_switch(kit, wn, wp, longest, fingers)
    with pytest.raises(LayoutError, match=f"l {longest + GRID_UM} um is over the {kit.name} maximum of {longest} um"):
        check_params(kit, wn, wp, round(longest + GRID_UM, 6), fingers)
    with pytest.raises(LayoutError, match=f"over the {kit.name} maximum"):
        gilcap_switch(kit, 4.0, 8.0, 1e6, 4)


# gate lengths that the layout once drew on the grid while the schematic kept them
OFF_GRID = {"sky130": 0.352, "sg13g2": 0.1301}


def test_length_off_the_grid_fails_in_layout_and_schematic(kit):
    wn, wp, _, fingers = defaults(kit)
    l = OFF_GRID[kit.tag]
    with pytest.raises(LayoutError, match=f"switch l {l} um is off the 0.005 um grid"):
        gilcap_switch(kit, wn, wp, l, fingers)
    with pytest.raises(LayoutError, match=f"switch l {l} um is off the 0.005 um grid"):
        render_switch(kit, wn, wp, l, fingers)


def test_most_fingers_pass_and_one_more_fails(kit):
    _, _, l, _ = defaults(kit)
    gilcap_switch(kit, float(MAX_FINGERS), float(MAX_FINGERS), l, MAX_FINGERS)
    more = MAX_FINGERS + 1
    with pytest.raises(LayoutError, match=f"fingers {more} is over the maximum of {MAX_FINGERS} on {kit.name}"):
        check_params(kit, float(more), float(more), l, more)
