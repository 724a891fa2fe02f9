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

BENCHES = {"unitcap": "c_ff", "switch": "ron_ohm"}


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
    print("| Corner | c_ff | ron_ohm | ron limit | ron |")
    print("|---|---|---|---|---|")
    limit = limits.get("switch.ron_ohm")
    if limit is None:
        sys.exit(f"signoff/primitives_{kit.tag}.toml has no row on switch.ron_ohm")
    misses = 0
    for corner in corners:
        c_ff = figures[("unitcap", corner)]["c_ff"]
        ron = figures[("switch", corner)]["ron_ohm"]
        judged = verdict(ron, limit)
        misses += judged == "misses"
        print(f"| {corner} | {c_ff:.2f} | {ron:.0f} | {limit:g} | {judged} |")
    corner, ron = worst_over_corners(figures, "switch", "ron_ohm", corners)
    print(f"\nWorst on-resistance {ron:.0f} ohm at {corner}; {misses} of {len(corners)} corners miss the row.")


if __name__ == "__main__":
    main(sys.argv[1:])
