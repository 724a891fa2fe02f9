"""Linearity of the transistor-level DAC: capacitor values from AC runs, charge terms and held-out
codes from one transient, and every level from the behavioural model."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import jinja2
import numpy as np

from .carries import STEPS, model_steps, worst_gap
from .fit import RESIDUAL_LIMIT_LSB, FitError, held_out
from .linearity import LinearityError, linearity
from .ports import PortError, extend_ports, port_names
from .terms import fit_terms, from_reset_runs, misfit, sar_runs, sequences
from .topology import ProposedArray, TopologyError

CELL = "gilcap_dac8"
N_BITS = 8
DECK = "linearity.spice"
NETLIST = "dut.spice"
LOG = "linearity.log"
# the log of a run that stopped on too small a timestep, before its repeat
FIRST_LOG = "linearity_first.log"
WEIGHTS = "weights.csv"

# a level must hold to this between two samples of its hold, and TOP must sit this close to VSS
# at the end of each reset, or the levels are not worth fitting
SETTLED_LSB = 0.002

FREQUENCY = 1e6
# AC runs by name: D(0) and the nets driven together. With D(0) = 1, V1 and the plates of C_A and
# C_T are one net, so they are driven together. C_T's plate alone is driven with D(0) = 0, where
# its NMOS holds it on VSS, to tell its couplings from V1's.
AC_RUNS = {"top": (0, ["TOP"]), "a": (0, ["A"]), "ct": (0, ["BOT_CT"]), "v1": (1, ["V1", "A", "BOT_CT"])}
# A coupling below zero by less than this many C0 is read as zero, and one further below fails the
# run. The BSIM transcapacitances are not reciprocal, so Sd open reads -0.0006 fF between A and V1
# on the schematic at ss_hot.
COUPLING_FLOOR_C0 = 1e-4
HOLD_OHM = 1e-3
OPEN_OHM = 1e15
# Gear integration, because the trapezoidal rule put code 2^N - 1 1.2 LSB away from a run at
# reltol=1e-5, where Gear at the default reltol stays within 0.003 LSB of it. The looser reltol and
# truncation error below cost a third of the CPU of reltol=1e-3, and on one sample at each corner
# they put every level within 0.0006 LSB of a run at reltol=1e-5, trtol=1 and a 5 ns largest step.
OPTIONS = "reltol=3e-3 method=gear trtol=50"
# At these tolerances a PSP run on SG13G2 can stop at an edge with "Timestep too small" (one ff_cold
# sample of forty in the first run); such a run is repeated once at ngspice's own truncation error.
RETRY_OPTIONS = "reltol=1e-3 method=gear"

# times in ns: the code moves as RST reaches its high level and is held while RST falls. At ss_hot
# a reset of 200 ns left TOP 0.004 LSB off VSS and a hold of 150 ns still moved by 0.002 LSB.
TIMING = {"edge": 0.1, "code_delay": 0.1, "reset": 400.0, "hold": 250.0, "early": 30.0, "step": 0.1, "max_step": 50.0}

# gilcap.netlist has the same environment, but importing it loads klayout, which costs most of a
# second of the sample's CPU
_templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
                                undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                trim_blocks=True, lstrip_blocks=True)
_line = re.compile(r"^((?:ac|level|early|reset)_\w+) = (\S+)$", re.IGNORECASE)
_too_small = re.compile(r"timestep too small", re.IGNORECASE)
_failure = re.compile(r"error|abort|fatal|too small|singular", re.IGNORECASE)


# one ngspice thread, and sky130A's models as the kit's own decks read them
DEFAULT_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(RuntimeError):
    pass


def inner_nets(n_bits):
    return ["V1", "A"] + [f"BOT_C{bit}" for bit in range(1, n_bits)] + ["BOT_CT", "BOT_CB"]


def cell_ports(n_bits):
    return ["VDD", "VSS", "VREF", "RST"] + [f"D{bit}" for bit in reversed(range(n_bits))] + ["TOP"]


def runs(n_bits):
    """Fitted runs and held-out runs of codes, each run after one reset.

    The fitted runs pin the charge left on TOP (two codes with D(0) = 0), on V1 (codes 1 and
    2^N - 3) and by Sd and Sd1 closing after the release (two codes reached from the code below).
    The held-out runs are 2^N - 1, 2^N - 2, 2^(N-1) + 1 and 2^(N-1) - 1 from reset, and the
    fitted code 2^N - 3 after 2^N - 2, which is the last step of its SAR search.
    """
    full = (1 << n_bits) - 1
    alternate = sum(1 << bit for bit in range(1, n_bits, 2))
    other = sum(1 << bit for bit in range(2, n_bits, 2))
    fitted = [[alternate, alternate | 1], [other, other | 1], [1], [full - 2]]
    top, below, above_half, below_half = held_out(n_bits)
    return fitted, [[top], [below, full - 2], [above_half], [below_half]]


def carry_runs(n_bits):
    """The runs of the carries, in the order of carries.STEPS: each code and the code below from
    reset, and the code reached from the code below without a reset."""
    quarter = 1 << (n_bits - 2)
    codes = {"q1": quarter, "mid": 2 * quarter, "q3": 3 * quarter}
    reset = [[[codes[name] - 1], [codes[name]]] for name in ("q1", "mid", "q3")]
    return [run for pair in reset for run in pair] + [[codes[name] - 1, codes[name]] for name in ("q1", "mid", "q3")]


def carry_steps(levels, vref, n_bits):
    """The six steps of carries.STEPS in LSB from the levels of carry_runs."""
    lsb = vref / (1 << n_bits)
    reset = [(levels[2 * index + 1][0] - levels[2 * index][0]) / lsb for index in range(3)]
    searched = [(levels[6 + index][1] - levels[6 + index][0]) / lsb for index in range(3)]
    return dict(zip([name for name, _, _ in STEPS], [float(step) for step in reset + searched]))


# schedule

class _Wave:
    def __init__(self, value, edge):
        self.value = value
        self.edge = edge
        self.points = [(0.0, value)]

    def move(self, time, value):
        if value != self.value:
            self.points += [(round(time, 4), self.value), (round(time + self.edge, 4), value)]
            self.value = value


def schedule(all_runs, n_bits, vdd, timing=TIMING):
    """PWL points of RST and of every D, and the times of each measurement."""
    edge = timing["edge"]
    reset = _Wave(0.0, edge)
    data = [_Wave(0.0, edge) for _ in range(n_bits)]
    measures = []

    def apply(time, code):
        for bit, wave in enumerate(data):
            wave.move(time, vdd * ((code >> bit) & 1))

    def hold(time, index, step):
        end = time + timing["hold"]
        measures.append((f"early_{index}_{step}", round(end - timing["early"], 4)))
        measures.append((f"level_{index}_{step}", round(end, 4)))
        return end

    # RST starts low, so the AC runs see the block released
    time = edge
    for index, codes in enumerate(all_runs):
        reset.move(time, vdd)
        apply(time + timing["code_delay"], codes[0])
        time += timing["reset"]
        measures.append((f"reset_{index}", round(time - edge, 4)))
        reset.move(time, 0.0)
        time = hold(time + edge, index, 0)
        for step, code in enumerate(codes[1:], start=1):
            apply(time, code)
            time = hold(time, index, step)
    waves = {"reset": reset.points, "data": [(bit, wave.points) for bit, wave in enumerate(data)]}
    return waves, measures, round(time + edge, 4)


# deck

def render(header, netlist, ports, n_bits, vdd, vref, all_runs, timing=TIMING, load_ff=0.0, options=OPTIONS):
    inner = inner_nets(n_bits)
    held = ["TOP"] + inner
    bias = {net: vref / 2 for net in ("TOP", "V1", "A")}
    bias.update({f"BOT_C{bit}": 0.0 for bit in range(1, n_bits)})
    bias.update({"BOT_CT": 0.0, "BOT_CB": vref})

    # the block's ports by name, in the netlist's own order, then the added nets
    nets = {port: port for port in cell_ports(n_bits)}
    nets["VSS"] = "0"
    known = {port.lower(): net for port, net in nets.items()}
    known.update({net.lower(): net for net in inner})
    connections = []
    for port in ports:
        if port.lower() not in known:
            raise BenchError(f"{CELL} has a port {port} that the bench does not know")
        connections.append(known[port.lower()])
    missing = sorted(set(known.values()) - set(connections))
    if missing:
        raise BenchError(f"{CELL} lacks the port(s) {', '.join(missing)}")

    ac_runs = [{"name": name, "d0": vdd * d0, "ct_bias": vref / 2 * d0, "driven": driven}
               for name, (d0, driven) in AC_RUNS.items()]
    waves, measures, stop = schedule(all_runs, n_bits, vdd, timing)
    deck = _templates.get_template("linearity_bench.spice.j2").render(
        cell=CELL, header=header, netlist=netlist, options=options, vdd=vdd, vref=vref,
        reset=waves["reset"], data=waves["data"], connections=connections,
        held=[(net, bias[net]) for net in held], hold_ohm=HOLD_OHM, open_ohm=OPEN_OHM,
        ac_runs=ac_runs, frequency=f"{FREQUENCY:g}", step=timing["step"], stop=stop,
        max_step=timing["max_step"], measures=measures, load_ff=f"{load_ff:g}" if load_ff else "")
    return deck, [name for name, _ in measures]


def parse(text, n_bits, measure_names):
    """AC capacitances and transient levels by name; any gap, repeat, garble or ngspice fault raises."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if _failure.search(line):
            raise BenchError(f"ngspice reported: {line}")
        if not line.lower().startswith(("ac_", "level_", "early_", "reset_")):
            continue
        match = _line.match(line)
        if not match:
            raise BenchError(f"unparsed line: {line}")
        name, value = match.groups()
        name = name.lower()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is {value}")
        found[name] = number

    # ngspice prints vector names in lower case
    expected = [f"ac_{run}_{net}".lower() for run in AC_RUNS for net in ["TOP"] + inner_nets(n_bits)]
    expected += [name.lower() for name in measure_names]
    absent = [name for name in expected if name not in found]
    if absent:
        raise BenchError(f"{len(absent)} results missing from ngspice's output, first {absent[0]}")
    unknown = sorted(set(found) - set(expected))
    if unknown:
        raise BenchError(f"unexpected result {unknown[0]}")
    return found


# capacitor values

def capacitances(found, n_bits):
    """Capacitor values of the model in units of C0, the mean measured unit, and C0 in fF.

    An AC run drives some held nets and reads the current of every other held net, so it gives each
    capacitor to a held net directly, and the rest of the driven nets' total goes to VSS.
    """
    def coupled(run, net):
        return found[f"ac_{run}_{net}".lower()]

    def total(run, driven):
        return -sum(coupled(run, net) for net in driven)

    binary = [f"C{bit}" for bit in range(1, n_bits)]
    plates = {name: f"BOT_{name}" for name in binary + ["CT", "CB"]}

    # TOP
    femtofarads = {name: coupled("top", plates[name]) for name in binary + ["CT"]}
    femtofarads["CA"] = coupled("top", "A")
    couplings = {"P_TOP_V1": coupled("top", "V1"), "P_TOP_CB": coupled("top", "BOT_CB")}
    p_top = total("top", ["TOP"]) - sum(femtofarads.values()) - sum(couplings.values())

    # C_A's plate and C_T's plate, each alone with D(0) = 0
    from_a = {"P_CA_V1": coupled("a", "V1"), "P_CA_CT": coupled("a", "BOT_CT"), "P_CA_CB": coupled("a", "BOT_CB")}
    from_a.update({f"P_CA_{name}": coupled("a", plates[name]) for name in binary})
    p_a = total("a", ["A"]) - coupled("a", "TOP") - sum(from_a.values())
    couplings.update(from_a)
    couplings.update({f"P_CT_{name}": coupled("ct", plates[name]) for name in binary})
    # C_T's plate to V1, which holds it when Sd1 is open and nothing when it is closed
    couplings["P_CT_V1"] = coupled("ct", "V1")
    # C_T's plate to VSS, which loads V1 only while Sd1 joins them
    others = ["TOP"] + [net for net in inner_nets(n_bits) if net != "BOT_CT"]
    p_ct = total("ct", ["BOT_CT"]) - sum(coupled("ct", net) for net in others)

    # V1, C_A's plate and C_T's plate form one net when D(0) is 1. V1's coupling to C_B's plate joins
    # the nets of C_B in every state, so no run tells it from C_B, and C_T's plate's acts as C_B
    # whenever that plate is not on VSS, so both are counted in C_B.
    group = ["V1", "A", "BOT_CT"]
    couplings.update({f"P_V1_{name}": coupled("v1", plates[name]) - couplings[f"P_CA_{name}"]
                      - couplings[f"P_CT_{name}"] for name in binary})
    femtofarads["CB"] = coupled("v1", "BOT_CB") - couplings["P_CA_CB"]
    moving = sum(coupled("v1", plates[name]) for name in binary + ["CB"])
    on_v1 = total("v1", group) - coupled("v1", "TOP") - moving - p_a - p_ct

    if any(value <= 0 for value in femtofarads.values()):
        bad = next(name for name, value in femtofarads.items() if value <= 0)
        raise BenchError(f"capacitor {bad} measured {femtofarads[bad]:.4g} fF, not a positive value")
    units = sum(2 ** (bit - 1) for bit in range(1, n_bits)) + 3
    c0 = sum(femtofarads.values()) / units

    # C_C's bottom plate is VSS, so only its sum with V1's parasitic can be measured. We give C_C one
    # mean unit and V1 the rest, or C_C all of it when that is less than a unit.
    cc = min(1.0, on_v1 / c0)
    values = {name: value / c0 for name, value in femtofarads.items()}
    values.update({"CC": cc, "P_TOP": p_top / c0, "P_V1": on_v1 / c0 - cc, "P_A": p_a / c0, "P_CT": p_ct / c0})
    for name in ("P_TOP", "P_V1", "P_A", "P_CT", "CC"):
        if values[name] < 0:
            raise BenchError(f"{name} measured {values[name] * c0:.4g} fF, a negative capacitance")

    # couplings
    for name, value in couplings.items():
        if value < -COUPLING_FLOOR_C0 * c0:
            raise BenchError(f"coupling {name} measured {value:.4g} fF, a negative capacitance")
        values[name] = max(value, 0.0) / c0
    return values, c0


# checks

def levels_of(found, all_runs):
    return [np.array([found[f"level_{index}_{step}"] for step in range(len(codes))])
            for index, codes in enumerate(all_runs)]


def check_settled(found, all_runs, vref, n_bits):
    lsb = vref / (1 << n_bits)
    for index, codes in enumerate(all_runs):
        if abs(found[f"reset_{index}"]) > SETTLED_LSB * lsb:
            raise BenchError(f"TOP is {found[f'reset_{index}'] / lsb:.4g} LSB from VSS at the end of reset "
                             f"{index}, more than {SETTLED_LSB} LSB")
        for step, code in enumerate(codes):
            drift = abs(found[f"level_{index}_{step}"] - found[f"early_{index}_{step}"]) / lsb
            if drift > SETTLED_LSB:
                raise BenchError(f"code {code} of run {index} moved {drift:.4g} LSB over the end of its hold, "
                                 f"more than {SETTLED_LSB} LSB")


def figures(array, values, vref, terms, held_misfit):
    """The bench's figures from all 2^N levels, applied from reset and in SAR order."""
    reset = sequences(array, values, vref, from_reset_runs(array), terms.injected(), terms.q_switch)[0, :, 0]
    paths = sar_runs(array)
    sar = sequences(array, values, vref, paths, terms.injected(), terms.q_switch)[0]
    sar = np.array([sar[code, len(path) - 1] for code, path in enumerate(paths)])
    applied, searched = linearity(reset, array.n_bits, vref), linearity(sar, array.n_bits, vref)
    return {
        "dnl_max_lsb": abs(float(applied.dnl_worst)),
        "inl_max_lsb": abs(float(applied.inl_worst)),
        "missing_levels": int(applied.missing),
        "gain_error_lsb": float(applied.gain_error_lsb),
        "sar_dnl_max_lsb": abs(float(searched.dnl_worst)),
        "sar_inl_max_lsb": abs(float(searched.inl_worst)),
        "heldout_misfit_lsb": float(held_misfit),
        "fit_residual_lsb": float(terms.residual_lsb),
        "v1_parasitic_c0": v1_parasitic(array, values),
    }


def v1_parasitic(array, values):
    """Capacitance of V1 with D(0) = 1 to nets other than TOP and C_B's plate, less C_C's unit, in C0."""
    moving = sum(values[f"P_{net}_C{bit}"] for net in ("V1", "CA", "CT") for bit in array.binary_bits())
    return float(values["P_V1"] + values["P_A"] + values["P_CT"] + values["CC"] - 1.0 + moving)


def verdict(results):
    """Why the run fails, or None. The figures are printed either way, so a miss can be read."""
    if results["heldout_misfit_lsb"] > RESIDUAL_LIMIT_LSB:
        return (f"a held-out code misses its prediction by {results['heldout_misfit_lsb']:.4g} LSB, "
                f"more than {RESIDUAL_LIMIT_LSB} LSB")
    return None


def write_weights(path, values, c0, terms):
    rows = [("C0", c0, "fF")] + [(name, value, "C0") for name, value in values.items()]
    rows += [(name, getattr(terms, name) * c0, "fC") for name in ("q_top", "q_v1", "q_switch")]
    text = "# generated by gilcap.dac.linearity_bench: the sample's capacitor values and charge terms\n"
    text += "name,value,unit\n" + "".join(f"{name},{value:.10g},{unit}\n" for name, value, unit in rows)
    Path(path).write_text(text)


# run

def spice_init():
    """The start-up lines of the bench's ngspice: signoff's, where it gives them, since they load the
    kit's compiled device models (SG13G2's PSP), else those that sky130A needs."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given:
        path = Path(given) / ".spiceinit"
        if not path.is_file():
            raise BenchError(f"SPICE_USERINIT_DIR names {given}, which holds no .spiceinit")
        return path.read_text()
    return DEFAULT_INIT


def simulate(header, netlist, folder, vdd, vref, n_bits=N_BITS, timing=TIMING, held=None, load_ff=0.0):
    """The parsed results of one ngspice run of the bench in its folder, with the runs of `held`
    in place of the held-out codes when it is given, and a load on TOP."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    inner = inner_nets(n_bits)
    try:
        extended = extend_ports(text, CELL, inner)
        ports = port_names(extended, CELL)
    except PortError as error:
        raise BenchError(str(error)) from None
    (folder / NETLIST).write_text(extended)

    fitted, standard = runs(n_bits)
    held = standard if held is None else held
    all_runs = fitted + held
    (folder / ".spiceinit").write_text(spice_init())

    def attempt(options):
        deck, names = render(Path(header).resolve(), NETLIST, ports, n_bits, vdd, vref, all_runs, timing, load_ff,
                             options)
        (folder / DECK).write_text(deck)
        return run_ngspice(folder), names

    (status, output), names = attempt(OPTIONS)
    if status != 0 and _too_small.search(output):
        (folder / LOG).rename(folder / FIRST_LOG)
        (status, output), names = attempt(RETRY_OPTIONS)
    if status != 0:
        raise BenchError(f"ngspice exited with {status}, see {folder / LOG}")
    return parse(output, n_bits, names), fitted, held


def run_ngspice(folder):
    """ngspice on the folder's deck, with its output kept in the folder's log: (exit status, output)."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment, capture_output=True, text=True)
    (Path(folder) / LOG).write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + "\n" + done.stderr


def evaluate(found, fitted, held, vref, n_bits=N_BITS):
    """Figures, capacitor values, C0 and charge terms from the parsed results of one run."""
    array = ProposedArray(n_bits)
    check_settled(found, fitted + held, vref, n_bits)
    values, c0 = capacitances(found, n_bits)
    levels = levels_of(found, fitted + held)
    terms = fit_terms(array, values, vref, fitted, levels[:len(fitted)])
    held_misfit, _, _ = misfit(terms, array, values, vref, held, levels[len(fitted):])
    return figures(array, values, vref, terms, held_misfit), values, c0, terms


def evaluate_carries(found, fitted, carried, vref, n_bits=N_BITS):
    """Measured carry steps, the steps that the model predicts from this sample's capacitor values
    and fitted charge terms, and those of ideal units."""
    array = ProposedArray(n_bits)
    check_settled(found, fitted + carried, vref, n_bits)
    values, _ = capacitances(found, n_bits)
    levels = levels_of(found, fitted + carried)
    terms = fit_terms(array, values, vref, fitted, levels[:len(fitted)])
    measured = carry_steps(levels[len(fitted):], vref, n_bits)
    predicted = carry_steps(list(terms.levels(array, values, vref, carried)), vref, n_bits)
    ideal = model_steps(n_bits)
    reset_names = [name for name, _, from_reset in STEPS if from_reset]
    sar_names = [name for name, _, from_reset in STEPS if not from_reset]
    results = dict(measured)
    results.update({f"model_{name}": value for name, value in predicted.items()})
    results.update({"reset_model_gap_lsb": worst_gap(measured, predicted, reset_names),
                    "sar_model_gap_lsb": worst_gap(measured, predicted, sar_names),
                    "reset_ideal_gap_lsb": worst_gap(measured, ideal, reset_names),
                    "sar_ideal_gap_lsb": worst_gap(measured, ideal, sar_names),
                    "fit_residual_lsb": float(terms.residual_lsb)})
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"linearity bench of {CELL}")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--vref-ratio", type=float, default=1.0, help="VREF as a fraction of VDD")
    parser.add_argument("--carries", action="store_true",
                        help="simulate the carries in place of the held-out codes and compare them with the model")
    parser.add_argument("--load-ff", type=float, default=0.0, help="capacitance on TOP in fF")
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "folder", "vdd"):
        if getattr(args, name) is None:
            parser.error(f"no {name}: give --{name} or run under signoff")
    if not 0.5 <= args.vref_ratio <= 1.0:
        parser.error("VREF must lie from VDD/2 to VDD")
    if not (math.isfinite(args.load_ff) and args.load_ff >= 0):
        parser.error("the load on TOP must be a finite capacitance of 0 fF or more")
    vref = args.vdd * args.vref_ratio

    if args.carries:
        try:
            carried = carry_runs(N_BITS)
            found, fitted, _ = simulate(args.header, args.netlist, args.folder, args.vdd, vref, held=carried,
                                        load_ff=args.load_ff)
            results = evaluate_carries(found, fitted, carried, vref)
        except (BenchError, FitError, TopologyError) as error:
            print(f"carries: {error}", file=sys.stderr)
            return 1
        for name, value in results.items():
            print(f"{name} = {value:.6g}")
        return 0

    try:
        found, fitted, held = simulate(args.header, args.netlist, args.folder, args.vdd, vref, load_ff=args.load_ff)
        results, values, c0, terms = evaluate(found, fitted, held, vref)
    except (BenchError, FitError, LinearityError, TopologyError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    write_weights(Path(args.folder) / WEIGHTS, values, c0, terms)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    failure = verdict(results)
    if failure:
        print(f"linearity: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
