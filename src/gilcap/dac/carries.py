"""Carry steps of the carries bench against the behavioural model of ideal units."""

import math
import re
import sys
from pathlib import Path

import numpy as np

from .charge import Solver
from .topology import TOP, ProposedArray

# bench figure, code, from reset (True) or one code lower without a reset (False)
STEPS = (("carry_q1_lsb", 64, True), ("carry_mid_lsb", 128, True), ("carry_q3_lsb", 192, True),
         ("sar_q1_lsb", 64, False), ("sar_mid_lsb", 128, False), ("sar_q3_lsb", 192, False))

_line = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class CarriesError(ValueError):
    pass


def read_steps(path):
    """The six steps in LSB from the bench's print output."""
    path = Path(path)
    if not path.is_file():
        raise CarriesError(f"no carries output {path}")
    found = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line:
            continue
        match = _line.match(line)
        if not match:
            raise CarriesError(f"unparsed line: {line[:60]}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CarriesError(f"{name} is not a number: {text}") from None
        if not math.isfinite(value):
            raise CarriesError(f"{name} is {text}")
        found[name] = value
    missing = [name for name, _, _ in STEPS if name not in found]
    if missing:
        raise CarriesError(f"carries output lacks {', '.join(missing)}")
    return {name: found[name] for name, _, _ in STEPS}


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


def main(argv=None):
    import os

    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "carries.txt"
    try:
        measured = read_steps(path)
    except CarriesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    predicted = model_steps()
    for name, _, _ in STEPS:
        print(f"model_{name} = {predicted[name]:.6g}")
    reset_names = [name for name, _, from_reset in STEPS if from_reset]
    sar_names = [name for name, _, from_reset in STEPS if not from_reset]
    print(f"reset_model_gap_lsb = {worst_gap(measured, predicted, reset_names):.6g}")
    print(f"sar_model_gap_lsb = {worst_gap(measured, predicted, sar_names):.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
