"""Binary-group weights and charge offsets fitted to TOP levels measured from reset."""

from collections.abc import Mapping
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np

from .topology import TopologyError, check_bits, check_vref

RESIDUAL_LIMIT_LSB = 0.02


class FitError(ValueError):
    pass


def _bits(n_bits):
    try:
        return check_bits(n_bits)
    except TopologyError as error:
        raise FitError(str(error)) from None


def _code(code, n_bits, what):
    if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code < 1 << n_bits:
        raise FitError(f"{what} {code!r} is not a code from 0 to {(1 << n_bits) - 1}")
    return int(code)


def _columns(codes, n_bits):
    """Bits D(1) to D(N-1) of each code, then a column of ones for the offset."""
    codes = np.asarray(codes, dtype=np.int64)
    bits = (codes[:, None] >> np.arange(1, n_bits)) & 1
    return np.column_stack([bits, np.ones(len(codes))]).astype(float)


def held_out(n_bits):
    """Codes that the linearity bench simulates to test the fit, so the fit never uses them."""
    n_bits = _bits(n_bits)
    full, half = (1 << n_bits) - 1, 1 << (n_bits - 1)
    return [full, full - 1, half + 1, half - 1]


def fit_states(n_bits):
    """Codes to measure after reset. For each D(0): all binary bits low, each bit alone (the MSB
    together with D(1)), all but D(1), and every other bit from D(1) and from D(2) up, less the
    held-out codes."""
    n_bits = _bits(n_bits)
    msb = 1 << (n_bits - 1)
    full = (1 << n_bits) - 2
    alternate = sum(1 << bit for bit in range(1, n_bits, 2))
    patterns = [0, msb | 2, full & ~2, alternate, full & ~alternate]
    patterns += [1 << bit for bit in range(1, n_bits - 1)]
    codes = {pattern | d0 for pattern in patterns for d0 in (0, 1)}
    return sorted(codes - set(held_out(n_bits)))


@dataclass(frozen=True, eq=False)
class Weights:
    n_bits: int
    vref: float
    weights0: np.ndarray
    weights1: np.ndarray
    offset0: float
    offset1: float
    residual_lsb: float

    def predict(self, code):
        """TOP in volts for a code or an array of codes, applied from reset."""
        codes = np.asarray(code)
        if codes.dtype.kind not in "iu" or np.any(codes < 0) or np.any(codes >= 1 << self.n_bits):
            raise FitError(f"codes must be whole numbers from 0 to {(1 << self.n_bits) - 1}")
        flat = codes.reshape(-1)
        columns = _columns(flat, self.n_bits)
        even = columns @ np.append(self.weights0, self.offset0)
        odd = columns @ np.append(self.weights1, self.offset1)
        volts = np.where(flat & 1, odd, even).reshape(codes.shape)
        return float(volts) if volts.ndim == 0 else volts

    def levels(self):
        return self.predict(np.arange(1 << self.n_bits))


def fit_weights(measured, n_bits, vref, states=None):
    """Least-squares weight of each binary group (volts per bit) and one offset, separately for
    D(0) = 0 and D(0) = 1, from a mapping of code to TOP volts measured after reset.

    Every code of states (fit_states by default) must be measured, and every measured code is
    fitted. Each D(0) case needs more states than its N unknowns, because a fit without a spare
    state has zero residual whatever the data. The fit fails when its largest residual exceeds
    0.02 LSB of VREF / 2^N.
    """
    n_bits = _bits(n_bits)
    vref = check_vref(vref, FitError)
    lsb = vref / (1 << n_bits)

    # required states
    required = fit_states(n_bits) if states is None else [_code(code, n_bits, "state") for code in states]
    if len(set(required)) != len(required):
        raise FitError("the list of states repeats a code")

    # measured levels
    if not isinstance(measured, Mapping) or not measured:
        raise FitError("no measured levels: give a mapping of code to TOP volts")
    codes, volts = [], []
    for code, value in measured.items():
        codes.append(_code(code, n_bits, "measured code"))
        if isinstance(value, bool) or not isinstance(value, Real) or not np.isfinite(value):
            raise FitError(f"level of code {code} is not a finite number: {value!r}")
        volts.append(float(value))
    missing = sorted(set(required) - set(codes))
    if missing:
        raise FitError(f"states {missing} are not measured")
    codes, volts = np.array(codes), np.array(volts)

    # one fit per D(0) case
    solutions, worst = [], 0.0
    for d0 in (0, 1):
        case = (codes & 1) == d0
        columns = _columns(codes[case], n_bits)
        if len(columns) <= n_bits:
            raise FitError(f"D(0) = {d0} has {len(columns)} states for {n_bits} unknowns and no spare state")
        if np.linalg.matrix_rank(columns) < n_bits:
            raise FitError(f"the states with D(0) = {d0} do not toggle every binary bit on its own")
        solution = np.linalg.lstsq(columns, volts[case], rcond=None)[0]
        worst = max(worst, float(np.max(np.abs(volts[case] - columns @ solution))))
        solutions.append(solution)

    residual_lsb = worst / lsb
    if residual_lsb > RESIDUAL_LIMIT_LSB:
        raise FitError(f"fit residual {residual_lsb:.4g} LSB exceeds {RESIDUAL_LIMIT_LSB} LSB")
    return Weights(n_bits, float(vref), solutions[0][:-1], solutions[1][:-1],
                   float(solutions[0][-1]), float(solutions[1][-1]), residual_lsb)
