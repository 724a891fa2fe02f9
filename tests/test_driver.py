import os
import re
import subprocess

import klayout.db as db
import pytest

from gilcap.build import primitives, sizes
from gilcap.kits import KitError, load_kit
from gilcap.layout import LayoutError, gilcap_driver
from gilcap.layout.common import GRID_UM
from gilcap.layout.driver import PORTS, check_params
from gilcap.layout.switch import MAX_FINGERS
from gilcap.netlist import render_driver

from conftest import metal_region, parse_subckt, top_labels, written


def defaults(kit):
    driver = kit.primitives["driver"]
    return driver["wn"], driver["wp"], driver["wl"], driver["l"], driver["fingers"]


def least(kit):
    switch = kit.switch
    return switch["w_min"], switch["w_min"], switch["inverter_wn"], switch["l_min"], 1


@pytest.mark.parametrize("which", [0, 1, 2, 3])
@pytest.mark.parametrize("sign", [-1, 0])
def test_negative_or_zero_size_fails(kit, which, sign):
    params = list(defaults(kit))
    params[which] = sign * params[which]
    with pytest.raises(LayoutError, match="positive"):
        check_params(kit, *params)


@pytest.mark.parametrize("which", [0, 1, 2, 3])
@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan"), "4", None, True])
def test_garbled_size_fails_with_a_clear_error(kit, which, value):
    params = list(defaults(kit))
    params[which] = value
    with pytest.raises(LayoutError, match="finite number"):
        check_params(kit, *params)
    with pytest.raises(LayoutError, match="finite number"):
        gilcap_driver(kit, *params)
    with pytest.raises(LayoutError, match="finite number"):
        render_driver(kit, *params)


@pytest.mark.parametrize("fingers", [0, -1, 1.5, "2", True, None])
def test_bad_finger_count_fails(kit, fingers):
    wn, wp, wl, l, _ = defaults(kit)
    with pytest.raises(LayoutError, match="fingers"):
        check_params(kit, wn, wp, wl, l, fingers)


def test_kit_nokit_fails():
    with pytest.raises(KitError):
        load_kit("nokit")


def test_length_just_under_minimum_fails(kit):
    wn, wp, wl, _, fingers = defaults(kit)
    check_params(kit, wn, wp, wl, kit.switch["l_min"], fingers)
    with pytest.raises(LayoutError, match="under the"):
        check_params(kit, wn, wp, wl, kit.switch["l_min"] - 0.005, fingers)


@pytest.mark.parametrize("which", [0, 1, 2])
def test_finger_just_under_minimum_fails(kit, which):
    params = list(least(kit))
    check_params(kit, *params)
    params[which] = round(params[which] - 0.01, 6)
    with pytest.raises(LayoutError, match="a finger"):
        check_params(kit, *params)


def test_sg13g2_finger_limits_of_the_pcells():
    kit = load_kit("ihp-sg13g2")
    check_params(kit, 10.0, 10.0, 10.0, 0.13, 1)
    with pytest.raises(LayoutError, match="maximum"):
        check_params(kit, 10.0, 10.01, 10.0, 0.13, 1)
    with pytest.raises(LayoutError, match="grid"):
        check_params(kit, 0.295, 0.3, 0.3, 0.13, 1)


def test_schematic_instances(kit):
    wn, wp, wl, l, fingers = defaults(kit)
    name, ports, devices = parse_subckt(render_driver(kit, *defaults(kit)))
    assert name == "gilcap_driver"
    assert ports == list(PORTS)
    models = {instance: model for instance, _, model, _ in devices}
    logic = ["XHN", "XHP", "XAN1", "XAN2", "XAP1", "XAP2", "XON", "XOP", "XRN1", "XRN2", "XRP1", "XRP2",
             "XLN1", "XLN2", "XLP1", "XLP2", "XBN", "XBP"]
    expected = {instance: kit.devices["nmos" if "N" in instance[1:] else "pmos"] for instance in logic}
    for finger in range(fingers):
        expected.update({f"XTN{finger}": kit.driver["nmos"], f"XTP{finger}": kit.driver["pmos"],
                         f"XL{finger}": kit.devices["nmos"]})
    assert models == expected
    for instance, nodes, model, params in devices:
        assert len(nodes) == 4 and set(params) == {"w", "l"}, instance
        assert "m" not in params
    widths = {instance: float(params["w"].rstrip("u")) for instance, _, _, params in devices}
    assert sum(widths[f"XTN{finger}"] for finger in range(fingers)) == pytest.approx(wn)
    assert sum(widths[f"XTP{finger}"] for finger in range(fingers)) == pytest.approx(wp)
    assert sum(widths[f"XL{finger}"] for finger in range(fingers)) == pytest.approx(wl)


@pytest.mark.parametrize("size", ["default", "least"])
def test_ports_lie_on_metal_in_schematic_order(kit, size, tmp_path):
    params = defaults(kit) if size == "default" else least(kit)
    layout = written(gilcap_driver(kit, *params), tmp_path / "driver.gds")
    labels = top_labels(layout, kit)
    assert [text for text, _, _, _ in labels] == list(PORTS)
    for text, metal, point, _ in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal_region(layout, kit, metal) & probe).is_empty(), f"{text} is off {metal}"


def test_driver_is_built_at_its_default_and_both_ends(kit):
    names = [name for name, _, _ in primitives(kit) + sizes(kit)]
    assert {"gilcap_driver", "gilcap_driver_min", "gilcap_driver_256"} <= set(names)


def _logic_deck(kit, cells):
    """OUT of four drivers, one for each D and HOLD, each on 1 MOhm to mid-supply, with VREF at VDD."""
    lines = [f"* gilcap_driver logic at tt", f".lib {kit.root}/libs.tech/combined/sky130.lib.spice tt", cells,
             "vsupply vdd 0 1.8", "vmid mid 0 0.9"]
    for d in (0, 1):
        for hold in (0, 1):
            case = f"{d}{hold}"
            lines += [f"x{case} out{case} d{case} hold{case} vdd vdd 0 gilcap_driver",
                      f"vd{case} d{case} 0 {1.8 * d}", f"vh{case} hold{case} 0 {1.8 * hold}",
                      f"r{case} out{case} mid 1meg"]
    lines += [".control", "op"]
    for d in (0, 1):
        for hold in (0, 1):
            case = f"{d}{hold}"
            lines += [f"let out_{case} = v(out{case})",
                      f"let both_{case} = v(x{case}.en_ref) * v(x{case}.en_low)",
                      f"print out_{case} both_{case}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_schematic_logic_at_tt(tmp_path):
    # OUT follows VREF only with D high and HOLD low, and the pair never enables both paths
    kit = load_kit("sky130A")
    (tmp_path / "logic.sp").write_text(_logic_deck(kit, render_driver(kit, *defaults(kit))))
    done = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?m)^Error", log), log
    values = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    assert set(values) == {f"{kind}_{d}{hold}" for kind in ("out", "both") for d in (0, 1) for hold in (0, 1)}
    assert values["out_10"] > 1.75
    for case in ("00", "01", "11"):
        assert values[f"out_{case}"] < 0.05, case
    for case in ("00", "01", "10", "11"):
        assert values[f"both_{case}"] < 0.01, case


@pytest.mark.parametrize("which", [0, 1, 2])
def test_widest_finger_passes_and_the_next_grid_step_fails(kit, which):
    _, _, _, l, _ = defaults(kit)
    widest = kit.switch["w_max"]
    params = [2 * widest, 2 * widest, 2 * widest, l, 2]
    gilcap_driver(kit, *params)
    params[which] = 2 * round(widest + GRID_UM, 6)
    with pytest.raises(LayoutError, match=f"over the {kit.name} maximum of {widest} um"):
        check_params(kit, *params)


def test_sky130_finger_past_the_reach_of_the_taps_fails():
    # 16 um fingers drew a driver that failed Magic's LU.2 and LU.3
    kit = load_kit("sky130A")
    with pytest.raises(LayoutError, match="16 um a finger, over the sky130A maximum of 14.0 um"):
        gilcap_driver(kit, 32.0, 32.0, 32.0, 0.35, 2)


def test_longest_gate_passes_and_the_next_grid_step_fails(kit):
    wn, wp, wl, _, fingers = defaults(kit)
    longest = kit.switch["l_max"]
    gilcap_driver(kit, wn, wp, wl, longest, fingers)
    with pytest.raises(LayoutError, match=f"l {longest + GRID_UM} um is over the {kit.name} maximum of {longest} um"):
        check_params(kit, wn, wp, wl, round(longest + GRID_UM, 6), fingers)


def test_huge_length_fails_at_once(kit):
    # l = 1e6 was still drawing after 120 s before this bound
    with pytest.raises(LayoutError, match=f"over the {kit.name} maximum"):
        gilcap_driver(kit, 4.0, 8.0, 1.0, 1e6, 2)


# gate lengths that the layout once drew on the grid while the schematic kept them
OFF_GRID = {"sky130": 0.352, "sg13g2": 0.1301}


def test_length_off_the_grid_fails_in_layout_and_schematic(kit):
    wn, wp, wl, _, fingers = defaults(kit)
    l = OFF_GRID[kit.tag]
    with pytest.raises(LayoutError, match=f"driver l {l} um is off the 0.005 um grid"):
        gilcap_driver(kit, wn, wp, wl, l, fingers)
    with pytest.raises(LayoutError, match=f"driver l {l} um is off the 0.005 um grid"):
        render_driver(kit, wn, wp, wl, l, fingers)


def test_most_fingers_pass_and_one_more_fails(kit):
    _, _, _, l, _ = defaults(kit)
    width = float(MAX_FINGERS)
    gilcap_driver(kit, width, width, width, l, MAX_FINGERS)
    more = MAX_FINGERS + 1
    with pytest.raises(LayoutError, match=f"fingers {more} is over the maximum of {MAX_FINGERS} on {kit.name}"):
        check_params(kit, float(more), float(more), float(more), l, more)
