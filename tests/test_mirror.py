import klayout.db as db
import pytest

from gilcap.build import primitives
from gilcap.layout import LayoutError, gilcap_mirror
from gilcap.layout.common import GRID_UM
from gilcap.layout.mirror import MAX_RATIO, PORTS, check_params, mirror_row, mirror_units
from gilcap.layout.mos_row import MAX_ROW_GATES
from gilcap.netlist import render_mirror

from conftest import DEVICE_LAYERS, RowNets, metal_region, parse_subckt, ptap_ring, top_labels, written


def defaults(kit):
    mirror = kit.primitives["mirror"]
    return mirror["w"], mirror["l"], mirror["ratio"], mirror["fingers"]


def least(kit):
    """The narrowest, shortest mirror the kit allows, at ratio 1."""
    nmos = kit.raw["nmos"]
    return 4 * nmos["w_min"], nmos["l_min"], 1, 4


@pytest.fixture(params=["default", "least", "wide"])
def drawn(kit, request, tmp_path):
    params = {"default": defaults(kit), "least": least(kit), "wide": (3.0, 0.5, 4, 6)}[request.param]
    layout = written(gilcap_mirror(kit, *params), tmp_path / "mirror.gds")
    return params, layout


@pytest.mark.parametrize("fingers", [0, 1, 3, 5, -2, 2.0, "2", True, None])
def test_odd_or_garbled_fingers_fail(kit, fingers):
    w, l, ratio, _ = defaults(kit)
    with pytest.raises(LayoutError, match="fingers"):
        check_params(kit, w, l, ratio, fingers)


@pytest.mark.parametrize("ratio", [0, -1, 1.5, 2.0, True, "2", None])
def test_bad_ratio_fails(kit, ratio):
    w, l, _, fingers = defaults(kit)
    with pytest.raises(LayoutError, match="ratio must be a whole number"):
        check_params(kit, w, l, ratio, fingers)


@pytest.mark.parametrize("ratio, fingers", [(1, 2), (3, 2), (5, 6)])
def test_odd_units_on_both_devices_fail(kit, ratio, fingers):
    w, l, _, _ = defaults(kit)
    with pytest.raises(LayoutError, match="symmetric"):
        check_params(kit, w / 2 * fingers, l, ratio, fingers)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("value", [-1.0, 0.0, float("nan"), float("inf"), "4", None, True])
def test_garbled_size_fails(kit, which, value):
    params = list(defaults(kit))
    params[which] = value
    with pytest.raises(LayoutError, match="positive|finite number"):
        check_params(kit, *params)


def test_size_limits(kit):
    w, l, ratio, fingers = defaults(kit)
    nmos = kit.raw["nmos"]
    check_params(kit, fingers * nmos["w_min"], nmos["l_min"], ratio, fingers)
    with pytest.raises(LayoutError, match="under the"):
        check_params(kit, w, nmos["l_min"] - 0.005, ratio, fingers)
    with pytest.raises(LayoutError, match="a finger, under"):
        check_params(kit, fingers * nmos["w_min"] - 0.01, l, ratio, fingers)
    with pytest.raises(LayoutError, match="a finger, over"):
        check_params(kit, fingers * nmos["w_max"] + 0.01, l, ratio, fingers)


# every order that check_params allows, up to 8 fingers and a ratio of 8
ORDERS = [(ratio, fingers) for ratio in (1, 2, 3, 4, 7, 8) for fingers in (2, 4, 6, 8)
          if not ((fingers // 2) % 2 and ratio % 2)]


@pytest.mark.parametrize("ratio, fingers", ORDERS)
def test_input_units_sit_symmetric_and_spread(ratio, fingers):
    units = mirror_units(fingers, ratio)
    assert units == units[::-1]
    assert units.count("A") == fingers // 2
    assert units.count("B") == ratio * fingers // 2
    slots = [index for index, unit in enumerate(units) if unit == "A"]
    # evenly spread: no two input units closer than the output units allow
    assert all(b - a >= ratio for a, b in zip(slots, slots[1:]))


def test_default_order():
    assert mirror_units(2, 2) == ("B", "A", "B")
    assert mirror_units(4, 1) == ("B", "A", "A", "B")
    assert mirror_units(4, 3) == ("B", "B", "A", "B", "B", "A", "B", "B")


def test_schematic_instances_and_nets(kit):
    w, l, ratio, fingers = defaults(kit)
    text = render_mirror(kit, w, l, ratio, fingers)
    name, ports, devices = parse_subckt(text)
    assert name == "gilcap_mirror"
    assert ports == list(PORTS)
    assert text.splitlines()[0].endswith("rendered by gilcap.netlist from gilcap_mirror.spice.j2")

    expected = {f"XA{finger}": ["IN", "IN", "VSS", "VSS"] for finger in range(fingers)}
    expected.update({f"XB{finger}": ["OUT", "IN", "VSS", "VSS"] for finger in range(ratio * fingers)})
    expected.update({"XD0": ["VSS"] * 4, "XD1": ["VSS"] * 4})
    assert {instance: nodes for instance, nodes, _, _ in devices} == expected
    assert len(devices) == len(expected)
    unit = "u" if kit.tag == "sg13g2" else ""
    for instance, _, model, params in devices:
        assert model == kit.devices["nmos"], instance
        assert params == {"w": f"{w / fingers:g}{unit}", "l": f"{l:g}{unit}"}, instance


def test_schematic_refuses_bad_sizes(kit):
    w, l, _, fingers = defaults(kit)
    with pytest.raises(LayoutError, match="ratio"):
        render_mirror(kit, w, l, 0, fingers)


def test_ports_lie_on_metal_in_schematic_order(kit, drawn):
    params, layout = drawn
    labels = top_labels(layout, kit)
    _, ports, _ = parse_subckt(render_mirror(kit, *params))
    assert [text for text, _, _, _ in labels] == ports == list(PORTS)
    for text, metal, point, _ in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (metal_region(layout, kit, metal) & probe).is_empty(), f"{text} is off {metal}"


def test_drawn_fingers_by_net(kit, drawn):
    (w, l, ratio, fingers), layout = drawn
    gates = RowNets(kit, layout).gates
    sides = {"A": ("IN", {"IN", "VSS"}), "B": ("IN", {"OUT", "VSS"}), "D": ("VSS", {"VSS"})}
    assert [(gate, nets) for _, gate, nets in gates] == [sides[device] for device in
                                                        mirror_row(fingers, ratio).devices]
    assert len(gates) == (1 + ratio) * fingers + 2


def test_input_centroid_is_the_row_centre(kit, drawn):
    (w, l, ratio, fingers), layout = drawn
    gates = RowNets(kit, layout).gates
    centre = (gates[0][0] + gates[-1][0]) / 2
    for drain, count in (("IN", fingers), ("OUT", ratio * fingers)):
        xs = [x for x, gate, nets in gates if gate == "IN" and drain in nets]
        assert len(xs) == count
        assert sum(xs) / len(xs) == pytest.approx(centre, abs=0.002), drain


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


def test_mirror_is_a_primitive(kit):
    assert "gilcap_mirror" in [name for name, _, _ in primitives(kit)]
    check_params(kit, *defaults(kit))


def test_widest_finger_passes_and_the_next_grid_step_fails(kit):
    _, l, _, _ = defaults(kit)
    widest = kit.raw["nmos"]["w_max"]
    gilcap_mirror(kit, 2 * widest, l, 2, 2)
    with pytest.raises(LayoutError, match=f"a finger, over the {kit.name} maximum of {widest} um"):
        check_params(kit, 2 * round(widest + GRID_UM, 6), l, 2, 2)


def test_greatest_ratio_passes_and_one_more_fails(kit):
    _, l, _, _ = defaults(kit)
    gilcap_mirror(kit, 2.0, l, MAX_RATIO, 2)
    with pytest.raises(LayoutError, match=f"ratio {MAX_RATIO + 1} is over the maximum of {MAX_RATIO} on {kit.name}"):
        check_params(kit, 2.0, l, MAX_RATIO + 1, 2)


def test_most_fingers_pass_and_the_next_fails(kit):
    _, l, _, _ = defaults(kit)
    most = MAX_ROW_GATES // 2
    gilcap_mirror(kit, float(most), l, 1, most)
    with pytest.raises(LayoutError, match=f"fingers {most + 1} is over the maximum of {most} on {kit.name}"):
        check_params(kit, float(most + 1), l, 1, most + 1)


def test_fullest_row_passes_and_the_next_fails(kit):
    # fingers times (1 + ratio) is even, so 66 gates is the first row past 64
    _, l, _, _ = defaults(kit)
    gilcap_mirror(kit, 4.0, l, 15, 4)
    with pytest.raises(LayoutError, match=f"row of 66 gates is over the maximum of {MAX_ROW_GATES} on {kit.name}"):
        check_params(kit, 6.0, l, 10, 6)
    with pytest.raises(LayoutError, match="row of 66 gates"):
        render_mirror(kit, 6.0, l, 10, 6)
