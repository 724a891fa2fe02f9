"""DNL and INL of gilcap_dac8 under a unit mismatch coefficient that the sign-off does not use.

    python studies/libs_ref_mismatch.py WEIGHTS [--coefficient 2.8] [--samples 2000] [--seed 1]

WEIGHTS is a weights.csv that the linearity bench wrote for one run: the capacitor values, the
parasitics and the charge terms of that netlist. Each Monte Carlo sample moves every unit by
coefficient / side (the Pelgrom law of the kit's MIM unit) about those values, and the behavioural
model gives all levels from reset with the run's charge terms.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from gilcap.dac.linearity import LinearityError, linearity, mean_plus_3sigma
from gilcap.dac.model import unit_samples
from gilcap.dac.sigma import closed_form
from gilcap.dac.terms import from_reset_runs, sequences
from gilcap.dac.topology import TOP, V1, ProposedArray
from gilcap.kits import KitError, load_kit

N_BITS = 8
GROUPS = [f"C{bit}" for bit in range(1, N_BITS)] + ["CT", "CA", "CB", "CC"]
PARASITICS = ("P_TOP", "P_V1", "P_A")
# Weights written before C_T's plate had a parasitic of its own carry it in P_V1, which gives the same
# levels from reset, so a file without it reads it as zero.
OPTIONAL = {"P_CT": 0.0}
CHARGES = ("q_top", "q_v1", "q_switch")


class StudyError(ValueError):
    pass


def read_weights(path):
    """{name: value} of a weights.csv, C0 in fF, capacitors in C0 and charges in fC; a missing,
    repeated or garbled row raises."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no weights file {path}")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    found = {}
    units = {}
    for row in csv.DictReader(rows):
        try:
            name, value, unit = row["name"], float(row["value"]), row["unit"]
        except (KeyError, TypeError, ValueError):
            raise StudyError(f"{path.name}: unparsed row {row}") from None
        if not math.isfinite(value):
            raise StudyError(f"{path.name}: {name} is not a finite number")
        if name in found:
            raise StudyError(f"{path.name}: {name} given twice")
        found[name], units[name] = value, unit
    expected = {"C0": "fF", **{name: "C0" for name in GROUPS + list(PARASITICS)}, **{name: "fC" for name in CHARGES}}
    for name, unit in expected.items():
        if name not in found:
            raise StudyError(f"{path.name} lacks {name}")
        if units[name] != unit:
            raise StudyError(f"{path.name}: {name} is in {units[name]}, not {unit}")
    if found["C0"] <= 0:
        raise StudyError(f"{path.name}: C0 must be positive")
    for name, value in OPTIONAL.items():
        if name not in found:
            found[name] = value
        elif units[name] != "C0":
            raise StudyError(f"{path.name}: {name} is in {units[name]}, not C0")
    return found


def sample_values(weights, sigma_unit, samples, seed):
    """Capacitor values of the samples: each group's value times the relative error of its units."""
    array = ProposedArray(N_BITS)
    drawn = unit_samples(array, sigma_unit, samples, seed)
    units = {cap.name: cap.units for cap in array.capacitors}
    values = {name: weights[name] * drawn[name] / units[name] for name in GROUPS}
    values.update({name: weights[name] for name in PARASITICS + tuple(OPTIONAL)})
    return values


def study(weights, sigma_unit, samples, seed, vref=1.0):
    """Mean + 3 sigma of |DNL| and |INL| from reset, the most missing levels, and the closed-form
    sigma of the worst DNL step at the same unit sigma."""
    array = ProposedArray(N_BITS)
    values = sample_values(weights, sigma_unit, samples, seed)
    c0 = weights["C0"]
    injected = {TOP: weights["q_top"] / c0, V1: weights["q_v1"] / c0}
    levels = sequences(array, values, vref, from_reset_runs(array), injected, weights["q_switch"] / c0)[..., 0]
    found = linearity(levels, N_BITS, vref)
    _, sigma_dnl = closed_form("proposed", N_BITS, sigma_unit)
    return {"dnl": mean_plus_3sigma(found.dnl_worst), "inl": mean_plus_3sigma(found.inl_worst),
            "missing": int(np.max(found.missing)), "closed_form_dnl_sigma": float(np.max(sigma_dnl)),
            "dnl_sigma": float(np.std(found.dnl[:, int(np.argmax(sigma_dnl))], ddof=1))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/libs_ref_mismatch.py")
    parser.add_argument("weights", type=Path)
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--coefficient", type=float, default=2.8, help="unit mismatch in %%·um")
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        side = kit.raw["dac8"]["unit_side_um"]
        weights = read_weights(args.weights)
        rows = []
        for label, coefficient in (("sign-off model", kit.mim["mismatch_pct_um"]), ("study", args.coefficient)):
            if not (math.isfinite(coefficient) and coefficient >= 0):
                raise StudyError(f"the coefficient must be a finite number of 0 or more, got {coefficient}")
            sigma_unit = coefficient / side / 100
            rows.append((label, coefficient, sigma_unit, study(weights, sigma_unit, args.samples, args.seed)))
    except (KitError, KeyError, StudyError, LinearityError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"| Coefficient | unit sigma | DNL mean + 3 sigma | INL mean + 3 sigma | most missing levels | "
          f"DNL sigma at the worst step, Monte Carlo / closed form |")
    print("|---|---|---|---|---|---|")
    for label, coefficient, sigma_unit, result in rows:
        print(f"| {coefficient:g} %·um ({label}) | {100 * sigma_unit:.3f} % | {result['dnl']:.3f} LSB | "
              f"{result['inl']:.3f} LSB | {result['missing']} | "
              f"{result['dnl_sigma']:.4f} / {result['closed_form_dnl_sigma']:.4f} LSB |")
    print(f"{args.samples} samples, seed {args.seed}, {side} um units, weights from {args.weights}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
