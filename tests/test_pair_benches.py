import math
import os
import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# Level-1 stand-ins for the cells, so that the benches' figures can be worked out by hand
VTO = 0.5
KP = 200e-6
FINGER = "w=4u l=1u"


def diffpair(shift_a):
    """Pair of two fingers a side whose side A has its threshold raised by shift_a (V)."""
    return "\n".join([
        f".model side_a nmos level=1 vto={VTO + shift_a} kp={KP}",
        f".model side_b nmos level=1 vto={VTO} kp={KP}",
        ".subckt gilcap_diffpair INP INN OUTP OUTN TAIL VSS",
        *(f"MA{finger} OUTP INP TAIL VSS side_a {FINGER}" for finger in range(2)),
        *(f"MB{finger} OUTN INN TAIL VSS side_b {FINGER}" for finger in range(2)),
        ".ends gilcap_diffpair",
    ])


def mirror(output_width):
    """Mirror of two input fingers and four output fingers of width output_width (um)."""
    return "\n".join([
        f".model plain nmos level=1 vto={VTO} kp={KP}",
        ".subckt gilcap_mirror IN OUT VSS",
        *(f"MA{finger} IN IN VSS VSS plain {FINGER}" for finger in range(2)),
        *(f"MB{finger} OUT IN VSS VSS plain w={output_width}u l=1u" for finger in range(4)),
        ".ends gilcap_mirror",
    ])


def run_bench(name, cells, folder):
    """{figure: value} that the bench prints, and whether ngspice reported an error."""
    deck = "\n".join([f"* {name} with level-1 cells", ".param vdd=1.8", cells, (BENCHES / f"{name}.sp").read_text()])
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return figures, bool(re.search(r"(?m)^Error", log))


@pytest.mark.parametrize("shift_mv", [5.0, -5.0])
def test_offset_is_the_threshold_step_with_its_sign(shift_mv, tmp_path):
    figures, failed = run_bench("diffpair", diffpair(shift_mv * 1e-3), tmp_path)
    assert not failed
    assert figures["vos_mv"] == pytest.approx(shift_mv, abs=0.01)
    assert figures["id_ua"] == pytest.approx(5.0, rel=1e-3)

    # square law: gm = sqrt(2 KP (W/L) Id) of one side, 2 fingers of 4/1
    assert figures["gm_us"] == pytest.approx(math.sqrt(2 * KP * 8 * 5e-6) * 1e6, rel=0.01)


@pytest.mark.parametrize("shift_mv, measured", [(29.0, True), (-29.0, True), (31.0, False), (-31.0, False)])
def test_offset_past_the_sweep_fails_the_run(shift_mv, measured, tmp_path):
    figures, failed = run_bench("diffpair", diffpair(shift_mv * 1e-3), tmp_path)
    assert failed is not measured
    assert ("vos_mv" in figures) is measured
    if measured:
        assert figures["vos_mv"] == pytest.approx(shift_mv, abs=0.01)


@pytest.mark.parametrize("output_width, error_pct", [(4.0, 0.0), (4.04, 1.0), (3.96, -1.0)])
def test_mirror_error_follows_the_output_width(output_width, error_pct, tmp_path):
    figures, failed = run_bench("mirror", mirror(output_width), tmp_path)
    assert not failed
    assert figures["ratio_err_pct"] == pytest.approx(error_pct, abs=1e-3)
    assert figures["i_in_ua"] == pytest.approx(5.0, rel=1e-6)
    assert figures["i_out_ua"] == pytest.approx(10.0 * (1 + error_pct / 100), rel=1e-5)
