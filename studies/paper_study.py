"""The paper's own study of the proposed array, written as a Markdown report.

    python studies/paper_study.py [--samples 2000] [--out doc/reports/study.md]
"""

import argparse
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from gilcap.dac import ideal_spice
from gilcap.dac.figures import model_figures
from gilcap.dac.linearity import linearity, mean_plus_3sigma
from gilcap.dac.model import from_reset, monte_carlo, sar_order
from gilcap.dac.paper import eq1, eq5, mkl
from gilcap.dac.planted import fault_figures
from gilcap.dac.sigma import closed_form
from gilcap.dac.topology import BITS, ConventionalArray, ProposedArray

SIGMA_UNIT = 0.004
SEED = 2015
FAULTS = ("msb_unit_removed", "sd1_tied_vss")
RUNS = Path("build/study")


def source_state():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "src", "studies", "tests"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "outside a git checkout"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


def four_bit_example():
    array = ProposedArray(4)
    levels = from_reset(array)[0]
    three_bit = from_reset(ConventionalArray(3))[0]
    lines = ["| Code | D(3:0) | m | k | l | Eq. 1 x 16 | Eq. 5 x 16 | Model x 16 | 3-bit array x 16 |",
             "|---|---|---|---|---|---|---|---|---|"]
    for code in range(16):
        m, k, l = mkl(code, 4)
        three = f"{three_bit[code // 2] * 16:.6f}" if code % 2 == 0 else ""
        lines.append(f"| {code} | {code:04b} | {m} | {k} | {l} | {eq1(code, 4) * 16:.6f} | "
                     f"{eq5(code, 4) * 16:.6f} | {levels[code] * 16:.6f} | {three} |")
    worst = max(abs(levels[code] * 16 - code) for code in range(16))
    return lines, worst


def totals():
    lines = ["| N | Proposed (units) | Conventional (units) | Ratio |", "|---|---|---|---|"]
    for n_bits in BITS:
        proposed = ProposedArray(n_bits).total_units()
        conventional = ConventionalArray(n_bits).total_units()
        lines.append(f"| {n_bits} | {proposed} | {conventional} | {proposed / conventional:.3f} |")
    return lines


def sigma_rows(samples):
    lines = ["| Array | N | sigma INL, closed form | sigma INL, Monte Carlo | Gap | "
             "sigma DNL, closed form | sigma DNL, Monte Carlo | Gap | Monte Carlo |DNL| mean + 3 sigma | "
             "Monte Carlo |INL| mean + 3 sigma |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for kind, maker in (("proposed", ProposedArray), ("conventional", ConventionalArray)):
        for n_bits in (4, 8, 10):
            array = maker(n_bits)
            result = linearity(monte_carlo(array, SIGMA_UNIT, samples, SEED + n_bits), n_bits, 1.0)
            sigma_inl, sigma_dnl = closed_form(kind, n_bits, SIGMA_UNIT)
            inl_mc = result.inl.std(axis=0, ddof=1).max()
            dnl_mc = result.dnl.std(axis=0, ddof=1).max()
            lines.append(
                f"| {kind} | {n_bits} | {sigma_inl.max():.4f} | {inl_mc:.4f} | "
                f"{(inl_mc / sigma_inl.max() - 1) * 100:+.1f} % | {sigma_dnl.max():.4f} | {dnl_mc:.4f} | "
                f"{(dnl_mc / sigma_dnl.max() - 1) * 100:+.1f} % | {mean_plus_3sigma(result.dnl_worst):.3f} | "
                f"{mean_plus_3sigma(result.inl_worst):.3f} |")
    return lines


def sar_rows():
    array = ProposedArray(8)
    lines = ["| Order | Worst DNL (LSB) | at code | Worst INL (LSB) | at code | Level of 255 less 255 LSB |",
             "|---|---|---|---|---|---|"]
    for name, levels in (("from reset", from_reset(array)[0]), ("SAR order", sar_order(array)[0])):
        result = linearity(levels, 8, 1.0)
        error = (levels[255] - 255 / 256) * 256
        lines.append(f"| {name} | {float(result.dnl_worst):+.3f} | {int(result.dnl_code)} | "
                     f"{float(result.inl_worst):+.3f} | {int(result.inl_code)} | {error:+.3f} |")
    return lines


def fault_rows(samples):
    lines = ["| Fault | Units | Missing levels | Worst DNL (LSB) | Worst INL (LSB) | "
             "Missing levels, fewest in any sample | |DNL| mean + 3 sigma | |INL| mean + 3 sigma |",
             "|---|---|---|---|---|---|---|---|"]
    clean = model_figures(8, SIGMA_UNIT, samples, SEED)
    rows = [("none", clean)]
    for fault in FAULTS:
        rows.append((fault, fault_figures(Path("tests/faults") / f"{fault}.patch", RUNS / fault,
                                          8, SIGMA_UNIT, samples, SEED)))
    for name, figures in rows:
        nominal, spread = figures["nominal"], figures["monte_carlo"]
        lines.append(f"| {name} | {figures['units']} | {nominal['missing_levels']} | "
                     f"{nominal['dnl_lsb']:+.3f} | {nominal['inl_lsb']:+.3f} | "
                     f"{spread['missing_levels_least']} | {spread['dnl_3sigma_lsb']:.3f} | "
                     f"{spread['inl_3sigma_lsb']:.3f} |")
    return lines


# C(3) a little large, the units of C_T and C_B off, and every parasitic present
SKEWED = {"C3": 4.1, "C1": 0.98, "CT": 0.97, "CA": 1.01, "CB": 1.02, "CC": 0.99,
          "P_TOP": 0.3, "P_V1": 0.2, "P_A": 0.1}


def spice_rows():
    lines = ["| Array | Capacitors | VREF (V) | Order | Largest model - ngspice (fraction of VREF) |",
             "|---|---|---|---|---|"]
    cases = [(4, "nominal", None, 1.0, "from reset"), (4, "nominal", None, 1.0, "SAR order"),
             (4, "skewed", SKEWED, 1.8, "from reset"), (4, "skewed", SKEWED, 1.8, "SAR order"),
             (8, "nominal", None, 1.0, "from reset"), (8, "nominal", None, 1.0, "SAR order")]
    for n_bits, name, values, vref, order in cases:
        folder = RUNS / f"spice_{n_bits}_{name}_{order.split()[0].lower()}"
        gap = ideal_spice.compare(n_bits, order, folder, values, vref)
        lines.append(f"| proposed, {n_bits} bits | {name} | {vref} | {order} | {gap:.1e} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python studies/paper_study.py")
    parser.add_argument("--samples", type=int, default=2000)
    parser.add_argument("--out", type=Path, default=Path("doc/reports/study.md"))
    args = parser.parse_args(argv)
    if args.samples < 2:
        sys.exit("--samples must be at least 2")
    command = "python studies/paper_study.py " + shlex.join(sys.argv[1:] if argv is None else argv)

    shutil.rmtree(RUNS, ignore_errors=True)
    example, example_error = four_bit_example()
    report = [
        "# The paper's own study of the proposed array",
        "",
        f"Generated by `{command.strip()}` (`make study`) from the source at {source_state()}. "
        "Rerun the command to renew it; do not edit it by hand.",
        "",
        "Every figure comes from the behavioural model in src/gilcap/dac (charge conservation on TOP, V1 "
        "and the floating plate of C_A, ideal capacitors in units of C0, VREF = 1), except the last "
        "table, which compares the model with ngspice.",
        "",
        "## The 4-bit example",
        "",
        "Each code applied from reset, with m, k and l of Eqs. 2 to 4. The 3-bit array is the "
        "conventional array of 8 units, shown beside the codes with D(0) = 0.",
        "",
        *example,
        "",
        f"The largest difference between the model and m VREF / 16 is {example_error:.1e} of VREF / 16.",
        "",
        "## Total capacitance",
        "",
        "Units of C0 in each array, printed and not gated.",
        "",
        *totals(),
        "",
        "## Closed-form sigma against Monte Carlo",
        "",
        f"Unit sigma {SIGMA_UNIT * 100:.1f} %, {args.samples} Monte Carlo samples of the model "
        f"(seed {SEED} + N), every code applied from reset, end-point fit. A sigma column is the "
        "largest over the codes of that code's sigma, and the gap is Monte Carlo against the closed "
        "form of the derivation (document \"Closed-form sigma of DNL and INL\"). The last two columns "
        "are the statistic of the specification's dnl and inl rows, from the same samples.",
        "",
        *sigma_rows(args.samples),
        "",
        "## SAR order",
        "",
        "The ideal 8-bit array, each code applied from reset and reached as a SAR trial after one "
        "reset, with the LSB trial last.",
        "",
        *sar_rows(),
        "",
        "## Planted faults",
        "",
        f"The 8-bit array with each patch of tests/faults applied to a copy of the source, nominal and "
        f"over {args.samples} samples at a unit sigma of {SIGMA_UNIT * 100:.1f} % (seed {SEED}).",
        "",
        *fault_rows(args.samples),
        "",
        "## Ideal-capacitor ngspice run",
        "",
        "One ngspice deck for each row, with ideal capacitors and ideal switches, every code with a "
        "reset before it (or, in SAR order, before each code's trials, where every trial is compared). "
        "The skewed row has C(3) = 4.1, C(1) = 0.98, C_T = 0.97, C_A = 1.01, C_B = 1.02 and C_C = 0.99 "
        "units, with 0.3, 0.2 and 0.1 units of parasitic on TOP, V1 and the floating plate of C_A.",
        "",
        *spice_rows(),
        "",
    ]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(report))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
