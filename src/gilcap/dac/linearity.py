"""DNL, INL, missing levels and gain error of a DAC's levels, by end-point fit."""

from dataclasses import dataclass

import numpy as np

from .topology import check_vref

MISSING_STEP_LSB = 0.1


class LinearityError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray
    inl: np.ndarray
    lsb: np.ndarray
    dnl_worst: np.ndarray
    dnl_code: np.ndarray
    inl_worst: np.ndarray
    inl_code: np.ndarray
    missing: np.ndarray
    gain_error_lsb: np.ndarray


def _worst(values):
    """The value of largest magnitude in each row, signed, and its index."""
    index = np.argmax(np.abs(values), axis=-1)
    return np.take_along_axis(values, index[..., None], axis=-1)[..., 0], index


def linearity(levels, n_bits, vref):
    """Linearity of levels (codes) or (samples, codes) of an n_bits DAC.

    The LSB is the span (V(2^N - 1) - V(0)) / (2^N - 1). DNL(k) is the step from code k to k + 1
    less one LSB, INL(k) the level less the straight line through the two ends. A step under
    0.1 LSB is a missing level. Gain error is the span against VREF (2^N - 1) / 2^N, in LSB of
    VREF / 2^N, as a magnitude, so an offset at code 0 does not count.
    """
    levels = np.asarray(levels, dtype=float)
    codes = 1 << n_bits
    if levels.ndim not in (1, 2) or levels.shape[-1] == 0:
        raise LinearityError(f"levels must be a row or a table of rows, got shape {levels.shape}")
    if levels.shape[-1] != codes:
        raise LinearityError(f"{n_bits} bits need {codes} levels, got {levels.shape[-1]}")
    if not np.all(np.isfinite(levels)):
        raise LinearityError("levels are not all finite numbers")
    check_vref(vref, LinearityError)

    span = levels[..., -1] - levels[..., 0]
    if np.any(span <= 0):
        raise LinearityError("the full-scale level is not above the level of code 0")
    lsb = span / (codes - 1)
    steps = np.diff(levels, axis=-1) / lsb[..., None]
    dnl = steps - 1.0
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(codes)

    dnl_worst, dnl_code = _worst(dnl)
    inl_worst, inl_code = _worst(inl)
    missing = np.sum(steps < MISSING_STEP_LSB, axis=-1)
    ideal_span = vref * (codes - 1) / codes
    gain_error = np.abs(span - ideal_span) / (vref / codes)
    return Linearity(dnl, inl, lsb, dnl_worst, dnl_code, inl_worst, inl_code, missing, gain_error)


def mean_plus_3sigma(values):
    """Mean + 3 sigma of the magnitudes of per-sample figures, as the sign-off states its rows."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise LinearityError("mean + 3 sigma needs two or more finite samples")
    return float(values.mean() + 3 * values.std(ddof=1))
