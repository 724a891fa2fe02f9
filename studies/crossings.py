"""Run the primitives' shortest benches once at the crossing corners and print a table.

    python studies/crossings.py KIT

The corners are in studies/crossings_<tag>.toml, and the limits are the rows of
signoff/primitives_<tag>.toml. A miss is printed, not hidden; a missing figure stops with an error.
"""

import subprocess
import sys
import tomllib
from pathlib import Path

from gilcap.kits import load_kit
from gilcap.simreport import SimReportError, parse_sim, verdict, worst_over_corners

BENCHES = {"unitcap": "c_ff", "switch": "ron_ohm", "cap_array": "ratio_err_pct", "diffpair": "vos_mv",
           "mirror": "ratio_err_pct", "driver": "ron_ref_mid_ohm"}
DRIVER = ("ron_ref_mid_ohm", "ron_ref_ohm", "ron_low_ohm", "ron_hold_ohm")


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python studies/crossings.py KIT")
    kit = load_kit(argv[0])
    config = Path(f"studies/crossings_{kit.tag}.toml")
    corners = [corner["name"] for corner in tomllib.loads(config.read_text())["corner"]]
    rows = tomllib.loads(Path(f"signoff/primitives_{kit.tag}.toml").read_text()).get("spec", [])
    limits = {row["figure"]: row.get("max") for row in rows}

    out = Path(f"build/studies/crossings_{kit.tag}")
    command = ["signoff", "sim", str(config), *BENCHES, "--samples", "0", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    try:
        figures = parse_sim(result.stdout, list(BENCHES), corners)
    except SimReportError as error:
        sys.exit(f"{' '.join(command)}: {error}")

    print(f"Crossing corners of the primitives on {kit.name}: `{' '.join(command)}`\n")
    limit = limits.get("switch.ron_ohm")
    ratio_limit = limits.get("cap_array.ratio_err_pct")
    if limit is None or ratio_limit is None:
        sys.exit(f"signoff/primitives_{kit.tag}.toml has no row on switch.ron_ohm or cap_array.ratio_err_pct")
    print("| Corner | c_ff | ron_ohm | ron | ratio_err_pct | single_err_pct | ratio |")
    print("|---|---|---|---|---|---|---|")
    misses = 0
    for corner in corners:
        c_ff = figures[("unitcap", corner)]["c_ff"]
        ron = figures[("switch", corner)]["ron_ohm"]
        array = figures[("cap_array", corner)]
        judged = verdict(ron, limit)
        ratio = verdict(array["ratio_err_pct"], ratio_limit)
        misses += (judged == "misses") + (ratio == "misses")
        print(f"| {corner} | {c_ff:.2f} | {ron:.0f} | {judged} | {array['ratio_err_pct']:.3f} | "
              f"{array['single_err_pct']:.3f} | {ratio} |")
    corner, ron = worst_over_corners(figures, "switch", "ron_ohm", corners)
    print(f"\nWorst on-resistance {ron:.0f} ohm at {corner} against {limit:g}.")
    corner, ratio = worst_over_corners(figures, "cap_array", "ratio_err_pct", corners)
    print(f"Worst ratio error {ratio:.3f} % at {corner} against {ratio_limit:g}.")

    # with no mismatch the pair's offset is its systematic part, and the mirror's error too
    low, high = limits_of(rows, "mirror.ratio_err_pct")
    print("\n| Corner | pair vos_mv | pair gm_us | mirror ratio_err_pct | mirror |")
    print("|---|---|---|---|---|")
    for corner in corners:
        pair = figures[("diffpair", corner)]
        error = figures[("mirror", corner)]["ratio_err_pct"]
        judged = "meets" if low <= error <= high else "misses"
        misses += judged == "misses"
        print(f"| {corner} | {pair['vos_mv']:+.3f} | {pair['gm_us']:.1f} | {error:+.2f} | {judged} |")

    print("\n| Corner | " + " | ".join(f"driver {figure}" for figure in DRIVER) + " | driver |")
    print("|---|" + "---|" * (len(DRIVER) + 1))
    for corner in corners:
        values = figures[("driver", corner)]
        judged = [verdict(values[figure], limits[f"driver.{figure}"]) for figure in DRIVER]
        worst = "misses" if "misses" in judged else "meets"
        misses += worst == "misses"
        print(f"| {corner} | " + " | ".join(f"{values[figure]:.0f}" for figure in DRIVER) + f" | {worst} |")
    print(f"\n{misses} of {4 * len(corners)} judgements miss their rows.")


def limits_of(rows, figure):
    for row in rows:
        if row["figure"] == figure:
            return row["min"], row["max"]
    sys.exit(f"no row on {figure}")


if __name__ == "__main__":
    main(sys.argv[1:])
