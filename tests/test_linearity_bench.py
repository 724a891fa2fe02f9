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
PARASITICS = {"P_TOP": 0.4, "P_V1": 0.15, "P_A": 0.05, "P_CT": 0.12}

# couplings in C0, near those of the extracted layout and unequal, so a swap shows. V1's coupling to
# C_B's plate is counted in C_B, so none is planted.
COUPLINGS = {"P_TOP_V1": 0.028, "P_TOP_CB": 0.0012, "P_CA_V1": 0.017, "P_CA_CT": 0.11, "P_CA_CB": 0.027,
             **{f"P_CA_C{bit}": 0.0006 + 0.001 * bit for bit in range(1, N_BITS)},
             **{f"P_CT_C{bit}": 0.03 / bit for bit in range(1, N_BITS)},
             **{f"P_V1_C{bit}": 0.0003 * bit for bit in range(1, N_BITS)}}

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


def circuit_nets(n_bits=N_BITS):
    """The held nets that each capacitor of the model joins in the circuit, with 0 for VSS."""
    nets = {f"C{bit}": ("TOP", f"BOT_C{bit}") for bit in range(1, n_bits)}
    nets.update({"CT": ("TOP", "BOT_CT"), "CA": ("TOP", "A"), "CB": ("V1", "BOT_CB"), "CC": ("V1", "0"),
                 "P_TOP": ("TOP", "0"), "P_V1": ("V1", "0"), "P_A": ("A", "0"), "P_CT": ("BOT_CT", "0"),
                 "P_TOP_V1": ("TOP", "V1"),
                 "P_TOP_CB": ("TOP", "BOT_CB"), "P_CA_V1": ("A", "V1"),
                 "P_CA_CT": ("A", "BOT_CT"), "P_CA_CB": ("A", "BOT_CB"),
                 "P_CT_V1": ("BOT_CT", "V1")})
    for name, net in (("V1", "V1"), ("CA", "A"), ("CT", "BOT_CT")):
        nets.update({f"P_{name}_C{bit}": (net, f"BOT_C{bit}") for bit in range(1, n_bits)})
    return nets


# the nets that each AC run drives
AC_DRIVEN = {"top": ["TOP"], "a": ["A"], "ct": ["BOT_CT"], "v1": ["V1", "A", "BOT_CT"]}


def ac_output(values):
    """The AC results of the bench in fF on a circuit of the model's capacitors: each held net reads
    the capacitance that joins it to the driven nets, and a driven net the negative of what joins it
    to the others."""
    found = {}
    for run, driven in AC_DRIVEN.items():
        for net in ["TOP"] + bench.inner_nets(N_BITS):
            current = 0.0
            for name, ends in circuit_nets().items():
                if net in ends:
                    other = ends[1] if ends[0] == net else ends[0]
                    if (net in driven) != (other in driven):
                        current += values.get(name, 0.0) * C0_FF * (-1 if net in driven else 1)
            found[f"ac_{run}_{net}".lower()] = current
    return found


def synthetic_found(values, terms=PLANTED, measured_values=None):
    """What parse() returns for a run of the bench on the planted sample, with the AC results of
    measured_values when it is given."""
    fitted, held = bench.runs(N_BITS)
    found = ac_output(values if measured_values is None else measured_values)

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
    assert results["v1_parasitic_c0"] == pytest.approx(
        PARASITICS["P_V1"] + PARASITICS["P_A"] + PARASITICS["P_CT"], abs=1e-9)
    assert bench.verdict(results) is None


def test_planted_couplings_are_recovered():
    values = {**planted_values(), **COUPLINGS}
    found, fitted, held = synthetic_found(values)
    results, measured, c0, terms = bench.evaluate(found, fitted, held, VREF)
    assert c0 == pytest.approx(C0_FF, rel=1e-12)
    for name in ProposedArray(N_BITS).names:
        assert measured[name] == pytest.approx(values.get(name, 0.0), abs=1e-9), name
    assert terms.q_top == pytest.approx(PLANTED.q_top, abs=1e-9)
    assert terms.q_v1 == pytest.approx(PLANTED.q_v1, abs=1e-9)
    assert terms.q_switch == pytest.approx(PLANTED.q_switch, abs=1e-9)
    assert results["heldout_misfit_lsb"] < 1e-9
    assert results["fit_residual_lsb"] < 1e-9
    assert bench.verdict(results) is None

    # V1's load with D(0) = 1 by hand: all that the V1 run reads on its driven nets, less TOP, C_B's plate and C_C
    group = -(found["ac_v1_v1"] + found["ac_v1_a"] + found["ac_v1_bot_ct"])
    load = (group - found["ac_v1_top"] - found["ac_v1_bot_cb"]) / C0_FF - 1.0
    assert results["v1_parasitic_c0"] == pytest.approx(load, abs=1e-9)


@pytest.mark.parametrize("name", ["P_TOP_V1", "P_CA_V1", "P_CA_CT", "P_CT_C1", "P_V1_C1"])
def test_a_coupling_missing_from_the_ac_output_fails_the_held_out_codes(name):
    # 0.03 C0 of coupling is in the levels but not in the AC results
    values = planted_values()
    found, fitted, held = synthetic_found({**values, name: 0.03}, measured_values=values)
    results = bench.evaluate(found, fitted, held, VREF)[0]
    assert results["fit_residual_lsb"] < bench.RESIDUAL_LIMIT_LSB
    assert results["heldout_misfit_lsb"] > bench.RESIDUAL_LIMIT_LSB
    assert "held-out code" in bench.verdict(results)


@pytest.mark.parametrize("key, name", [("ac_ct_bot_c3", "P_CT_C3"), ("ac_a_v1", "P_CA_V1"),
                                       ("ac_v1_bot_c2", "P_V1_C2")])
@pytest.mark.parametrize("below, passes", [(0.99e-4, True), (1.01e-4, False)])
def test_negative_coupling_past_the_floor_fails(key, name, below, passes):
    # the coupling is moved to just below zero; P_V1_C2 is what the V1 run reads less C_A's and C_T's
    values = {**planted_values(), **COUPLINGS}
    found, _, _ = synthetic_found(values)
    found[key] -= (values[name] + below) * C0_FF
    if passes:
        assert bench.capacitances(found, N_BITS)[0][name] == 0.0
    else:
        with pytest.raises(BenchError, match=f"coupling {name} measured -"):
            bench.capacitances(found, N_BITS)


@pytest.mark.parametrize("key, name, shares", [("ac_a_a", "P_A", ["P_A"]), ("ac_v1_v1", "CC", ["P_V1", "CC"])])
def test_negative_capacitance_to_vss_fails(key, name, shares):
    # what is left to VSS, less its share of a driven net's reading, and 0.001 C0 more; C_C takes
    # all of V1's when that is less than a unit
    values = {**planted_values(), **COUPLINGS}
    found, _, _ = synthetic_found(values)
    found[key] += (sum(values[share] for share in shares) + 0.001) * C0_FF
    with pytest.raises(BenchError, match=f"{name} measured -"):
        bench.capacitances(found, N_BITS)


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


@pytest.mark.parametrize("change, match", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ac_ct_bot_c1 ")), "missing"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ac_ct_")), "missing"),
    (lambda text: text.replace("ac_ct_bot_c4 = ", "ac_ct_bot_c4 = x"), "not a number"),
    (lambda text: text.replace("ac_ct_a = ", "ac_ct_a = inf\nac_ct_x = "), "ac_ct_a is inf"),
    (lambda text: text.replace("ac_ct_v1 = ", "ac_ct_v1 "), "unparsed line"),
    (lambda text: text + "\nac_ct_bot_cb = 0.1", "printed twice"),
    (lambda text: text + "\nac_ct_d0 = 0.1", "unexpected result"),
])
def test_missing_or_garbled_lines_of_the_ct_run_fail(change, match):
    found, _, _ = synthetic_found({**planted_values(), **COUPLINGS})
    with pytest.raises(BenchError, match=match):
        bench.parse(change(printed(found)), N_BITS, measure_names())


def test_ac_runs_of_the_deck():
    # D(0) and the nets driven in each AC run, read back from the deck
    fitted, held = bench.runs(N_BITS)
    ports = bench.cell_ports(N_BITS) + bench.inner_nets(N_BITS)
    deck, _ = bench.render("header.spice", "dut.spice", ports, N_BITS, 1.8, 1.8, fitted + held)
    runs, driven, d0, simulated = {}, set(), None, None
    for line in deck.splitlines():
        if line.startswith("alter VD0_DC dc="):
            d0 = float(line.split("=")[1])
        elif line.startswith("alter @VH_"):
            net, magnitude = line[len("alter @VH_"):].split("[acmag]=")
            driven = driven | {net} if magnitude == "1" else driven - {net}
        elif line.startswith("ac "):
            simulated = (d0, sorted(driven))
        elif line.startswith("let ac_") and simulated:
            runs[line.split("_")[1]] = simulated
            simulated = None
        elif line.startswith("tran "):
            assert not driven, "an AC source is left on for the transient"
    assert runs == {"top": (0.0, ["TOP"]), "a": (0.0, ["A"]), "ct": (0.0, ["BOT_CT"]),
                    "v1": (1.8, ["A", "BOT_CT", "V1"])}
    assert {name: sorted(nets) for name, nets in AC_DRIVEN.items()} == {name: nets for name, (_, nets) in runs.items()}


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


def planted_fit():
    """The fitted runs' levels of the planted sample and charges, in the model's present topology,
    and the terms fitted to them."""
    array = ProposedArray(N_BITS)
    values = planted_values()
    fitted, _ = bench.runs(N_BITS)
    measured = PLANTED.levels(array, values, VREF, fitted)
    terms = fit_terms(array, values, VREF, fitted, [measured[index, :len(run)] for index, run in enumerate(fitted)])
    return array, values, fitted, terms


def test_switch_charge_under_the_sd1_fault_is_sds_alone(monkeypatch):
    # the circuit of the sd1_tied_vss fault: Sd1's pair on VSS, so only Sd closes after the release,
    # and the switch charge is its own
    monkeypatch.setitem(topology.CONTROLS, "pair", "VSS")
    array, values, fitted, terms = planted_fit()
    for name in ("q_top", "q_v1", "q_switch"):
        assert getattr(terms, name) == pytest.approx(getattr(PLANTED, name), abs=1e-9), name

    # one state of D(0) = 1 from reset fewer leaves q_v1 without a spare state
    kept = [run for run in fitted if run != [1]]
    with pytest.raises(FitError, match="q_v1 has 1 state"):
        fit_terms(array, values, VREF, kept, [PLANTED.levels(array, values, VREF, [run])[0] for run in kept])


def test_terms_that_move_no_level_are_zero(monkeypatch):
    # with Sd and Sd1 both held open, V1 never reaches TOP: its charge and the switch charge move no
    # level and are zero, and TOP's charge keeps its spare states
    monkeypatch.setitem(topology.CONTROLS, "pair", "VSS")
    monkeypatch.setitem(topology.CONTROLS, "sd", "VSS")
    terms = planted_fit()[3]
    assert (terms.q_v1, terms.q_switch) == (0.0, 0.0)
    assert terms.q_top == pytest.approx(PLANTED.q_top, abs=1e-9)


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


@pytest.mark.parametrize("mode", [[], ["--carries"]])
def test_the_load_on_top_reaches_the_simulation_in_both_modes(monkeypatch, tmp_path, mode):
    seen = {}

    def recording(*args, **kwargs):
        seen.update(kwargs)
        raise BenchError("stopped after the call")

    monkeypatch.setattr(bench, "simulate", recording)
    argv = ["--header", "h.spice", "--netlist", "n.spice", "--folder", str(tmp_path), "--vdd", "1.8", "--load-ff", "20"]
    assert bench.main(argv + mode) == 1
    assert seen["load_ff"] == 20.0


def test_the_deck_holds_the_load_only_when_given():
    fitted, held = bench.runs(N_BITS)
    ports = bench.cell_ports(N_BITS) + bench.inner_nets(N_BITS)
    loaded, _ = bench.render("header.spice", "dut.spice", ports, N_BITS, 1.8, 1.8, fitted + held, load_ff=20.0)
    bare, _ = bench.render("header.spice", "dut.spice", ports, N_BITS, 1.8, 1.8, fitted + held)
    assert "CLOAD TOP 0 20f" in loaded.splitlines()
    assert not any(line.startswith("CLOAD") for line in bare.splitlines())


def test_ct_plate_to_v1_coupling_under_the_sd1_fault(monkeypatch):
    # with Sd1's pair on VSS, C_T's plate stays on VSS and its coupling to V1 loads V1 at odd codes:
    # measured, the held-out codes meet the model; left out of the AC output, the fit stops
    monkeypatch.setitem(topology.CONTROLS, "pair", "VSS")
    values = planted_values()
    found, fitted, held = synthetic_found({**values, "P_CT_V1": 0.3})
    assert bench.evaluate(found, fitted, held, VREF)[0]["heldout_misfit_lsb"] < 1e-6
    found, fitted, held = synthetic_found({**values, "P_CT_V1": 0.3}, measured_values=values)
    with pytest.raises(FitError, match="fit residual"):
        bench.evaluate(found, fitted, held, VREF)


def test_ct_plate_to_vss_under_the_sd1_fault(monkeypatch):
    # With Sd1's pair on VSS, C_T's plate sits on VSS at odd codes too, so its own parasitic loads
    # nothing. Measured apart, the held-out codes meet the model. Lumped into V1's, as the bench once
    # measured it, the held-out codes miss (0.022 LSB on the extracted SG13G2 block).
    monkeypatch.setitem(topology.CONTROLS, "pair", "VSS")
    values = {**planted_values(), "P_CT": 0.4}
    found, fitted, held = synthetic_found(values)
    results, measured, _, _ = bench.evaluate(found, fitted, held, VREF)
    assert results["heldout_misfit_lsb"] < 1e-6
    assert measured["P_CT"] == pytest.approx(0.4, abs=1e-9)
    lumped = {**values, "P_CT": 0.0, "P_V1": values["P_V1"] + 0.4}
    found, fitted, held = synthetic_found(values, measured_values=lumped)
    with pytest.raises(FitError, match="fit residual"):
        bench.evaluate(found, fitted, held, VREF)


def test_ct_plate_to_vss_loads_v1_like_its_own_parasitic_at_odd_codes():
    # without the fault C_T's plate joins V1 whenever D(0) is 1, so the split changes no level from reset
    array = ProposedArray(N_BITS)
    apart = from_reset(array, {"P_V1": 0.2, "P_CT": 0.3})[0]
    lumped = from_reset(array, {"P_V1": 0.5})[0]
    assert apart[1::2] == pytest.approx(lumped[1::2], abs=1e-12)


# ngspice start-up lines

def test_the_init_is_signoffs_where_it_gives_one(monkeypatch, tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi /kit/psp103_nqs.osdi\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    assert "osdi /kit/psp103_nqs.osdi" in bench.spice_init()


def test_an_init_folder_without_its_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="holds no .spiceinit"):
        bench.spice_init()


def test_without_signoff_the_init_is_one_thread(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert bench.spice_init().splitlines()[0] == "set num_threads=1"


# a run that stops on too small a timestep is repeated once

def _fake_ngspice(monkeypatch, results):
    decks = []

    def run(folder):
        decks.append((folder / bench.DECK).read_text())
        status, output = results.pop(0)
        (folder / bench.LOG).write_text(output)
        return status, output

    monkeypatch.setattr(bench, "run_ngspice", run)
    monkeypatch.setattr(bench, "parse", lambda text, n_bits, names: text)
    return decks


@pytest.fixture
def netlist(tmp_path):
    from gilcap.dac.schematic import render_dac
    from gilcap.kits import load_kit

    path = tmp_path / "cells.spice"
    path.write_text(render_dac(load_kit("sky130A")))
    (tmp_path / "header.spice").write_text("* header\n")
    return path


def test_a_run_that_stops_on_the_timestep_is_repeated_at_the_tighter_options(monkeypatch, tmp_path, netlist):
    decks = _fake_ngspice(monkeypatch, [(1, "doAnalyses: TRAN:  Timestep too small; time = 5.3e-06"), (0, "levels")])
    found, _, _ = bench.simulate(tmp_path / "header.spice", netlist, tmp_path, 1.8, 1.8)
    assert found == "levels"
    assert [f".option {bench.OPTIONS}" in deck for deck in decks] == [True, False]
    assert f".option {bench.RETRY_OPTIONS}" in decks[1]
    assert "Timestep too small" in (tmp_path / bench.FIRST_LOG).read_text()


def test_another_failure_is_not_repeated(monkeypatch, tmp_path, netlist):
    decks = _fake_ngspice(monkeypatch, [(1, "Error: singular matrix"), (0, "levels")])
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        bench.simulate(tmp_path / "header.spice", netlist, tmp_path, 1.8, 1.8)
    assert len(decks) == 1


def test_a_repeat_that_fails_too_fails(monkeypatch, tmp_path, netlist):
    too_small = "doAnalyses: TRAN:  Timestep too small"
    decks = _fake_ngspice(monkeypatch, [(1, too_small), (1, too_small)])
    with pytest.raises(BenchError, match="ngspice exited with 1"):
        bench.simulate(tmp_path / "header.spice", netlist, tmp_path, 1.8, 1.8)
    assert len(decks) == 2
