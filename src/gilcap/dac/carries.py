"""Carry steps of the carries bench: their names, and the behavioural model of ideal units."""

import numpy as np

from .charge import Solver
from .topology import TOP, ProposedArray

# bench figure, code, from reset (True) or one code lower without a reset (False)
STEPS = (("carry_q1_lsb", 64, True), ("carry_mid_lsb", 128, True), ("carry_q3_lsb", 192, True),
         ("sar_q1_lsb", 64, False), ("sar_mid_lsb", 128, False), ("sar_q3_lsb", 192, False))


def model_steps(n_bits=8):
    """Each step of STEPS in LSB, from the charge model of ideal units."""
    array = ProposedArray(n_bits)
    solver = Solver(array, array.values(), 1.0)
    top = array.floating.index(TOP)
    steps = {}
    for name, code, from_reset in STEPS:
        codes, lower = np.array([code]), np.array([code - 1])
        reset = array.nets(codes, reset=True)
        if from_reset:
            levels = [solver.run([reset, array.nets(state)])[-1][0, 0, top] for state in (lower, codes)]
        else:
            volts = solver.run([reset, array.nets(lower), array.nets(codes)])
            levels = [volts[-2][0, 0, top], volts[-1][0, 0, top]]
        steps[name] = (levels[1] - levels[0]) * array.codes
    return steps


def worst_gap(measured, predicted, names):
    """The largest |measured - predicted| over the named steps."""
    return max(abs(measured[name] - predicted[name]) for name in names)
