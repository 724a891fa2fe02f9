import numpy as np
import pytest

from gilcap.dac import linearity_bench as bench
from gilcap.dac.fit import FitError
from gilcap.dac.linearity_bench import BenchError
from gilcap.dac.model import from_reset, sar_order, unit_samples
from gilcap.dac.ports import PortError, extend_ports, port_names
from gilcap.dac.terms import Terms, fit_terms, sequences, sar_runs
from gilcap.dac import topology
from gilcap.dac.topology import ProposedArray

N_BITS = 8
VREF = 1.8
LSB = VREF / 2 ** N_BITS
C0_FF = 53.0
UNITS = 2 ** (N_BITS - 1) - 1 + 3
PARASITICS = {"P_TOP": 0.4, "P_V1": 0.15, "P_A": 0.05}

# charges in C0 volts, about those of a transistor-level run
PLANTED = Terms(q_top=-0.03, q_v1=0.08, q_switch=-0.01, residual_lsb=0.0)


def planted_values():
    """A mismatched sample whose measured units average exactly one C0, with C_C of one unit."""
    array = ProposedArray(N_BITS)
    values = {name: float(value[0]) for name, value in unit_samples(array, 0.005, 1, seed=5).items()}
    measured = [name for name in values if name != "CC"]
    scale = sum(values[name] for name in measured) / UNITS
    values = {name: value / scale for name, value in values.items()}
    return {**values, "CC": 1.0, **PARASITICS}


def synthetic_found(values, terms=PLANTED):
    """What parse() returns for a run of the bench on the planted sample."""
    fitted, held = bench.runs(N_BITS)
    femto = {name: value * C0_FF for name, value in values.items()}
    binary = sum(femto[f"C{bit}"] for bit in range(1, N_BITS))
    found = {f"ac_{run}_{net}".lower(): 0.0 for run in ("top", "a", "v1") for net in ["TOP"] + bench.inner_nets(N_BITS)}
    for bit in range(1, N_BITS):
        found[f"ac_top_bot_c{bit}"] = femto[f"C{bit}"]
    found.update({"ac_top_bot_ct": femto["CT"], "ac_top_a": femto["CA"],
                  "ac_top_top": -(binary + femto["CT"] + femto["CA"] + femto["P_TOP"]),
                  "ac_a_top": femto["CA"], "ac_a_a": -(femto["CA"] + femto["P_A"]),
                  "ac_v1_top": femto["CT"] + femto["CA"], "ac_v1_bot_cb": femto["CB"],
                  "ac_v1_v1": -(femto["CT"] + femto["CA"] + femto["CB"] + femto["CC"] + femto["P_V1"] + femto["P_A"])})

    array = ProposedArray(N_BITS)
    all_runs = fitted + held
    levels = terms.levels(array, values, VREF, all_runs)
    for index, codes in enumerate(all_runs):
        found[f"reset_{index}"] = 0.0
        for step in range(len(codes)):
            found[f"level_{index}_{step}"] = levels[index, step]
            found[f"early_{index}_{step}"] = levels[index, step]
    return found, fitted, held


# model with charge terms

def test_sequences_without_charge_match_the_model():
    array = ProposedArray(N_BITS)
    values = planted_values()
    reset = sequences(array, values, VREF, [[code] for code in range(array.codes)])[0, :, 0]
    np.testing.assert_allclose(reset, from_reset(array, values, VREF)[0], rtol=0, atol=1e-12)
    paths = sar_runs(array)
    searched = sequences(array, values, VREF, paths)[0]
    searched = [searched[code, len(path) - 1] for code, path in enumerate(paths)]
    np.testing.assert_allclose(searched, sar_order(array, values, VREF)[0], rtol=0, atol=1e-12)


def test_switch_charge_moves_only_codes_reached_by_closing_sd1():
    array = ProposedArray(N_BITS)
    values = planted_values()
    runs = [[170], [171], [170, 171], [171, 171]]
    base = sequences(array, values, VREF, runs)[0]
    moved = sequences(array, values, VREF, runs, switch_charge=0.1)[0]
    assert moved[0] == pytest.approx(base[0], abs=1e-12)
    assert moved[1] == pytest.approx(base[1], abs=1e-12)
    assert moved[3] == pytest.approx(base[3], abs=1e-12)
    assert moved[2, 1] - base[2, 1] > 0.01 * LSB


# fit of the charge terms

def test_planted_weights_and_charges_are_recovered():
    values = planted_values()
    found, fitted, held = synthetic_found(values)
    results, measured, c0, terms = bench.evaluate(found, fitted, held, VREF)
    assert c0 == pytest.approx(C0_FF, rel=1e-12)
    for name, value in values.items():
        assert measured[name] == pytest.approx(value, abs=1e-9), name
    assert terms.q_top == pytest.approx(PLANTED.q_top, abs=1e-9)
    assert terms.q_v1 == pytest.approx(PLANTED.q_v1, abs=1e-9)
    assert terms.q_switch == pytest.approx(PLANTED.q_switch, abs=1e-9)
    assert results["heldout_misfit_lsb"] < 1e-6
    assert results["v1_parasitic_c0"] == pytest.approx(PARASITICS["P_V1"] + PARASITICS["P_A"], abs=1e-9)
    assert bench.verdict(results) is None


def test_charge_offset_by_hand():
    # D(0) = 0: the charge on TOP over TOP's whole capacitance, C_A's open plate in series with P_A
    values = planted_values()
    array = ProposedArray(N_BITS)
    binary = sum(values[f"C{bit}"] for bit in range(1, N_BITS))
    plate_a = values["CA"] * values["P_A"] / (values["CA"] + values["P_A"])
    top = binary + values["CT"] + values["P_TOP"] + plate_a
    shifted = PLANTED.levels(array, values, VREF, [[0]])[0, 0]
    assert shifted == pytest.approx(PLANTED.q_top / top, rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("run", [0, 1, 2, 3])
@pytest.mark.parametrize("miss, passes", [(0.0199, True), (0.0201, False)])
def test_held_out_miss_just_past_the_limit_fails(miss, passes, run, sign):
    values = planted_values()
    found, fitted, held = synthetic_found(values)
    index = len(fitted) + run
    step = len(held[run]) - 1
    found[f"level_{index}_{step}"] += sign * miss * LSB
    found[f"early_{index}_{step}"] += sign * miss * LSB
    results = bench.evaluate(found, fitted, held, VREF)[0]
    assert results["heldout_misfit_lsb"] == pytest.approx(miss, abs=1e-6)
    assert (bench.verdict(results) is None) == passes


def test_held_out_miss_picks_the_larger_of_two():
    values = planted_values()
    found, fitted, held = synthetic_found(values)
    for run, miss in ((1, 0.005), (3, 0.012)):
        index = len(fitted) + run
        found[f"level_{index}_0"] += miss * LSB
        found[f"early_{index}_0"] += miss * LSB
    assert bench.evaluate(found, fitted, held, VREF)[0]["heldout_misfit_lsb"] == pytest.approx(0.012, abs=1e-6)


def fit_inputs():
    values = planted_values()
    fitted, _ = bench.runs(N_BITS)
    array = ProposedArray(N_BITS)
    levels = PLANTED.levels(array, values, VREF, fitted)
    return array, values, fitted, [levels[index, :len(codes)] for index, codes in enumerate(fitted)]


@pytest.mark.parametrize("limit, passes", [(0.0199, True), (0.0201, False)])
def test_fit_residual_limit(limit, passes):
    array, values, fitted, measured = fit_inputs()

    # a residual that the fit cannot absorb: orthogonal to each term's response
    points = [(index, step) for index, codes in enumerate(fitted) for step in range(len(codes))]
    base = sequences(array, values, VREF, fitted)[0]
    responses = [sequences(array, values, VREF, fitted, {"TOP": 1.0})[0] - base,
                 sequences(array, values, VREF, fitted, {"V1": 1.0})[0] - base,
                 sequences(array, values, VREF, fitted, switch_charge=1.0)[0] - base]
    matrix = np.array([[response[point] for response in responses] for point in points])
    noise = np.random.default_rng(2).standard_normal(len(points))
    noise -= matrix @ np.linalg.lstsq(matrix, noise, rcond=None)[0]
    noise *= limit * LSB / np.max(np.abs(noise))
    for (index, step), value in zip(points, noise):
        measured[index][step] += value

    if passes:
        assert fit_terms(array, values, VREF, fitted, measured).residual_lsb == pytest.approx(limit, abs=1e-6)
    else:
        with pytest.raises(FitError, match="0.0201 LSB exceeds 0.02 LSB"):
            fit_terms(array, values, VREF, fitted, measured)


def test_exactly_as_many_states_as_unknowns_fails():
    array, values, _, _ = fit_inputs()
    bare = [[170, 171], [1]]
    levels = PLANTED.levels(array, values, VREF, bare)
    with pytest.raises(FitError, match="no spare state"):
        fit_terms(array, values, VREF, bare, [levels[0], levels[1, :1]])


@pytest.mark.parametrize("dropped", [0, 1, 2, 3])
def test_one_spare_short_of_a_term_fails(dropped):
    array, values, fitted, measured = fit_inputs()
    runs = [run for index, run in enumerate(fitted) if index != dropped]
    kept = [levels for index, levels in enumerate(measured) if index != dropped]
    with pytest.raises(FitError, match="no spare state"):
        fit_terms(array, values, VREF, runs, kept)


def test_garbled_fit_input_fails():
    array, values, fitted, measured = fit_inputs()
    measured[2] = np.array([float("nan")])
    with pytest.raises(FitError, match="not a finite number"):
        fit_terms(array, values, VREF, fitted, measured)
    with pytest.raises(FitError, match="runs but"):
        fit_terms(array, values, VREF, fitted, measured[:-1])


# settling of the transient

@pytest.mark.parametrize("key", ["reset_3", "early_1_1"])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("shift, passes", [(0.0019, True), (0.0021, False)])
def test_unsettled_levels_fail(key, sign, shift, passes):
    found, fitted, held = synthetic_found(planted_values())
    found[key] += sign * shift * LSB
    if passes:
        bench.check_settled(found, fitted + held, VREF, N_BITS)
    else:
        with pytest.raises(BenchError, match="LSB"):
            bench.check_settled(found, fitted + held, VREF, N_BITS)


# ngspice output

def printed(found):
    return "\n".join(f"{name} = {float(value)!r}" for name, value in found.items())


def measure_names():
    fitted, held = bench.runs(N_BITS)
    return [name for name, _ in bench.schedule(fitted + held, N_BITS, 1.8)[1]]


def test_output_is_read_back():
    found, _, _ = synthetic_found(planted_values())
    text = "Circuit: * gilcap_dac8 linearity\nm_level_0_0 = 1.2\n" + printed(found).upper().replace("E-", "e-")
    assert bench.parse(text, N_BITS, measure_names()) == pytest.approx(found)


@pytest.mark.parametrize("change, match", [
    (lambda text: text.replace("level_3_0 = ", "level_3_0 = x"), "not a number"),
    (lambda text: text.replace("level_3_0 = ", "level_3_0 = nan\nlevel_3_x = "), "level_3_0 is nan"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ac_v1_bot_cb")), "missing"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("early_")), "missing"),
    (lambda text: text + "\nlevel_0_0 = 0.1", "printed twice"),
    (lambda text: text + "\nlevel_0_0 0.1", "unparsed line"),
    (lambda text: text + "\nlevel_99_0 = 0.1", "unexpected result"),
    (lambda text: text + "\nError: no such vector level_5_0", "ngspice reported"),
    (lambda text: text + "\ndoAnalyses: TRAN:  Timestep too small", "ngspice reported"),
    (lambda text: "", "missing"),
])
def test_missing_or_garbled_output_fails(change, match):
    found, _, _ = synthetic_found(planted_values())
    with pytest.raises(BenchError, match=match):
        bench.parse(change(printed(found)), N_BITS, measure_names())


def test_schedule_holds_each_code_while_reset_falls():
    fitted, held = bench.runs(N_BITS)
    waves, measures, stop = bench.schedule(fitted + held, N_BITS, 1.8)
    times = dict(measures)
    falls = [time for (time, value), (_, before) in zip(waves["reset"][1:], waves["reset"]) if value < before]
    assert len(falls) == len(fitted + held)
    for bit, points in waves["data"]:
        for fall in falls:
            moving = [time for time, _ in points if fall - 100 < time < fall + 100]
            assert not moving, f"D{bit} moves within 100 ns of a falling reset edge"
    assert times["reset_0"] < falls[0] < times["early_0_0"] < times["level_0_0"] < stop


# netlist ports

HIERARCHICAL = """\
* small block
.subckt gilcap_dac8 VDD VSS VREF RST D1 D0
+ TOP
XARRAY TOP V1 BOT_C1 BOT_CT A VSS small_array
XDRV1 BOT_C1 D1 RSTD VREF VDD VSS small_driver
XSD A v1 D0 VDD VSS small_switch
.ends gilcap_dac8
.subckt small_array TOP V1 B1 BT BA VSS
C1 TOP B1 1f
.ends small_array
"""

FLAT = """\
.subckt gilcap_dac8 TOP VSS VDD D0 D1 RST VREF
X0 TOP BOT_C1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X1 BOT_C1 xdrv1_en_ref VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.35
X2 xsd_a V1 D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
C3 V1 VSS 0.2f
.ends
"""


def test_hierarchical_ports_are_extended():
    extended = extend_ports(HIERARCHICAL, "gilcap_dac8", ["V1", "A", "BOT_C1", "BOT_CT"])
    assert port_names(extended, "gilcap_dac8") == ["VDD", "VSS", "VREF", "RST", "D1", "D0", "TOP", "V1", "A",
                                                   "BOT_C1", "BOT_CT"]
    assert port_names(extended, "small_array") == ["TOP", "V1", "B1", "BT", "BA", "VSS"]
    assert "XARRAY TOP V1 BOT_C1 BOT_CT A VSS small_array" in extended


def test_flat_ports_are_extended_by_their_own_spelling():
    extended = extend_ports(FLAT.replace("V1", "v1"), "GILCAP_DAC8", ["V1", "BOT_C1"])
    assert port_names(extended, "gilcap_dac8")[-2:] == ["v1", "BOT_C1"]
    assert extended.count(".ends") == 1


@pytest.mark.parametrize("text, cell, nets, match", [
    (HIERARCHICAL.replace("gilcap_dac8", "other_block"), "gilcap_dac8", ["V1"], "no subcircuit gilcap_dac8"),
    ("", "gilcap_dac8", ["V1"], "no subcircuit"),
    (FLAT, "gilcap_dac8", ["BOT_C7"], "net BOT_C7 is not in subcircuit"),
    (FLAT, "gilcap_dac8", ["xdrv1_en"], "not in subcircuit"),
    (FLAT, "gilcap_dac8", ["w"], "not in subcircuit"),
    (FLAT, "gilcap_dac8", ["TOP"], "already a port"),
    (FLAT.replace(".ends\n", ""), "gilcap_dac8", ["V1"], "no .ends"),
    (FLAT + FLAT, "gilcap_dac8", ["V1"], "defined twice"),
])
def test_bad_netlist_fails(text, cell, nets, match):
    with pytest.raises(PortError, match=match):
        extend_ports(text, cell, nets)


def test_render_connects_ports_by_name():
    fitted, held = bench.runs(N_BITS)
    ports = ["TOP", "VSS", "VDD"] + [f"D{bit}" for bit in range(N_BITS)] + ["RST", "VREF"] + bench.inner_nets(N_BITS)
    deck, _ = bench.render("header.spice", "dut.spice", ports, N_BITS, 1.8, 1.8, fitted + held)
    line = next(line for line in deck.splitlines() if line.startswith("XDUT"))
    assert line.split()[1:4] == ["TOP", "0", "VDD"]
    with pytest.raises(BenchError, match="lacks the port"):
        bench.render("header.spice", "dut.spice", ports[:-1], N_BITS, 1.8, 1.8, fitted + held)
    with pytest.raises(BenchError, match="does not know"):
        bench.render("header.spice", "dut.spice", ports + ["EXTRA"], N_BITS, 1.8, 1.8, fitted + held)


def test_switch_charge_is_zero_when_sd1_never_closes(monkeypatch):
    # the circuit of the sd1_tied_vss fault: Sd1's pair on VSS, so no state closes Sd1 and the switch
    # charge moves no level; the other two terms keep their spare states
    monkeypatch.setitem(topology.CONTROLS, "pair", "VSS")
    array = ProposedArray(N_BITS)
    values = planted_values()
    fitted, _ = bench.runs(N_BITS)
    planted = Terms(q_top=PLANTED.q_top, q_v1=PLANTED.q_v1, q_switch=0.0, residual_lsb=0.0)
    measured = planted.levels(array, values, VREF, fitted)
    terms = fit_terms(array, values, VREF, fitted, [measured[index, :len(run)] for index, run in enumerate(fitted)])
    assert terms.q_switch == 0.0
    assert terms.q_top == pytest.approx(PLANTED.q_top, abs=1e-9)
    assert terms.q_v1 == pytest.approx(PLANTED.q_v1, abs=1e-9)

    # one state of D(0) = 1 from reset fewer leaves q_v1 without a spare state
    kept = [run for run in fitted if run != [1]]
    with pytest.raises(FitError, match="q_v1 has 1 state"):
        fit_terms(array, values, VREF, kept, [planted.levels(array, values, VREF, [run])[0] for run in kept])


# carries

def synthetic_carries(values, shift_lsb=0.0, shifted=None):
    """What parse() returns for a carries run on the planted sample, with one carry level moved."""
    found, fitted, _ = synthetic_found(values)
    found = {name: value for name, value in found.items()
             if not name.startswith(("level_", "early_", "reset_")) or int(name.split("_")[1]) < len(fitted)}
    carried = bench.carry_runs(N_BITS)
    array = ProposedArray(N_BITS)
    levels = PLANTED.levels(array, values, VREF, carried)
    for index, codes in enumerate(carried, start=len(fitted)):
        found[f"reset_{index}"] = 0.0
        for step in range(len(codes)):
            level = levels[index - len(fitted), step]
            if (index - len(fitted), step) == shifted:
                level += shift_lsb * LSB
            found[f"level_{index}_{step}"] = found[f"early_{index}_{step}"] = level
    return found, fitted, carried


def test_carry_runs_and_steps_by_hand():
    carried = bench.carry_runs(N_BITS)
    assert carried == [[63], [64], [127], [128], [191], [192], [63, 64], [127, 128], [191, 192]]
    levels = [[code * LSB] for code in (63, 64, 127, 128, 191, 192)] + [[63 * LSB, 64.5 * LSB], [0.0, LSB],
                                                                         [0.0, 2 * LSB]]
    steps = bench.carry_steps(levels, VREF, N_BITS)
    assert steps == pytest.approx({"carry_q1_lsb": 1, "carry_mid_lsb": 1, "carry_q3_lsb": 1, "sar_q1_lsb": 1.5,
                                   "sar_mid_lsb": 1, "sar_q3_lsb": 2})


def test_planted_carries_meet_the_sample_model():
    values = planted_values()
    results = bench.evaluate_carries(*synthetic_carries(values), VREF)
    assert results["reset_model_gap_lsb"] < 1e-6 and results["sar_model_gap_lsb"] < 1e-6
    assert results["carry_mid_lsb"] == pytest.approx(results["model_carry_mid_lsb"], abs=1e-6)
    # the ideal model lacks the charge terms and the mismatch
    assert results["reset_ideal_gap_lsb"] > 0.001


@pytest.mark.parametrize("shifted, figure", [((1, 0), "reset_model_gap_lsb"), ((0, 0), "reset_model_gap_lsb"),
                                             ((8, 1), "sar_model_gap_lsb"), ((6, 0), "sar_model_gap_lsb")])
def test_a_moved_carry_level_shows_in_its_gap(shifted, figure):
    # a level moved up by 0.03 LSB, as the upper or the lower code of a step, in both orders
    values = planted_values()
    results = bench.evaluate_carries(*synthetic_carries(values, 0.03, shifted), VREF)
    assert results[figure] == pytest.approx(0.03, abs=1e-6)


def test_carries_output_is_read_back_and_a_missing_level_fails():
    values = planted_values()
    found, fitted, carried = synthetic_carries(values)
    names = [name for name, _ in bench.schedule(fitted + carried, N_BITS, 1.8)[1]]
    assert bench.parse(printed(found), N_BITS, names) == pytest.approx(found)
    text = "\n".join(line for line in printed(found).splitlines() if not line.startswith(f"level_{len(fitted) + 8}_1 "))
    with pytest.raises(BenchError, match="missing"):
        bench.parse(text, N_BITS, names)
