"""The proposed array as an ngspice deck of ideal capacitors and switches, to check the model."""

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from ..netlist import templates
from . import model
from .topology import ProposedArray, check_vref

C0 = 1e-15
DECK = "ideal_array.spice"

# times in ps
STEP = 1000
EDGE = 20
OPTIONS = {"reltol": 1e-6, "abstol": 1e-15, "vntol": 1e-9, "chgtol": 1e-20, "g_on": 1e-3, "g_off": 1e-15,
           "step": 10, "max_step": 200}

# Sd, Sd1, C_T's VSS NMOS, then the reset switches
SWITCHES = [("SD", "A", "V1", "SD"), ("SD1", "CTB", "V1", "SD1"), ("CTN", "CTB", "0", "CTN"),
            ("RTOP", "TOP", "0", "RST"), ("RV1", "V1", "0", "RST"), ("RA", "A", "0", "RST")]

_templates = templates(Path(__file__).parent / "templates")
_result = re.compile(r"^(top_\d+_\d+) = (\S+)$")
_failure = re.compile(r"error|abort|fatal|too small", re.IGNORECASE)


class IdealSpiceError(RuntimeError):
    pass


class _Wave:
    """PWL points of one source; every change ramps over EDGE from the given time."""

    def __init__(self, value):
        self.value = value
        self.points = [(0, value)]

    def move(self, time, value):
        if value != self.value:
            self.points += [(time, self.value), (time + EDGE, value)]
            self.value = value


def from_reset_slots(array):
    return [[code] for code in range(array.codes)]


def sar_slots(array):
    return [model.sar_path(array, code) or [0] for code in range(array.codes)]


def _schedule(array, slots, vref):
    """Control and driver waves, and the averaging window of each held code."""
    reset = _Wave(1)
    switches = {"SD": _Wave(0), "SD1": _Wave(0), "CTN": _Wave(1)}
    plates = {f"PLATE{bit}": _Wave(0.0) for bit in array.binary_bits()}
    reference = _Wave(0.0)
    windows = []

    def set_switches(time, code):
        closed = array.switches(np.array([code]))
        targets = {name: int(state[0]) for name, state in zip(("SD", "SD1", "CTN"), closed)}
        for name, wave in switches.items():
            if targets[name] < wave.value:
                wave.move(time, targets[name])
        for name, wave in switches.items():
            if targets[name] > wave.value:
                wave.move(time + STEP, targets[name])

    def drive(time, code):
        for bit in array.binary_bits():
            plates[f"PLATE{bit}"].move(time, vref * ((code >> bit) & 1))
        reference.move(time, vref)

    def hold(time, slot, trial):
        windows.append((f"top_{slot}_{trial}", time + STEP, time + 2 * STEP - 5 * EDGE))
        return time + 2 * STEP

    time = 0
    for slot, codes in enumerate(slots):
        # reset, with the D(0) pair set while RST is asserted
        reset.move(time, 1)
        for wave in plates.values():
            wave.move(time + STEP, 0.0)
        reference.move(time + STEP, 0.0)
        set_switches(time + 2 * STEP, codes[0])
        reset.move(time + 4 * STEP, 0)
        drive(time + 5 * STEP, codes[0])
        time = hold(time + 5 * STEP, slot, 0)

        # later trials: open before close, then move the plates
        for trial, code in enumerate(codes[1:], start=1):
            set_switches(time, code)
            drive(time + 2 * STEP, code)
            time = hold(time + 2 * STEP, slot, trial)

    controls = [("RST", reset.points)] + [(name, wave.points) for name, wave in switches.items()]
    drivers = list(plates.items()) + [("REFB", reference)]
    drivers = [(name, wave.points) for name, wave in drivers]
    return controls, drivers, windows, time


def render(array, slots, values=None, vref=1.0):
    """The deck and the names of its measurements, slot by slot."""
    if array.kind != "proposed":
        raise IdealSpiceError(f"the ideal deck models the proposed array, not the {array.kind} one")
    table = array.values(values)
    if table.shape[0] != 1:
        raise IdealSpiceError(f"one set of capacitor values per deck, got {table.shape[0]}")
    vref = check_vref(vref, IdealSpiceError)
    if not slots or not all(len(codes) for codes in slots):
        raise IdealSpiceError("every slot needs at least one code")
    slots = [[int(code) for code in array.check_codes(codes)] for codes in slots]

    farads = {name: f"{value * C0:.15g}" for name, value in zip(array.names, table[0])}
    controls, drivers, windows, stop = _schedule(array, slots, vref)
    deck = _templates.get_template(DECK + ".j2").render(
        n_bits=array.n_bits, bits=list(array.binary_bits()), farads=farads, options=OPTIONS, switches=SWITCHES,
        controls=controls, drivers=drivers, windows=windows, stop=stop)
    names = [[f"top_{slot}_{trial}" for trial in range(len(codes))] for slot, codes in enumerate(slots)]
    return deck, names


def parse(text, names):
    """TOP of every measurement, slot by slot, from ngspice's output; any gap or fault raises."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if _failure.search(line):
            raise IdealSpiceError(f"ngspice reported: {line}")
        if not line.startswith("top_"):
            continue
        match = _result.match(line)
        if not match:
            raise IdealSpiceError(f"unparsed line: {line}")
        name, text_value = match.groups()
        if name in found:
            raise IdealSpiceError(f"{name} printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise IdealSpiceError(f"{name} is not a number: {text_value}") from None
        if not math.isfinite(value):
            raise IdealSpiceError(f"{name} is {text_value}")
        found[name] = value

    expected = [name for slot in names for name in slot]
    missing = [name for name in expected if name not in found]
    if missing:
        raise IdealSpiceError(f"{len(missing)} measurements missing, first {missing[0]}")
    unknown = sorted(set(found) - set(expected))
    if unknown:
        raise IdealSpiceError(f"unexpected measurement {unknown[0]}")
    return [np.array([found[name] for name in slot]) for slot in names]


def simulate(array, slots, values=None, vref=1.0, folder=None):
    """TOP of each held code, slot by slot, from one batch ngspice run in its own folder."""
    deck, names = render(array, slots, values, vref)
    if shutil.which("ngspice") is None:
        raise IdealSpiceError("ngspice is not on PATH")
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="gilcap_ideal_") as scratch:
            return _run(deck, names, Path(scratch))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if any(folder.iterdir()):
        raise IdealSpiceError(f"run folder {folder} is not empty")
    return _run(deck, names, folder)


def _run(deck, names, folder):
    (folder / DECK).write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "-n", DECK], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise IdealSpiceError(f"ngspice exited with {done.returncode} in {folder}")
    return parse(done.stdout + "\n" + done.stderr, names)


def from_reset(array, values=None, vref=1.0, folder=None):
    """TOP (codes,) for every code applied right after a reset."""
    return np.array([top[-1] for top in simulate(array, from_reset_slots(array), values, vref, folder)])


def sar_order(array, values=None, vref=1.0, folder=None):
    """TOP of every trial of every code's SAR path, one slot a code, each slot after one reset."""
    return simulate(array, sar_slots(array), values, vref, folder)


ORDERS = ("from reset", "SAR order")


def compare(n_bits, order, folder=None, values=None, vref=1.0):
    """Largest |model - ngspice| over every held level, as a fraction of VREF.

    In SAR order every trial is compared, not only the last, because the trial codes of one
    SAR search are the codes whose own searches end there.
    """
    if order not in ORDERS:
        raise IdealSpiceError(f"unknown order {order!r}: use {' or '.join(ORDERS)}")
    array = ProposedArray(n_bits)
    if order == "from reset":
        spice = from_reset(array, values, vref, folder)
        expected = model.from_reset(array, values, vref)[0]
        return float(np.max(np.abs(expected - spice)) / vref)

    slots = sar_slots(array)
    spice = simulate(array, slots, values, vref, folder)
    expected = model.sar_order(array, values, vref)[0]
    gaps = [abs(expected[code] - level) for codes, levels in zip(slots, spice) for code, level in zip(codes, levels)]
    return float(max(gaps) / vref)
