"""Charge terms of the transistor-level DAC that no capacitor weight expresses, fitted to its levels.

The reset switches leave a charge on TOP and on V1 when they open, so the codes with D(0) = 0 and
with D(0) = 1 each have an offset. Sd and Sd1 put a further charge on V1 when they close after the
release rather than during the reset, which is how every odd code is reached in SAR order.
"""

from dataclasses import dataclass

import numpy as np

from .charge import Solver
from .fit import RESIDUAL_LIMIT_LSB, FitError
from .model import sar_path
from .topology import TOP, V1, check_vref

TERMS = ("q_top", "q_v1", "q_switch")

# a term that moves no level by more than this many LSB a C0 volt is taken as absent
INERT = 1e-9

# the states that pin each term, by the kind of state
PINNED = {"q_top": "reset, D(0) = 0", "q_v1": "reset, D(0) = 1", "q_switch": "Sd and Sd1 closing after the release"}


class SwitchedSolver(Solver):
    """The charge solver with a charge put on V1 whenever Sd or Sd1 closes in a state that follows a
    released state, not a reset. Both close together, so one charge stands for both, and for Sd's
    alone where Sd1 stays open."""

    def __init__(self, array, values, vref, switch_charge=0.0):
        super().__init__(array, values, vref)
        self.switch_charge = np.broadcast_to(np.asarray(switch_charge, dtype=float), (self.values.shape[0],))
        self.bottoms = [array.names.index("CT"), array.names.index("CA")]
        self.v1 = array.index(V1)

    def carried(self, old, volts, new):
        charge = super().carried(old, volts, new)
        released = ~np.all(old >= self.count, axis=(0, 1))
        closing = released & np.any([(old[bottom, 1] != self.v1) & (new[bottom, 1] == self.v1)
                                     for bottom in self.bottoms], axis=0)
        charge[:, closing, self.v1] += self.switch_charge[:, None]
        return charge


def sequences(array, values, vref, runs, injected=None, switch_charge=0.0):
    """TOP (samples, runs, steps) for runs of codes, each run after one reset. A shorter run holds
    its last code for the remaining steps."""
    if not runs or not all(len(run) for run in runs):
        raise FitError("every run needs at least one code")
    steps = max(len(run) for run in runs)
    padded = array.check_codes(np.array([list(run) + [run[-1]] * (steps - len(run)) for run in runs]).ravel())
    padded = padded.reshape(len(runs), steps)
    solver = SwitchedSolver(array, array.values(values), vref, switch_charge)
    states = [array.nets(padded[:, 0], reset=True)] + [array.nets(padded[:, step]) for step in range(steps)]
    top = array.floating.index(TOP)
    return np.stack([volts[..., top] for volts in solver.run(states, injected)[1:]], axis=-1)


def from_reset_runs(array):
    return [[code] for code in range(array.codes)]


def sar_runs(array):
    return [sar_path(array, code) or [0] for code in range(array.codes)]


def kind(run, step):
    """What a state of a run pins: a reset state by its D(0), Sd and Sd1 closing, or nothing new."""
    code = run[step]
    if step == 0:
        return PINNED["q_v1"] if code & 1 else PINNED["q_top"]
    if code & 1 and not run[step - 1] & 1:
        return PINNED["q_switch"]
    return "carried"


@dataclass(frozen=True)
class Terms:
    """Charges in C0 volts: left by the reset switches on TOP and V1, and put on V1 by Sd and Sd1
    closing after the release."""

    q_top: float
    q_v1: float
    q_switch: float
    residual_lsb: float

    def injected(self):
        return {TOP: self.q_top, V1: self.q_v1}

    def levels(self, array, values, vref, runs):
        """TOP (runs, steps) of one sample."""
        return sequences(array, values, vref, runs, self.injected(), self.q_switch)[0]


def _measured(runs, measured):
    if len(measured) != len(runs):
        raise FitError(f"{len(runs)} runs but {len(measured)} measured runs")
    points = []
    for index, (run, levels) in enumerate(zip(runs, measured)):
        levels = np.atleast_1d(np.asarray(levels, dtype=float))
        if levels.shape != (len(run),):
            raise FitError(f"run {index} has {len(run)} codes but {levels.size} levels")
        if not np.all(np.isfinite(levels)):
            raise FitError(f"run {index} has a level that is not a finite number")
        points += [(index, step, level) for step, level in enumerate(levels)]
    return points


def fit_terms(array, values, vref, runs, measured):
    """Least-squares charge terms for measured levels of runs of codes, with the capacitor values
    of one sample fixed.

    Each term must be pinned by more states than one, because a fit without a spare state has
    zero residual whatever the data, and the fit fails when its largest residual exceeds 0.02 LSB
    of VREF / 2^N. A term that moves no level of the runs, as the switch charge when Sd1 never
    closes, is zero and needs no state.
    """
    vref = check_vref(vref, FitError)
    points = _measured(runs, measured)
    lsb = vref / array.codes

    # the model is linear in each charge
    base = sequences(array, values, vref, runs)[0]
    unit = [sequences(array, values, vref, runs, {TOP: 1.0})[0] - base,
            sequences(array, values, vref, runs, {V1: 1.0})[0] - base,
            sequences(array, values, vref, runs, switch_charge=1.0)[0] - base]
    rows = np.array([[column[index, step] for column in unit] for index, step, _ in points])
    excess = np.array([level - base[index, step] for index, step, level in points])
    live = [term for term, column in enumerate(rows.T) if np.any(np.abs(column) > INERT * lsb)]

    # spare states for every term that moves a level
    counts = {name: 0 for name in PINNED.values()}
    for index, step, _ in points:
        state = kind(runs[index], step)
        if state in counts:
            counts[state] += 1
    for term in live:
        state = PINNED[TERMS[term]]
        if counts[state] < 2:
            raise FitError(f"{TERMS[term]} has {counts[state]} state(s) of kind '{state}' and no spare state")
    if len(points) <= len(live):
        raise FitError(f"{len(points)} states for {len(live)} unknowns and no spare state")
    if np.linalg.matrix_rank(rows[:, live]) < len(live):
        raise FitError("the states do not pin every charge term")
    solution = np.zeros(len(TERMS))
    solution[live] = np.linalg.lstsq(rows[:, live], excess, rcond=None)[0]

    residual_lsb = float(np.max(np.abs(excess - rows @ solution))) / lsb
    if residual_lsb > RESIDUAL_LIMIT_LSB:
        raise FitError(f"fit residual {residual_lsb:.4g} LSB exceeds {RESIDUAL_LIMIT_LSB} LSB")
    return Terms(*(float(value) for value in solution), residual_lsb)


def misfit(terms, array, values, vref, runs, measured):
    """Largest |measured - predicted| in LSB over every state of the runs, and where it lies."""
    points = _measured(runs, measured)
    predicted = terms.levels(array, values, vref, runs)
    gaps = [(abs(level - predicted[index, step]) / (vref / array.codes), index, step) for index, step, level in points]
    return max(gaps)
