"""Issue 7, case 2: a PMOS-only bottom-plate driver charging the MSB group to a low VREF.

Writes one ngspice deck into build/studies/vref_probe/ and prints the plate voltage 40 ns after the
driver turns on, at sky130A ss, 1.62 V, 125 C, with VREF = 0.9 V and 64 units of 36 fF.
"""

import os
import subprocess
import sys
from pathlib import Path

DECK = """* PMOS-only driver passing a low VREF into 64 units
.lib "{models}" ss
.temp 125
.option scale=1e-6
vdd vdd 0 1.62
vref vref 0 0.9
vg g 0 pwl(0 1.62 1n 1.62 1.1n 0)
xp plate g vref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn plate g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15
cload plate 0 2.3p
.control
tran 0.1n 400n
meas tran v_41ns find v(plate) at=41n
meas tran v_400ns find v(plate) at=400n
.endc
.end
"""


def main():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not models.is_file():
        sys.exit(f"missing {models}")
    folder = Path("build/studies/vref_probe")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "probe.sp").write_text(DECK.format(models=models))
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("v_41ns", "v_400ns") and words[1] == "=":
            values[words[0]] = float(words[2])
    if result.returncode != 0 or len(values) != 2:
        sys.exit(f"ngspice failed in {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"plate at 41 ns: {values['v_41ns']:.3f} V, at 400 ns: {values['v_400ns']:.3f} V, VREF 0.900 V")


if __name__ == "__main__":
    main()
