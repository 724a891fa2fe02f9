"""Settling time and drift of TOP from ngspice wrdata output."""

import math
import sys
from pathlib import Path

import numpy as np

BAND_LSB = 0.5


class SettlingError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (times, values)}, one (time, value) pair a name."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SettlingError(f"{path.name} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(row) != 2 * len(names):
            raise SettlingError(f"{path.name} line {number} has {len(row)} columns, expected {2 * len(names)}")
        rows.append(row)
    if len(rows) < 2:
        raise SettlingError(f"{path.name} holds fewer than two samples")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SettlingError(f"{path.name} holds a value that is not finite")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}


def check_wave(times, values):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise SettlingError("a waveform needs equal time and value vectors of at least two samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SettlingError("a waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise SettlingError("the waveform's times do not increase")
    return times, values


def crossing(times, values, level):
    """The first time that the waveform crosses the level upwards."""
    times, values = check_wave(times, values)
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if not len(above):
        raise SettlingError(f"the waveform never rises through {level:g}")
    index = above[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def settle_time(times, values, edge, lsb, band=BAND_LSB):
    """Time after the edge of the last excursion of more than band x lsb from the final value.

    The final value is the last sample. A waveform still outside the band in the second half of
    the window has not settled inside it, and raises.
    """
    times, values = check_wave(times, values)
    if not (math.isfinite(lsb) and lsb > 0):
        raise SettlingError(f"the LSB must be positive, got {lsb}")
    if not times[0] <= edge < times[-1]:
        raise SettlingError(f"the edge at {edge:g} s lies outside the waveform")
    window = times[-1] - edge
    after = times >= edge
    span, wave = times[after], values[after]
    error = np.abs(wave - wave[-1]) - band * lsb
    outside = np.nonzero(error > 0)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(wave) - 1:
        raise SettlingError("the waveform is outside its band at the end of the window")
    fraction = error[last] / (error[last] - error[last + 1])
    settled = span[last] + fraction * (span[last + 1] - span[last]) - edge
    if settled > window / 2:
        raise SettlingError(f"the waveform does not settle within the window: it leaves the band "
                            f"{settled * 1e9:.1f} ns after the edge, in the last half of {window * 1e9:.1f} ns")
    return settled


def drift(times, values, edge):
    """Change of the waveform over the last half of the window after the edge."""
    times, values = check_wave(times, values)
    if not times[0] <= edge < times[-1]:
        raise SettlingError(f"the edge at {edge:g} s lies outside the waveform")
    middle = edge + (times[-1] - edge) / 2
    return values[-1] - float(np.interp(middle, times, values))


def figures(path, n_bits):
    """Settling times and drifts of the settling bench's DUTs: the full-scale step at VREF = VDD and
    at VREF = VDD / 2, and the step from 2^(N-1) - 1 to 2^(N-1) at VREF = VDD / 2."""
    names = ["code", "top_full", "vref_full", "top_half", "vref_half", "top_mid"]
    waves = read_wrdata(path, names)
    times = waves["code"][0]
    for name in names[1:]:
        if not np.array_equal(waves[name][0], times):
            raise SettlingError(f"{name} is on other time points than the code")
    code = waves["code"][1]
    edge = crossing(times, code, (code.min() + code.max()) / 2)

    result = {}
    for case, suffix, reference in (("full", "", "full"), ("half", "_half", "half"), ("mid", "_mid", "half")):
        top = waves[f"top_{case}"][1]
        lsb = waves[f"vref_{reference}"][1][-1] / 2 ** n_bits
        result[f"t_settle{suffix}_ns"] = settle_time(times, top, edge, lsb) * 1e9
        result[f"drift{suffix}_lsb"] = abs(drift(times, top, edge)) / lsb
    return result


def main(argv=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(prog="python -m gilcap.dac.settling")
    parser.add_argument("data", nargs="?", default=None, help="wrdata file (default: $SIGNOFF_DIR/settling.txt)")
    parser.add_argument("--bits", type=int, default=8)
    args = parser.parse_args(argv)
    path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "settling.txt"
    try:
        result = figures(path, args.bits)
    except SettlingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
