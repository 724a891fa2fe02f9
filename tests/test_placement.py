import math

import numpy as np
import pytest

from gilcap.layout import LayoutError
from gilcap.layout.placement import (STYLES, Group, Placement, centroid_offsets, check_groups, grid_size,
                                     place, proposed_groups, worst_offset)

BITS = range(4, 11)


def test_unknown_style_fails():
    with pytest.raises(LayoutError, match="unknown placement style 'spiral': use common_centroid or row"):
        place(proposed_groups(4), "spiral")


@pytest.mark.parametrize("groups, words", [
    ([("C1", 0)], "at least 1"),
    ([("C1", -2)], "at least 1"),
    ([("C1", 1.5)], "whole number"),
    ([("C1", True)], "whole number"),
    ([("C1", "2")], "whole number"),
    ([("C1", 1), ("C1", 2)], "repeat"),
    ([("C1", 1, "V1")], "no group has its top plates on TOP"),
    ([], "at least one group"),
    ([("C 1", 1)], "plain identifier"),
    ([Group("C1", 1, edge="yes")], "True or False"),
])
def test_bad_groups_fail(groups, words):
    with pytest.raises(LayoutError, match=words):
        check_groups(groups)


def test_groups_from_a_dict():
    assert check_groups({"A": 2, "B": 1}) == (Group("A", 2), Group("B", 1))


@pytest.mark.parametrize("groups, words", [
    (None, "groups must be a list of Group objects or \\(name, units\\) pairs, or a \\{name: units\\} dict, got None"),
    ("C1", "groups must be a list .* got 'C1'"),
    (b"C1", "groups must be a list .* got b'C1'"),
    (7, "groups must be a list .* got 7"),
    (["C1", "C2"], "group 'C1' must be a Group or a \\(name, units\\) pair"),
    ([("C1", 1), "C2"], "group 'C2' must be a Group"),
    ([("C1",)], "group \\('C1',\\) must be a Group"),
    ([None], "group None must be a Group"),
])
def test_groups_of_the_wrong_shape_fail_with_the_value(groups, words):
    with pytest.raises(LayoutError, match=words):
        check_groups(groups)


@pytest.mark.parametrize("units", [np.int64(2), np.int32(2), np.uint8(2), np.int16(2)])
def test_numpy_integer_units_are_whole_numbers(units):
    checked = check_groups([("C1", units), Group("C2", np.int64(1))])
    assert checked == (Group("C1", 2), Group("C2", 1))
    assert all(type(group.units) is int for group in checked)
    assert place([("C1", units), ("C2", 1)]) == place([("C1", 2), ("C2", 1)])


@pytest.mark.parametrize("units", [np.int64(0), np.int64(-1), np.float64(2.0), np.bool_(True)])
def test_numpy_values_that_are_not_whole_units_fail(units):
    with pytest.raises(LayoutError, match="whole number of units of at least 1"):
        check_groups([("C1", units)])


def test_resolution_out_of_range_fails():
    for bits in (3, 11):
        with pytest.raises(LayoutError, match="4 to 10"):
            proposed_groups(bits)


@pytest.mark.parametrize("bits", BITS)
@pytest.mark.parametrize("style", STYLES)
def test_every_unit_has_one_site(bits, style):
    groups = proposed_groups(bits)
    placement = place(groups, style)
    for group in groups:
        assert len(placement.units_of(group.name)) == group.units
    total = sum(group.units for group in groups)
    assert total == 2 ** (bits - 1) + 3
    assert len(placement.spares()) == placement.rows * placement.columns - total


@pytest.mark.parametrize("style", STYLES)
def test_edge_groups_at_the_west_end_of_the_top_row(style):
    placement = place(proposed_groups(8), style)
    top = placement.rows - 1
    # V1 first, a spare between the two top nets, then C_T and C_A on TOP
    assert [placement.sites[(top, column)] for column in range(5)] == ["CB", "CC", None, "CT", "CA"]
    assert all(row < top for row, _ in placement.units_of("C7"))


@pytest.mark.parametrize("bits", BITS)
def test_common_centroid_holds_every_group_of_several_units_within_half_a_pitch(bits):
    groups = proposed_groups(bits)
    offsets = centroid_offsets(place(groups, "common_centroid"))
    name, distance = worst_offset(offsets, least_units=2, groups=groups)
    assert distance <= 0.5 + 1e-9, name


@pytest.mark.parametrize("bits", BITS)
def test_row_style_does_not(bits):
    groups = proposed_groups(bits)
    _, distance = worst_offset(centroid_offsets(place(groups, "row")), least_units=2, groups=groups)
    assert distance > 1.0


def test_centroid_offsets_by_hand():
    # 2 by 3 grid, centre at column 1, row 0.5
    sites = {(0, 0): "A", (0, 1): "B", (0, 2): "A", (1, 0): "B", (1, 1): "A", (1, 2): None}
    placement = Placement(2, 3, sites, (Group("A", 3), Group("B", 2)), "row")
    offsets = centroid_offsets(placement)
    assert offsets["A"][:2] == pytest.approx((0.0, -0.5 + 1 / 3))
    assert offsets["B"][:2] == pytest.approx((-0.5, 0.0))
    assert offsets["B"][2] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_offset_picks_the_greatest_in_either_order(order):
    values = {"A": (0.1, 0.0, 0.1), "B": (0.0, -0.7, 0.7)}
    offsets = {name: values[name] for name in order}
    assert worst_offset(offsets) == ("B", 0.7)


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_offset_leaves_out_small_groups(order):
    groups = {"A": Group("A", 4), "B": Group("B", 1)}
    values = {"A": (0.1, 0.0, 0.1), "B": (0.0, -0.7, 0.7)}
    offsets = {name: values[name] for name in order}
    assert worst_offset(offsets, least_units=2, groups=[groups[name] for name in order]) == ("A", 0.1)


def test_worst_offset_of_nothing_fails():
    with pytest.raises(LayoutError, match="no group"):
        worst_offset({})
    with pytest.raises(LayoutError, match="no group"):
        worst_offset({"B": (0, 0, 1)}, least_units=2, groups=[Group("B", 1)])


def test_centroid_of_a_short_placement_fails():
    sites = {(0, 0): "A", (0, 1): None}
    placement = Placement(1, 2, sites, (Group("A", 2),), "row")
    with pytest.raises(LayoutError, match="1 units placed of 2"):
        centroid_offsets(placement)


def test_grid_sizes():
    # 4 bits: 7 units in a core of 2 rows of 5 under the edge row of 5 sites
    assert grid_size(11, 4, 5) == (3, 5)
    assert grid_size(131, 4, 5) == (12, 12)
    rows, columns = grid_size(515, 4, 5)
    assert (rows - 1) * columns >= 511 and columns == math.ceil(math.sqrt(515))
