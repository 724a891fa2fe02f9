from pathlib import Path
import shutil
import subprocess

import klayout.db as db
import numpy as np
import pytest

from gilcap.checks.rings import FlatArray, check_gds
from gilcap.layout import LayoutError, gilcap_cap_array
from gilcap.layout.cap_array import (MAX_GROUPS, MAX_SPAN_UM, MAX_UNITS, VSS, _top_cuts, array_minimum_side,
                                     array_ports, array_units, bottom_port, ring_box)
from gilcap.layout.mim import minimum_side
from gilcap.layout.placement import STYLES, Group, place, proposed_groups
from gilcap.netlist import render_cap_array

from conftest import metal_region, parse_subckt, top_labels, written

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
ARRAY_FAULTS = ("cap_array_dummy_ring_removed", "cap_array_guard_ring_removed", "cap_array_unit_spacing")


def side(kit):
    return kit.primitives["mim_side_um"]


@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    """The 4-bit array of each kit and style, written and read back."""
    from gilcap.kits import KITS, load_kit

    folder = tmp_path_factory.mktemp("arrays")
    made = {}
    for name in KITS:
        kit = load_kit(name)
        for style in STYLES:
            cell = gilcap_cap_array(kit, proposed_groups(4), style)
            path = folder / f"{kit.tag}_{style}.gds"
            made[(kit.name, style)] = (path, written(cell, path))
    return made


def test_unknown_style_fails(kit):
    with pytest.raises(LayoutError, match="unknown placement style 'spiral'"):
        gilcap_cap_array(kit, proposed_groups(4), "spiral")


def test_unit_under_the_kit_minimum_fails(kit):
    with pytest.raises(LayoutError, match="under the"):
        gilcap_cap_array(kit, proposed_groups(4), unit=minimum_side(kit) - 0.005)


@pytest.mark.parametrize("style", STYLES)
def test_ring_check_passes_both_styles(kit, arrays, style):
    path, _ = arrays[(kit.name, style)]
    verdicts = check_gds(kit, path)
    assert [verdict.failures for verdict in verdicts] == [[]]


@pytest.mark.parametrize("style", STYLES)
def test_one_capacitor_a_site(kit, arrays, style):
    _, layout = arrays[(kit.name, style)]
    placement = place(proposed_groups(4), style)
    caps = metal_region(layout, kit, kit.mim["cap"]).merged()
    assert caps.count() == (placement.rows + 2) * (placement.columns + 2)


def test_ports_on_the_north_edge_in_the_schematic_order(kit, arrays):
    _, layout = arrays[(kit.name, "common_centroid")]
    labels = top_labels(layout, kit)
    groups = proposed_groups(4)
    assert [text for text, *_ in labels] == array_ports(groups)
    roles = kit.raw["cap_array"]
    metals = {text: metal for text, metal, *_ in labels}
    assert metals["TOP"] == metals["V1"] == roles["strap"]
    assert {metals[bottom_port(group.name)] for group in groups} == {roles["tab"]}
    assert metals[VSS] == kit.raw["guard_ring"]["metal"]
    north = layout.top_cell().bbox().top
    for text, _, point, _ in labels:
        if text != VSS:
            assert north - point.y < 2 / layout.dbu, text


@pytest.mark.parametrize("style", STYLES)
def test_top_wiring_crosses_no_bottom_wiring(kit, arrays, style):
    """No shape of TOP or V1 lies over a shape of a group's bottom-plate wiring, by extracted net."""
    _, layout = arrays[(kit.name, style)]
    roles = kit.raw["cap_array"]
    array = FlatArray(kit, layout, layout.cell("gilcap_cap_array"))
    nets = {text: array.net(metal, point) for text, metal, point, _ in top_labels(layout, kit)}

    def shapes(names, layers):
        region = db.Region()
        for name in names:
            for layer in layers:
                region += array.extractor.shapes_of_net(nets[name], array.regions[roles[layer]], True)
        return region

    top = shapes(["TOP", "V1"], ["strap", "top"])
    bottom = shapes([bottom_port(group.name) for group in proposed_groups(4)], ["tab", "track"])
    assert not top.is_empty() and not bottom.is_empty()
    assert (top & bottom).is_empty()


def test_schematic(kit):
    groups = proposed_groups(4)
    text = render_cap_array(kit, groups, "common_centroid", side(kit))
    name, ports, devices = parse_subckt(text)
    assert name == "gilcap_cap_array"
    assert ports == array_ports(groups)
    units, dummies = array_units(groups, "common_centroid")
    assert len(devices) == len(units) + dummies
    assert all(model == "gilcap_mim_unit" and not params for _, _, model, params in devices)
    for group in groups:
        nets = [nodes for _, nodes, _, _ in devices if nodes[1] == bottom_port(group.name)]
        assert nets == [[group.top, bottom_port(group.name)]] * group.units
    assert sum(1 for _, nodes, _, _ in devices if nodes == [VSS, VSS]) == dummies
    # the unit's own subcircuit follows, at the array's size
    assert text.count(".subckt gilcap_mim_unit") == 1


def test_dummy_count_by_hand():
    # 4 bits: 3 rows of 5 sites with 4 spares, in a ring of 5 + 2 by 3 + 2 sites
    units, dummies = array_units(proposed_groups(4), "common_centroid")
    assert len(units) == 11
    assert dummies == (5 * 7 - 15) + 4


def test_groups_of_a_plain_array(kit):
    cell = gilcap_cap_array(kit, [Group("A", 2), Group("B", 2)], "row")
    labels = [text for text, *_ in top_labels(cell.layout(), kit)]
    assert labels == ["TOP", "BOT_A", "BOT_B", VSS]


def test_numpy_integer_units_draw_the_same_array(kit):
    plain = [("A", 2), ("B", 1)]
    numbers = [("A", np.int64(2)), ("B", np.int32(1))]
    assert render_cap_array(kit, numbers, "row", side(kit)) == render_cap_array(kit, plain, "row", side(kit))
    drawn = [gilcap_cap_array(kit, groups, "row") for groups in (plain, numbers)]
    assert db.LayoutDiff().compare(drawn[0].layout(), drawn[1].layout(), db.LayoutDiff.SmartCellMapping)


@pytest.mark.parametrize("fault", ARRAY_FAULTS)
def test_fault_patches_apply_and_say_they_are_deliberate(fault, tmp_path):
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    copy = tmp_path / "src"
    shutil.copytree(ROOT / "src", copy)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_least_unit_of_the_array(kit):
    # On sky130A Magic reads the via3 cuts inside capm as one MIM contact, which must stay clear of the
    # strap's via4 contact; at a 2.0 um unit no cut is left, so the array's least unit is larger.
    least = array_minimum_side(kit)
    assert least >= minimum_side(kit)
    gilcap_cap_array(kit, proposed_groups(4), unit=least)
    if least > minimum_side(kit):
        with pytest.raises(LayoutError, match="under the least"):
            gilcap_cap_array(kit, proposed_groups(4), unit=round(least - 0.005, 3))


def test_sky130_top_cuts_clear_of_the_strap_via():
    from gilcap.kits import load_kit

    kit = load_kit("sky130A")
    assert array_minimum_side(kit) == 2.2
    keep = 0.4 + kit.raw["cap_array"]["top_contact_keepout"]
    for side in (2.2, 4.0, 7.5):
        cuts = _top_cuts(kit, side)
        assert cuts
        centre = side / 2
        for x, y in cuts:
            clear = x >= centre + keep or x + 0.2 <= centre - keep or y >= centre + keep or y + 0.2 <= centre - keep
            assert clear, (side, x, y)
    assert not _top_cuts(kit, 2.195)


def test_most_units_pass_and_one_more_fails(kit):
    unit = array_minimum_side(kit)
    gilcap_cap_array(kit, [("A", MAX_UNITS)], unit=unit)
    more = [("A", MAX_UNITS + 1)]
    message = f"of {MAX_UNITS + 1} units is over the maximum of {MAX_UNITS} units on {kit.name}"
    with pytest.raises(LayoutError, match=message):
        gilcap_cap_array(kit, more, unit=unit)
    with pytest.raises(LayoutError, match=f"of {MAX_UNITS + 1} units is over the maximum"):
        render_cap_array(kit, more, "common_centroid", unit)


def test_most_groups_pass_and_one_more_fails(kit):
    unit = array_minimum_side(kit)
    gilcap_cap_array(kit, [(f"G{index}", 1) for index in range(MAX_GROUPS)], unit=unit)
    more = [(f"G{index}", 1) for index in range(MAX_GROUPS + 1)]
    message = f"of {MAX_GROUPS + 1} groups is over the maximum of {MAX_GROUPS} groups on {kit.name}"
    with pytest.raises(LayoutError, match=message):
        gilcap_cap_array(kit, more, unit=unit)


def test_greatest_unit_passes_and_the_next_grid_step_fails(kit):
    greatest = kit.mim["side_max_um"]
    gilcap_cap_array(kit, proposed_groups(4), unit=greatest)
    past = round(greatest + 0.005, 6)
    with pytest.raises(LayoutError, match=f"side {past} um is over the {kit.name} maximum of {greatest} um"):
        gilcap_cap_array(kit, proposed_groups(4), unit=past)


# On SG13G2 the greatest unit makes an array wider than the bound well under the most units. The sides
# were found by stepping the unit up the grid until the array refused it.
WIDEST_ARRAYS = {
    "one group": ([Group("A", 1024)], 52.61, "1900.09 um high"),
    "the most groups": ([Group(f"G{index}", 64) for index in range(16)], 46.44, "1900.09 um high"),
    "a long edge row": ([Group("A", 8)] + [Group(f"E{index}", 2, top=f"T{index}") for index in range(15)],
                        39.66, "1900.03 um wide"),
}


@pytest.mark.parametrize("case", WIDEST_ARRAYS)
def test_widest_array_fits_its_ring_and_the_next_unit_fails(case):
    from gilcap.kits import load_kit
    from gilcap.layout.guard_ring import MAX_SIDE_UM

    kit = load_kit("ihp-sg13g2")
    groups, unit, span = WIDEST_ARRAYS[case]
    cell = gilcap_cap_array(kit, groups, unit=unit)
    ring = ring_box(cell)
    assert max(ring[2] - ring[0], ring[3] - ring[1]) <= MAX_SIDE_UM
    with pytest.raises(LayoutError, match=f"units is {span} with its dummies, over the maximum of {MAX_SPAN_UM:g} um"):
        gilcap_cap_array(kit, groups, unit=round(unit + 0.005, 6))
