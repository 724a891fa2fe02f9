import math
import os
import re
import statistics
import subprocess

import pytest

from gilcap.kits import load_kit
from gilcap.pelgrom import (MismatchModelError, effective_coefficient, pair_offset_sigma_mv, threshold_coefficient,
                            threshold_sigma_mv)

# A_VT of the core nmos, mV·um, read from each kit's mismatch file:
# sky130A models_global.spice "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT"
# ihp-sg13g2 sg13g2_moslv_mismatch.lib ".param sg13g2_lv_nmos_delvto_mm  = 0.0039"
COEFFICIENT = {"sky130A": 3.356, "ihp-sg13g2": 3.9}

# sky130A scales delvto by (0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999), here at 4 um by 1 um
SKY130_FINGER_FACTOR = (0.064 + 0.992) * (0.245 / 4 + 0.965) * (0.056 / 4 + 0.999)

# Monte Carlo of the pair: the default pair's 4 um by 1 um finger, 4 fingers a side, many pairs in one deck
PAIRS = 60
FINGERS = 4
FINGER_W = 4.0
FINGER_L = 1.0
SEED = 11
DECK = {
    "sky130A": {"library": ("libs.tech/combined/sky130.lib.spice", "tt_mm"), "init": ["set ngbehavior=hsa"],
                "unit": "", "vdd": 1.8},
    "ihp-sg13g2": {"library": ("libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt_mismatch"),
                   "init": ["osdi {root}/libs.tech/ngspice/osdi/psp103.osdi"], "unit": "u", "vdd": 1.2},
}


def test_coefficient_is_the_one_in_the_kit_file(kit):
    assert threshold_coefficient(kit) == pytest.approx(COEFFICIENT[kit.name], rel=1e-12)


def test_sky130_coefficient_follows_the_finger_geometry():
    kit = load_kit("sky130A")
    assert effective_coefficient(kit, 4.0, 1.0) == pytest.approx(3.356 * SKY130_FINGER_FACTOR, rel=1e-9)
    assert effective_coefficient(kit, 1.0, 8.0) > effective_coefficient(kit, 4.0, 8.0)


def test_sg13g2_coefficient_is_plain():
    kit = load_kit("ihp-sg13g2")
    for w, l in ((4.0, 1.0), (0.5, 10.0)):
        assert effective_coefficient(kit, w, l) == pytest.approx(3.9, rel=1e-9)
    assert threshold_sigma_mv(kit, 4.0, 1.0) == pytest.approx(3.9 / 2, rel=1e-9)


def test_pair_estimate_by_hand():
    # sqrt(2) A_VT / sqrt(32 um * 1 um) is A_VT / 4
    assert pair_offset_sigma_mv(load_kit("ihp-sg13g2"), 32.0, 1.0, 8) == pytest.approx(3.9 / 4, rel=1e-9)
    sky130 = load_kit("sky130A")
    assert pair_offset_sigma_mv(sky130, 32.0, 1.0, 8) == pytest.approx(3.356 * SKY130_FINGER_FACTOR / 4, rel=1e-9)
    assert pair_offset_sigma_mv(sky130, 16.0, 1.0, 4) == pytest.approx(
        math.sqrt(2) * 3.356 * SKY130_FINGER_FACTOR / 4, rel=1e-9)
    with pytest.raises(ValueError):
        pair_offset_sigma_mv(sky130, 32.0, 1.0, 0)


# missing and garbled model files

def copied_kit(kit, root, monkeypatch, edits=None):
    """The kit with its two mismatch files copied under root, each through its edit, if any."""
    source = kit.raw["nmos_mismatch"]
    for key in ("file", "model"):
        text = (kit.root / source[key]).read_text(errors="replace")
        edited = (edits or {}).get(key, lambda text: text)(text)
        assert key not in (edits or {}) or edited != text, f"the edit leaves {source[key]} as it was"
        path = root / kit.name / source[key]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(edited)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return kit


def subcircuit_edit(kit, edit):
    """An edit of the model file that touches the core nmos's subcircuit alone."""
    name = kit.raw["nmos_mismatch"]["subcircuit"]

    def apply(text):
        start = re.search(rf"(?m)^\.subckt\s+{name}\s", text).start()
        end = text.index(".ends", start)
        return text[:start] + edit(text[start:end]) + text[end:]
    return apply


COEFFICIENT_LINE = {"sky130A": "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03",
                    "ihp-sg13g2": "sg13g2_lv_nmos_delvto_mm  = 0.0039"}
# the start of delvto, and that start with the draw squared
DELVTO = {"sky130A": ("delvto = {swx_vth*", "delvto = {swx_vth*swx_vth*"),
          "ihp-sg13g2": ("delvto='agauss(", "delvto='agauss(0, 1, 1)*agauss(")}


def test_copied_files_give_the_same_estimate(kit, tmp_path, monkeypatch):
    expected = pair_offset_sigma_mv(kit, 32.0, 1.0, 8)
    copied_kit(kit, tmp_path, monkeypatch)
    assert pair_offset_sigma_mv(kit, 32.0, 1.0, 8) == pytest.approx(expected, rel=1e-12)


def test_missing_kit_fails(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MismatchModelError, match="not installed"):
        threshold_coefficient(kit)


def test_missing_model_file_fails(kit, tmp_path, monkeypatch):
    copied_kit(kit, tmp_path, monkeypatch)
    (tmp_path / kit.name / kit.raw["nmos_mismatch"]["model"]).unlink()
    assert threshold_coefficient(kit) == pytest.approx(COEFFICIENT[kit.name])
    with pytest.raises(MismatchModelError, match="cannot read"):
        pair_offset_sigma_mv(kit, 32.0, 1.0, 8)


@pytest.mark.parametrize("replacement, message", [
    (lambda line: line.replace("_nfet_01v8 =", "_nfet_01v8_gone =").replace("_delvto_mm  =", "_delvto_gone ="),
     "set 0 times"),
    (lambda line: line.replace("3.356e-03", "3.356e-03x").replace("0.0039", "0.0039x"), "not a plain number"),
    (lambda line: line.replace("3.356e-03", "0").replace("0.0039", "0"), "no spread"),
    (lambda line: line + "\n.param " + line.replace("3.356e-03", "1e-3").replace("0.0039", "1e-3"), "set 2 times"),
])
def test_garbled_coefficient_fails(kit, tmp_path, monkeypatch, replacement, message):
    line = COEFFICIENT_LINE[kit.name]
    copied_kit(kit, tmp_path, monkeypatch, {"file": lambda text: text.replace(line, replacement(line))})
    with pytest.raises(MismatchModelError, match=message):
        threshold_coefficient(kit)


@pytest.mark.parametrize("edit, message", [
    (lambda block, kit: block.replace("delvto", "delvto_gone"), "0 different delvto"),
    (lambda block, kit: block + "\nMextra d g s b extra_model delvto = {0}\n", "2 different delvto"),
    (lambda block, kit: block.replace("sqrt(", "sqrtx("), "cannot evaluate"),
    (lambda block, kit: block.replace("/sqrt(", "/sqrt(unknown_name*"), "unknown_name"),
    (lambda block, kit: block.replace(*DELVTO[kit.name]), "not linear"),
    (lambda block, kit: re.sub(r"(?m)^(\.subckt\s+)\S+", r"\1renamed_nmos", block), "no subcircuit"),
])
def test_garbled_model_fails(kit, tmp_path, monkeypatch, edit, message):
    copied_kit(kit, tmp_path, monkeypatch, {"model": subcircuit_edit(kit, lambda block: edit(block, kit))})
    with pytest.raises(MismatchModelError, match=message):
        pair_offset_sigma_mv(kit, 32.0, 1.0, 8)


# the estimate against a Monte Carlo of the pair

def monte_carlo_deck(kit):
    setup = DECK[kit.name]
    library, section = setup["library"]
    unit, vdd = setup["unit"], setup["vdd"]
    model = kit.devices["nmos"]
    lines = [f"* {PAIRS} pairs of {FINGERS} fingers a side", f".lib {kit.root / library} {section}",
             f".option seed={SEED}", ".temp 27", f"vcm cm 0 {vdd / 2}", "vdiff inp cm 0", "vinn inn cm 0"]
    for pair in range(PAIRS):
        for finger in range(FINGERS):
            size = f"w={FINGER_W:g}{unit} l={FINGER_L:g}{unit}"
            lines.append(f"xa{pair}_{finger} dp{pair} inp tail{pair} 0 {model} {size}")
            lines.append(f"xb{pair}_{finger} dn{pair} inn tail{pair} 0 {model} {size}")
        lines += [f"itail{pair} tail{pair} 0 10u", f"vp{pair} dp{pair} 0 {vdd / 2}", f"vn{pair} dn{pair} 0 {vdd / 2}"]
    lines += [".control", "dc vdiff -15m 15m 0.2m"]
    for pair in range(PAIRS):
        lines += [f"let difference{pair} = i(vn{pair}) - i(vp{pair})", f"meas dc vos{pair} when difference{pair}=0"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulated_offsets_mv(kit, folder):
    init = [line.format(root=kit.root) for line in DECK[kit.name]["init"]]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", *init]) + "\n")
    (folder / "pairs.sp").write_text(monte_carlo_deck(kit))
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "pairs.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=120)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {folder}"
    assert not re.search(r"(?im)^\s*error|failed", log), f"ngspice reported an error, see {folder}"
    found = dict(re.findall(r"(?m)^vos(\d+)\s*=\s*(\S+)", log))
    assert sorted(map(int, found)) == list(range(PAIRS)), f"not every pair has an offset, see {folder}"
    return [float(value) * 1e3 for value in found.values()]


def test_estimate_matches_monte_carlo(kit, tmp_path):
    offsets = simulated_offsets_mv(kit, tmp_path)
    estimate = pair_offset_sigma_mv(kit, FINGERS * FINGER_W, FINGER_L, FINGERS)

    # Bounds that a factor of 2 cannot pass, nor a draw shared by the fingers of a side (a factor of 2 here)
    assert 0.7 < statistics.stdev(offsets) / estimate < 1.4
