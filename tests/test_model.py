import numpy as np
import pytest

from gilcap.dac.charge import ChargeError
from gilcap.dac.model import from_reset, sar_order, sar_path, unit_samples
from gilcap.dac.paper import eq1, eq5, mkl
from gilcap.dac.topology import ConventionalArray, ProposedArray, TopologyError, make_array
from gilcap.dac.linearity import linearity


@pytest.mark.parametrize("n_bits", [4, 8, 10])
def test_solver_gives_eq1_and_eq5_at_every_code(n_bits):
    array = ProposedArray(n_bits)
    levels = from_reset(array, vref=1.3)[0]
    for code in range(array.codes):
        assert levels[code] == pytest.approx(eq1(code, n_bits, 1.3), abs=1e-12)
        assert levels[code] == pytest.approx(eq5(code, n_bits, 1.3), abs=1e-12)


def test_four_bit_example():
    levels = from_reset(ProposedArray(4))[0]
    assert levels * 16 == pytest.approx(np.arange(16), abs=1e-12)

    # the codes with D(0) = 0 are the levels of the 3-bit array
    three_bit = from_reset(ConventionalArray(3))[0]
    assert len(three_bit) == 8
    assert levels[0::2] == pytest.approx(three_bit, abs=1e-12)
    assert three_bit[1:] * 16 == pytest.approx([2, 4, 6, 8, 10, 12, 14])


def test_paper_m_k_l_of_the_four_bit_example():
    # code 1011: C(3) and C(1) on VREF, C(2) on VSS, C_T and C_A between TOP and V1
    assert mkl(0b1011, 4) == (5, 2, 2)
    # code 0110: C(2) and C(1) on VREF, C(3) and C_T on VSS
    assert mkl(0b0110, 4) == (3, 5, 0)


@pytest.mark.parametrize("n_bits, proposed, conventional", [(4, 11, 16), (8, 131, 256), (10, 515, 1024)])
def test_total_capacitance(n_bits, proposed, conventional):
    assert ProposedArray(n_bits).total_units() == proposed
    assert ConventionalArray(n_bits).total_units() == conventional


@pytest.mark.parametrize("n_bits", [3, 11, 8.0, True, "8"])
def test_resolution_outside_four_to_ten_fails(n_bits):
    with pytest.raises(TopologyError, match="4 to 10"):
        ProposedArray(n_bits)


def test_unknown_array_and_capacitor_fail():
    with pytest.raises(TopologyError, match="proposed, conventional"):
        make_array("noarray", 8)
    with pytest.raises(TopologyError, match="C9"):
        from_reset(ProposedArray(8), {"C9": 1.0})
    with pytest.raises(TopologyError):
        from_reset(ProposedArray(8), {"CT": -1.0})
    with pytest.raises(TopologyError):
        from_reset(ProposedArray(8), {"CT": float("nan")})
    with pytest.raises(TopologyError):
        from_reset(ProposedArray(4), codes=[16])
    with pytest.raises(TopologyError):
        from_reset(ProposedArray(4), {"CT": [1.0, 1.0], "CA": [1.0, 1.0, 1.0]})


def test_unknown_injection_net_fails():
    with pytest.raises(ChargeError, match="TOP"):
        from_reset(ProposedArray(4), injected={"V2": 0.1})


def test_sar_path_ends_at_the_code():
    array = ProposedArray(8)
    assert sar_path(array, 255) == [128, 192, 224, 240, 248, 252, 254, 255]
    assert sar_path(ProposedArray(4), 6) == [8, 4, 6]
    assert sar_path(ProposedArray(4), 1) == [8, 4, 2, 1]
    assert sar_path(array, 0) == []


def test_review_r2_sar_order_error_at_full_scale():
    array = ProposedArray(8)
    lsb = 1 / 256
    reset = from_reset(array)[0]
    sar = sar_order(array)[0]
    assert np.max(np.abs(reset - np.arange(256) * lsb)) < 1e-12
    assert (sar[255] - 255 * lsb) / lsb == pytest.approx(-0.99, abs=0.01)

    # only the LSB trials carry charge onto V1, so the even codes keep their levels
    assert sar[0::2] == pytest.approx(reset[0::2], abs=1e-12)


def test_parasitic_on_v1_against_the_series_formula():
    # V = VREF (A S + l C_B) / ((A + B + l) S - l^2), S = l + C_B + C_C + p, for D(0) = 1
    array = ProposedArray(8)
    p = 0.2
    levels = from_reset(array, {"P_V1": p})[0]
    for code in range(1, 256, 2):
        a = code >> 1
        s = 2 + 1 + 1 + p
        expected = (a * s + 2) / ((127 + 2) * s - 4)
        assert levels[code] == pytest.approx(expected, abs=1e-12)


def test_small_parasitic_on_v1_moves_odd_levels_by_a_quarter_to_three_quarters():
    p = 0.01
    lsb = 1 / 256
    levels = from_reset(ProposedArray(8), {"P_V1": p})[0]
    assert (levels[1] - lsb) / lsb == pytest.approx(-p / 4, rel=0.02)
    assert (levels[255] - 255 * lsb) / lsb == pytest.approx(-3 * p / 4, rel=0.02)
    assert levels[0::2] * 256 == pytest.approx(np.arange(0, 256, 2), abs=1e-12)


def test_smaller_cc_restores_the_levels_with_a_parasitic_on_v1():
    p = 0.2
    levels = from_reset(ProposedArray(8), {"P_V1": p, "CC": 1 - p})[0]
    assert levels * 256 == pytest.approx(np.arange(256), abs=1e-9)


def test_top_parasitic_gain_error_against_the_hand_formula():
    # 255 Cp / (C_TOP + Cp) LSB, with C_TOP = 128 units on TOP
    cp = 1.0
    result = linearity(from_reset(ProposedArray(8), {"P_TOP": cp})[0], 8, 1.0)
    assert float(result.gain_error_lsb) == pytest.approx(255 * cp / (128 + cp), rel=1e-9)


def test_charge_on_top_is_an_offset_not_a_gain_error():
    charge = 0.05
    levels = from_reset(ProposedArray(8), injected={"TOP": charge})[0]
    assert levels[0] == pytest.approx(charge / 128, rel=1e-12)
    assert levels - levels[0] == pytest.approx(np.arange(256) / 256, abs=1e-12)
    assert float(linearity(levels, 8, 1.0).gain_error_lsb) < 1e-9


def test_parasitic_of_the_floating_plate_of_ca():
    # with Sd open, C_A and its plate's parasitic in series load TOP; with Sd closed it is on V1
    pa = 0.5
    array = ProposedArray(8)
    levels = from_reset(array, {"P_A": pa})[0]
    series = 1 * pa / (1 + pa)
    assert levels[2] == pytest.approx(1 / (128 + series), rel=1e-12)
    assert levels[1::2] == pytest.approx(from_reset(array, {"P_V1": pa})[0][1::2], abs=1e-12)


def test_unit_samples_are_seeded_and_sum_units():
    array = ProposedArray(8)
    first = unit_samples(array, 0.004, 3, seed=7)
    second = unit_samples(array, 0.004, 3, seed=7)
    assert all(np.array_equal(first[name], second[name]) for name in first)
    assert first["C7"].mean() == pytest.approx(64, rel=0.01)
    with pytest.raises(ValueError):
        unit_samples(array, float("nan"), 3, seed=7)
    with pytest.raises(ValueError):
        unit_samples(array, 0.004, 0, seed=7)


def test_each_coupling_joins_the_nets_of_its_name():
    # code 2 leaves Sd and Sd1 open, code 3 closes them; C1's plate is on VREF in both
    array = ProposedArray(8)
    names = {array.index(net): net for net in array.floating + ("VSS", "VREF")}
    expected = {
        "P_TOP_V1": [("TOP", "V1"), ("TOP", "V1")], "P_TOP_CB": [("TOP", "VREF"), ("TOP", "VREF")],
        "P_CA_V1": [("A", "V1"), ("V1", "V1")], "P_CT_V1": [("VSS", "V1"), ("V1", "V1")],
        "P_CT": [("VSS", "VSS"), ("V1", "VSS")],
        "P_CA_CT": [("A", "VSS"), ("V1", "V1")], "P_CA_CB": [("A", "VREF"), ("V1", "VREF")],
        "P_V1_C1": [("V1", "VREF"), ("V1", "VREF")], "P_V1_C7": [("V1", "VSS"), ("V1", "VSS")],
        "P_CA_C1": [("A", "VREF"), ("V1", "VREF")], "P_CA_C7": [("A", "VSS"), ("V1", "VSS")],
        "P_CT_C1": [("VSS", "VREF"), ("V1", "VREF")], "P_CT_C7": [("VSS", "VSS"), ("V1", "VSS")],
    }
    table = array.nets([2, 3])
    for name, states in expected.items():
        row = array.names.index(name)
        assert [(names[table[row, 0, code]], names[table[row, 1, code]]) for code in range(2)] == states, name
    roles = {cap.name: cap.role for cap in array.capacitors}
    assert sorted(name for name, role in roles.items() if role == "coupling") == sorted(array.coupling_names())
    assert len(array.coupling_names()) == 6 + 3 * 7
    assert all(cap.units == 0 for cap in array.capacitors if cap.role == "coupling")


def test_coupling_of_ct_plate_to_c1_against_the_hand_formula():
    # D(0) = 1: V = VREF (a (4 + k) + 2 (1 + k D(1))) / (129 (4 + k) - 4), with a = code >> 1
    array = ProposedArray(8)
    k = 0.05
    levels = from_reset(array, {"P_CT_C1": k})[0]
    for code in range(1, 256, 2):
        a, d1 = code >> 1, (code >> 1) & 1
        assert levels[code] == pytest.approx((a * (4 + k) + 2 * (1 + k * d1)) / (129 * (4 + k) - 4), abs=1e-12)
    assert levels[0::2] * 256 == pytest.approx(np.arange(0, 256, 2), abs=1e-12)


def test_coupling_of_ca_plate_to_c6_against_the_hand_formula():
    # D(0) = 0: C_A's plate floats between TOP and C6's plate, V = VREF (a + k D(6) / (1 + k)) / (129 - 1 / (1 + k))
    array = ProposedArray(8)
    k = 0.05
    levels = from_reset(array, {"P_CA_C6": k})[0]
    for code in range(0, 256, 2):
        a, d6 = code >> 1, (code >> 6) & 1
        assert levels[code] == pytest.approx((a + k * d6 / (1 + k)) / (129 - 1 / (1 + k)), abs=1e-12)
    assert levels[1::2] == pytest.approx(from_reset(array, {"P_V1_C6": k})[0][1::2], abs=1e-12)


def test_coupling_of_ca_plate_to_ct_plate_loads_a_only_while_sd_is_open():
    array = ProposedArray(8)
    levels = from_reset(array, {"P_CA_CT": 0.3})[0]
    assert levels[0::2] == pytest.approx(from_reset(array, {"P_A": 0.3})[0][0::2], abs=1e-12)
    assert levels[1::2] * 256 == pytest.approx(np.arange(1, 256, 2), abs=1e-12)
