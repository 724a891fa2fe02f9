import dataclasses
import json

import klayout.db as db
import pytest

from gilcap.build import primitives
from gilcap.layout import LayoutError, gilcap_diffpair
from gilcap.layout.common import GRID_UM
from gilcap.layout.diffpair import PORTS, check_params, pair_row, pair_units
from gilcap.layout.mos_row import MAX_ROW_GATES
from gilcap.netlist import render_diffpair

from conftest import DEVICE_LAYERS, RowNets, metal_region, parse_subckt, ptap_ring, top_labels, written


def defaults(kit):
    pair = kit.primitives["diffpair"]
    return pair["w"], pair["l"], pair["fingers"]


def least(kit):
    """The narrowest, shortest pair the kit allows."""
    nmos = kit.raw["nmos"]
    return 4 * nmos["w_min"], nmos["l_min"], 4


@pytest.fixture(params=["default", "least"])
def drawn(kit, request, tmp_path):
    params = defaults(kit) if request.param == "default" else least(kit)
    layout = written(gilcap_diffpair(kit, *params), tmp_path / "pair.gds")
    return params, layout


@pytest.mark.parametrize("fingers", [0, 2, 6, 10, -4, 4.0, "8", True, None])
def test_fingers_not_a_multiple_of_4_fail(kit, fingers):
    w, l, _ = defaults(kit)
    with pytest.raises(LayoutError, match="fingers"):
        check_params(kit, w, l, fingers)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("value", [-1.0, 0.0, float("nan"), float("inf"), "16", None, True])
def test_garbled_size_fails(kit, which, value):
    params = list(defaults(kit))
    params[which] = value
    with pytest.raises(LayoutError, match="positive|finite number"):
        check_params(kit, *params)


def test_length_limits_and_grid(kit):
    w, _, fingers = defaults(kit)
    nmos = kit.raw["nmos"]
    check_params(kit, w, nmos["l_min"], fingers)
    check_params(kit, w, nmos["l_max"], fingers)
    with pytest.raises(LayoutError, match="under the"):
        check_params(kit, w, nmos["l_min"] - 0.005, fingers)
    with pytest.raises(LayoutError, match="over the"):
        check_params(kit, w, nmos["l_max"] + 0.005, fingers)
    with pytest.raises(LayoutError, match="grid"):
        check_params(kit, w, 1.002, fingers)


def test_finger_limits(kit):
    _, l, _ = defaults(kit)
    nmos = kit.raw["nmos"]
    check_params(kit, 4 * nmos["w_min"], l, 4)
    check_params(kit, 4 * nmos["w_max"], l, 4)
    with pytest.raises(LayoutError, match="a finger, under"):
        check_params(kit, 4 * nmos["w_min"] - 0.02, l, 4)
    with pytest.raises(LayoutError, match="a finger, over"):
        check_params(kit, 4 * nmos["w_max"] + 0.02, l, 4)
    with pytest.raises(LayoutError, match="grid"):
        check_params(kit, 8.004, l, 4)


def test_sg13g2_narrow_finger_off_10nm_fails():
    from gilcap.kits import load_kit

    kit = load_kit("ihp-sg13g2")
    check_params(kit, 1.16, 0.13, 4)
    with pytest.raises(LayoutError, match="0.01 um grid"):
        check_params(kit, 1.18, 0.13, 4)


def test_unit_order_is_common_centroid():
    assert pair_units(4) == ("A", "B", "B", "A")
    assert pair_units(12) == ("A", "B", "B", "A") * 3
    for fingers in (4, 8, 12, 16):
        units = pair_units(fingers)
        assert units == units[::-1]
        assert units.count("A") == units.count("B") == fingers // 2


def test_schematic_instances_and_nets(kit):
    w, l, fingers = defaults(kit)
    name, ports, devices = parse_subckt(render_diffpair(kit, w, l, fingers))
    assert name == "gilcap_diffpair"
    assert ports == list(PORTS)
    assert render_diffpair(kit, w, l, fingers).splitlines()[0].endswith(
        "rendered by gilcap.netlist from gilcap_diffpair.spice.j2")

    expected = {f"XA{finger}": ["OUTP", "INP", "TAIL", "VSS"] for finger in range(fingers)}
    expected.update({f"XB{finger}": ["OUTN", "INN", "TAIL", "VSS"] for finger in range(fingers)})
    expected.update({"XD0": ["TAIL", "VSS", "TAIL", "VSS"], "XD1": ["TAIL", "VSS", "TAIL", "VSS"]})
    assert {instance: nodes for instance, nodes, _, _ in devices} == expected
    assert len(devices) == len(expected)
    finger = f"{w / fingers:g}" + ("u" if kit.tag == "sg13g2" else "")
    for instance, _, model, params in devices:
        assert model == kit.devices["nmos"], instance
        assert params == {"w": finger, "l": f"{l:g}" + ("u" if kit.tag == "sg13g2" else "")}, instance


def test_schematic_refuses_bad_sizes(kit):
    w, l, _ = defaults(kit)
    with pytest.raises(LayoutError, match="multiple of 4"):
        render_diffpair(kit, w, l, 6)


def test_ports_lie_on_metal_in_schematic_order(kit, drawn):
    params, layout = drawn
    labels = top_labels(layout, kit)
    _, ports, _ = parse_subckt(render_diffpair(kit, *params))
    assert [text for text, _, _, _ in labels] == ports == list(PORTS)
    for text, metal, point, _ in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal_region(layout, kit, metal) & probe).is_empty(), f"{text} is off {metal}"


def test_drawn_fingers_by_net(kit, drawn):
    (w, l, fingers), layout = drawn
    gates = RowNets(kit, layout).gates
    sides = {"A": ("INP", {"OUTP", "TAIL"}), "B": ("INN", {"OUTN", "TAIL"}), "D": ("VSS", {"TAIL"})}
    assert [(gate, nets) for _, gate, nets in gates] == [sides[device] for device in pair_row(fingers).devices]
    assert len(gates) == 2 * fingers + 2


def test_each_side_centroid_is_the_row_centre(kit, drawn):
    (w, l, fingers), layout = drawn
    gates = RowNets(kit, layout).gates
    centre = (gates[0][0] + gates[-1][0]) / 2
    for net in ("INP", "INN"):
        xs = [x for x, gate, _ in gates if gate == net]
        assert len(xs) == fingers
        assert sum(xs) / len(xs) == pytest.approx(centre, abs=0.002), net


def test_guard_ring_is_closed_round_the_row_on_vss(kit, drawn):
    _, layout = drawn
    nets = RowNets(kit, layout)
    ring = list(ptap_ring(layout, kit).each())
    assert len(ring) == 1 and ring[0].holes() == 1
    hole = db.Region(db.Polygon(list(ring[0].each_point_hole(0))))
    row = nets.regions[DEVICE_LAYERS[kit.tag][0]].merged().interacting(nets.channels)
    assert not row.is_empty()
    assert (nets.channels - hole).is_empty() and (row - hole).is_empty()
    tap = kit.raw["stack"]["ptap"]["tap"]
    point = ring[0].bbox().p1 + db.Vector(1, 1)
    assert nets.name(tap, point) == "VSS"


@pytest.mark.parametrize("params", [(6.0, 0.5, 12), (4.0, 0.35, 8)])
def test_other_sizes_keep_the_order(kit, params, tmp_path):
    layout = written(gilcap_diffpair(kit, *params), tmp_path / "pair.gds")
    gates = RowNets(kit, layout).gates
    assert [gate for _, gate, _ in gates] == list(pair_row(params[2]).gates)


def test_pair_is_a_primitive(kit):
    assert "gilcap_diffpair" in [name for name, _, _ in primitives(kit)]
    check_params(kit, *defaults(kit))


def test_kit_without_nmos_limits_fails(kit):
    raw = {key: value for key, value in kit.raw.items() if key != "nmos"}
    nokit = dataclasses.replace(kit, name="nokit", raw=raw)
    with pytest.raises(LayoutError, match=r"nokit has no \[nmos\] table"):
        check_params(nokit, *defaults(kit))


def test_sg13g2_nmos_limits_are_the_pcells_own():
    from gilcap.kits import load_kit

    kit = load_kit("ihp-sg13g2")
    path = kit.root / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    params = json.loads(path.read_text())["techParams"]
    pcell = {key: float(params[f"nmos_{name}"].removesuffix("u"))
             for key, name in (("l_min", "minL"), ("l_max", "maxL"), ("w_min", "minW"), ("w_max", "maxW"))}
    assert pcell == {key: kit.raw["nmos"][key] for key in pcell}


def test_widest_finger_passes_and_the_next_grid_step_fails(kit):
    _, l, _ = defaults(kit)
    widest = kit.raw["nmos"]["w_max"]
    gilcap_diffpair(kit, 4 * widest, l, 4)
    with pytest.raises(LayoutError, match=f"a finger, over the {kit.name} maximum of {widest} um"):
        check_params(kit, 4 * round(widest + GRID_UM, 6), l, 4)


def test_most_fingers_pass_and_one_more_fails(kit):
    _, l, _ = defaults(kit)
    most = MAX_ROW_GATES // 2
    gilcap_diffpair(kit, float(most), l, most)
    with pytest.raises(LayoutError, match=f"fingers {most + 1} is over the maximum of {most} on {kit.name}"):
        check_params(kit, float(most + 1), l, most + 1)
    with pytest.raises(LayoutError, match=f"fingers {most + 1} is over the maximum"):
        render_diffpair(kit, float(most + 1), l, most + 1)
