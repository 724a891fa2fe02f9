import klayout.db as db
import pytest

from gilcap.layout import LayoutError, gilcap_switch
from gilcap.layout.switch import PORTS, check_params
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
