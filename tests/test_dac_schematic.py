import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gilcap.dac.carries import model_steps, worst_gap
from gilcap.dac.planted import patched_copy
from gilcap.dac.schematic import SchematicError, render_dac
from gilcap.dac.settling import SettlingError, crossing, drift, figures, read_wrdata, settle_time
from gilcap.kits import load_kit
from gilcap.layout.cap_array import array_units
from gilcap.layout.placement import proposed_groups

FAULTS = Path(__file__).parent / "faults"
KIT_DEVICES = ("sky130_fd_pr__",)


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130A")


def subcircuits(text):
    """{name: (ports, [instance lines])} of every subcircuit in a SPICE text."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            words = line.split()
            current = words[1]
            found[current] = (words[2:], [])
        elif line.startswith(".ends"):
            current = None
        elif current and line.startswith(("X", "x")):
            found[current][1].append(line)
    return found


def model_of(line):
    return [word for word in line.split() if "=" not in word][-1]


@pytest.mark.parametrize("n_bits", [4, 10])
def test_renders_at_both_ends(sky130, n_bits):
    text = render_dac(sky130, n_bits, name=f"gilcap_dac{n_bits}")
    cells = subcircuits(text)
    data = [f"D{bit}" for bit in range(n_bits - 1, -1, -1)]
    assert cells[f"gilcap_dac{n_bits}"][0] == ["VDD", "VSS", "VREF", "RST", *data, "TOP"]
    assert text.splitlines()[2].startswith(f".subckt gilcap_dac{n_bits} ")

    # every instance is a kit device or a subcircuit of the text
    for name, (_, lines) in cells.items():
        for line in lines:
            model = model_of(line)
            assert model.startswith(KIT_DEVICES) or model in cells, f"{name}: {line}"

    # one driver a binary group and one for C_B
    drivers = [line for line in cells[f"gilcap_dac{n_bits}"][1] if line.startswith("XDRV")]
    assert len(drivers) == n_bits


@pytest.mark.parametrize("n_bits", [3, 11])
def test_refuses_resolutions_outside_the_range(sky130, n_bits):
    with pytest.raises(SchematicError, match="4 to 10"):
        render_dac(sky130, n_bits)


def test_kit_without_sizes_is_refused(sky130):
    raw = {key: value for key, value in sky130.raw.items() if key != "dac8"}
    unsized = dataclasses.replace(sky130, name="nokit", raw=raw)
    with pytest.raises(SchematicError, match="nokit has no \\[dac8\\] sizes"):
        render_dac(unsized, 8)


def test_eight_bits_holds_every_unit_once(sky130):
    text = render_dac(sky130)
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    array = subcircuits(text)["gilcap_cap_array"][1]
    units = [line for line in array if model_of(line) == "gilcap_mim_unit"]
    dummies = [line for line in units if line.split()[1:3] == ["VSS", "VSS"]]
    _, expected_dummies = array_units(proposed_groups(8), "common_centroid")
    assert len(units) - len(dummies) == 131
    assert len(dummies) == expected_dummies

    # each binary group holds its weight, the four single units one each
    for bit in range(1, 8):
        assert sum(line.split()[1:3] == ["TOP", f"BOT_C{bit}"] for line in units) == 2 ** (bit - 1)
    for plate, top in (("BOT_CT", "TOP"), ("BOT_CA", "TOP"), ("BOT_CB", "V1"), ("BOT_CC", "V1")):
        assert sum(line.split()[1:3] == [top, plate] for line in units) == 1

    # the one array instance and its nets at the top level
    block = subcircuits(text)["gilcap_dac8"][1]
    arrays = [line for line in block if model_of(line) == "gilcap_cap_array"]
    assert arrays == ["XARRAY TOP V1 BOT_C7 BOT_C6 BOT_C5 BOT_C4 BOT_C3 BOT_C2 BOT_C1 BOT_CT A BOT_CB VSS VSS "
                      "gilcap_cap_array"]


def test_drivers_scale_with_their_groups(sky130):
    text = render_dac(sky130)
    cells = subcircuits(text)
    block = {line.split()[0]: line.split() for line in cells["gilcap_dac8"][1]}
    assert block["XDRV7"][1:4] == ["BOT_C7", "D7", "RSTD"] and block["XDRV7"][-1] == "gilcap_driver_64"
    assert block["XDRV6"][-1] == "gilcap_driver_32"
    assert block["XDRVB"][1:3] == ["BOT_CB", "VDD"]
    fingers = {name: sum(line.startswith("XTN") for line in lines)
               for name, (_, lines) in cells.items() if name.startswith("gilcap_driver_")}
    assert fingers == {"gilcap_driver_64": 8, "gilcap_driver_32": 4, "gilcap_driver_16": 2, "gilcap_driver_8": 1}

    # Sd, Sd1 and C_T's VSS NMOS, in the control subcircuit
    assert block["XCTRL"][1:] == ["TOP", "V1", "A", "BOT_CT", "RST", "RSTD", "D0", "VDD", "VSS", "gilcap_dac8_ctrl"]
    assert cells["gilcap_dac8_ctrl"][0] == block["XCTRL"][1:-1]
    ctrl = {line.split()[0]: line.split() for line in cells["gilcap_dac8_ctrl"][1]}
    assert ctrl["XSD"][1:4] == ["A", "V1", "D0"]
    assert ctrl["XSD1"][1:4] == ["BOT_CT", "V1", "SD1_EN"]
    assert ctrl["XPAIR"][1:4] == ["D0", "SD1_EN", "CT_LOW"]
    assert ctrl["XCTL"][1:3] == ["BOT_CT", "CT_LOW"]
    assert (ctrl["XSD"][-1], ctrl["XSD1"][-1]) == ("gilcap_switch_sd", "gilcap_switch_sd1")
    lengths = {name: {line.split()[-1] for line in lines if re.match(r"X[NP]\d", line)}
               for name, (_, lines) in cells.items() if name.startswith("gilcap_switch_")}
    assert lengths == {"gilcap_switch_sd": {"l=0.5"}, "gilcap_switch_sd1": {"l=0.35"}}
    for device in ("XRTOP", "XRV1", "XRA"):
        assert ctrl[device][2] == "RST" and ctrl[device][5] == sky130.devices["nmos"]


def render_patched(patch, tmp_path):
    source = patched_copy(FAULTS / patch, tmp_path / "copy")
    command = [sys.executable, "-c", "from gilcap.kits import load_kit; from gilcap.dac.schematic import "
               "render_dac; print(render_dac(load_kit('sky130A')))"]
    done = subprocess.run(command, capture_output=True, text=True, check=True,
                          env=dict(os.environ, PYTHONPATH=str(source), PYTHONDONTWRITEBYTECODE="1"))
    return done.stdout


def test_msb_fault_removes_one_unit_from_the_schematic(tmp_path):
    units = [line for line in subcircuits(render_patched("msb_unit_removed.patch", tmp_path))["gilcap_cap_array"][1]
             if line.split()[1:3] == ["TOP", "BOT_C7"]]
    assert len(units) == 63


def test_sd1_fault_ties_the_pair_input(tmp_path):
    block = subcircuits(render_patched("sd1_tied_vss.patch", tmp_path))["gilcap_dac8_ctrl"][1]
    pair = [line.split() for line in block if line.startswith("XPAIR")]
    assert pair[0][1:4] == ["VSS", "SD1_EN", "CT_LOW"]
    assert [line.split()[1:4] for line in block if line.startswith("XSD ")] == [["A", "V1", "D0"]]


# settling reader

LSB = 1e-3
EDGE = 10e-9


def wave(points):
    times = np.array([time for time, _ in points])
    return times, np.array([value for _, value in points])


def test_later_exit_from_the_band_counts():
    times, values = wave([(0, 0), (EDGE, 0), (12e-9, 1.0), (20e-9, 1.0 + 0.6 * LSB), (30e-9, 1.0),
                          (100e-9, 1.0)])
    settled = settle_time(times, values, EDGE, LSB)
    assert 20e-9 - EDGE < settled < 30e-9 - EDGE


@pytest.mark.parametrize("error, outside", [(0.49, False), (0.51, True)])
def test_just_inside_and_just_outside_the_band(error, outside):
    times, values = wave([(0, 0), (EDGE, 1.0 - error * LSB), (20e-9, 1.0 - error * LSB), (20.1e-9, 1.0),
                          (100e-9, 1.0)])
    settled = settle_time(times, values, EDGE, LSB)
    if outside:
        assert settled == pytest.approx(10e-9, abs=0.2e-9)
    else:
        assert settled == 0.0


def test_slow_wave_never_settles_in_the_window():
    times = np.linspace(0, 110e-9, 1101)
    values = np.where(times < EDGE, 0.0, 1.0 - np.exp(-(times - EDGE) / 30e-9))
    with pytest.raises(SettlingError, match="does not settle"):
        settle_time(times, values, EDGE, LSB)


def test_wave_outside_at_the_end_fails():
    times, values = wave([(0, 0), (EDGE, 0), (50e-9, 1.0), (99e-9, 1.0), (100e-9, 1.0 + 0.6 * LSB)])
    with pytest.raises(SettlingError):
        settle_time(times, values, EDGE, LSB)


def test_drift_and_crossing():
    times, values = wave([(0, 0), (EDGE, 0), (11e-9, 1.0), (60e-9, 1.0), (110e-9, 1.0 - 2e-4)])
    assert drift(times, values, EDGE) == pytest.approx(-2e-4)
    assert crossing(times, values, 0.5) == pytest.approx(10.5e-9)
    with pytest.raises(SettlingError):
        crossing(times, values, 2.0)


@pytest.mark.parametrize("content, message", [
    (None, "no waveform"),
    ("0 0 0 0\n1e-9 0.1 1e-9 0.2 1e-9\n", "columns"),
    ("0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n", "columns"),
    ("0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n", "not numbers"),
    ("0 0 0 0 0 0 0 0 0 0 0 0\n", "fewer than two"),
    ("0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 nan 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n", "not finite"),
])
def test_missing_or_garbled_data_fails(tmp_path, content, message):
    path = tmp_path / "settling.txt"
    if content is not None:
        path.write_text(content)
    with pytest.raises(SettlingError, match=message):
        figures(path, 8)


def test_bench_file_gives_both_cases(tmp_path):
    times = np.linspace(0, 300e-9, 3001)
    code = np.where(times < 50e-9, 0.0, 1.8)
    full = np.where(times < 50e-9, 0.0, 1.79 * (1 - np.exp(-(times - 50e-9) / 1e-9)))
    half = np.where(times < 50e-9, 0.0, 0.895 * (1 - np.exp(-(times - 50e-9) / 2e-9)))
    # 127 to 128: TOP moves one LSB of 0.9 V, but swings 0.2 V on the way and decays in 3 ns
    lsb = 0.9 / 256
    mid = np.where(times < 50e-9, 127 * lsb, 128 * lsb + 0.2 * np.exp(-(times - 50e-9) / 3e-9))
    columns = [times, code, times, full, times, np.full_like(times, 1.8), times, half, times,
               np.full_like(times, 0.9), times, mid]
    np.savetxt(tmp_path / "settling.txt", np.stack(columns, axis=1))
    result = figures(tmp_path / "settling.txt", 8)

    # ln(1.79 / (0.5 x 1.8 / 256)) time constants, from the edge's midpoint
    assert result["t_settle_ns"] == pytest.approx(np.log(1.79 / (0.5 * 1.8 / 256)), abs=0.15)
    assert result["t_settle_half_ns"] == pytest.approx(2 * np.log(0.895 / (0.5 * 0.9 / 256)), abs=0.15)
    assert result["t_settle_mid_ns"] == pytest.approx(3 * np.log(0.2 / (0.5 * lsb)), abs=0.15)
    assert read_wrdata(tmp_path / "settling.txt", ["a", "b", "c", "d", "e", "f"])["b"][1][-1] == pytest.approx(1.79)


# carries

def test_model_carries():
    steps = model_steps(8)
    assert steps["carry_mid_lsb"] == pytest.approx(1.0)
    assert steps["sar_q1_lsb"] == pytest.approx(1.25390625)
    assert steps["sar_q3_lsb"] == pytest.approx(0.75390625)


def test_worst_gap_in_both_orders():
    predicted = {"a": 1.0, "b": 1.0}
    assert worst_gap({"a": 1.2, "b": 0.9}, predicted, ["a", "b"]) == pytest.approx(0.2)
    assert worst_gap({"a": 0.9, "b": 1.2}, predicted, ["a", "b"]) == pytest.approx(0.2)


def _plate_deck(kit, netlist):
    """C_T's bottom plate at codes 1 and 255, each held on D while RST falls, at tt."""
    lines = ["* C_T's bottom plate at odd codes", f".lib {kit.root}/libs.tech/combined/sky130.lib.spice tt", netlist,
             "vsupply vdd 0 1.8", "vrst rst 0 pwl(0 1.8 100n 1.8 100.1n 0)"]
    for code in (1, 255):
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(7, -1, -1))
        lines += [f"x{code} vdd 0 vdd rst {bits} top{code} gilcap_dac8", f"c{code} top{code} 0 20f"]
    lines += [".control", "tran 0.1n 200n"]
    for code in (1, 255):
        lines += [f"meas tran high{code} max v(x{code}.bot_ct) from=120n to=200n",
                  f"meas tran low{code} min v(x{code}.bot_ct) from=120n to=200n"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _plate_range(netlist, folder):
    kit = load_kit("sky130A")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "plate.sp").write_text(_plate_deck(kit, netlist))
    done = subprocess.run(["ngspice", "-b", "plate.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert not re.search(r"(?m)^Error", log), log
    values = {f"{kind}{code}": float(value)
              for kind, code, value in re.findall(r"(?m)^(high|low)(\d+)\s+=\s+(\S+)", log)}
    assert set(values) == {f"{kind}{code}" for kind in ("high", "low") for code in (1, 255)}, log
    return values


def test_sd1_fault_keeps_ct_plate_on_vss(tmp_path):
    # review S2: under the patch C_T's plate stays within 1 mV of VSS at odd codes; without it the
    # plate follows V1, far from VSS
    faulty = _plate_range(render_patched("sd1_tied_vss.patch", tmp_path), tmp_path / "fault")
    for code in (1, 255):
        assert max(abs(faulty[f"high{code}"]), abs(faulty[f"low{code}"])) < 1e-3, faulty
    clean = _plate_range(render_dac(load_kit("sky130A")), tmp_path / "clean")
    for code in (1, 255):
        assert clean[f"low{code}"] > 0.1, clean
