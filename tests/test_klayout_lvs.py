import importlib.util
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import lvs_hier_case
from gilcap.build import primitives
from gilcap.checks import klayout_lvs
from gilcap.checks.klayout_lvs import (MATCH, MISMATCH, LvsInputError, deck_netlist, main, read_gds, run_cell,
                                       tap_size, verdict_of)
from gilcap.kits import load_kit
from gilcap.layout.common import box

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
HIER = lvs_hier_case.CELL


@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("ihp-sg13g2")


def views(kit, cell, folder):
    """GDS and SPICE of one primitive at its default size, as make gds and make spice write them."""
    draw, schematic = {name: (draw, schematic) for name, draw, schematic in primitives(kit)}[cell]
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{cell}.gds"
    spice = folder / f"{cell}.spice"
    draw().layout().write(str(gds))
    spice.write_text(schematic())
    return gds, spice


def without(spice, instance):
    lines = spice.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(instance + " ")]
    assert len(kept) == len(lines) - 1
    spice.write_text("".join(kept))


# deck runs

def test_unit_passes(sg13g2, tmp_path):
    gds, spice = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    result = run_cell(sg13g2, "gilcap_mim_unit", gds, spice, tmp_path / "run")
    assert result.passed, result.reason
    assert result.layout_devices == result.schematic_devices == {"cap_cmim": 1}


def test_switch_without_its_inverter_nmos_fails(sg13g2, tmp_path):
    gds, spice = views(sg13g2, "gilcap_switch", tmp_path / "views")
    without(spice, "XNI")
    result = run_cell(sg13g2, "gilcap_switch", gds, spice, tmp_path / "run")
    assert not result.passed
    assert result.reason == "netlists don't match"
    assert result.layout_devices["sg13_lv_nmos"] == 2
    assert result.schematic_devices["sg13_lv_nmos"] == 1


def test_array_short_of_one_unit_fails(sg13g2, tmp_path):
    # the deck folds a group's units into one device, so only its unit count tells four from three
    gds, spice = views(sg13g2, "gilcap_cap_array", tmp_path / "views")
    without(spice, "XC3_3")
    result = run_cell(sg13g2, "gilcap_cap_array", gds, spice, tmp_path / "run")
    assert not result.passed
    assert result.reason == "netlists don't match"


# hierarchical case

def in_subcircuit(spice, subcircuit, old, new):
    """Replace one line of one subcircuit of a netlist file."""
    text = spice.read_text()
    start = text.index(f".subckt {subcircuit} ")
    end = text.index(f".ends {subcircuit}", start)
    body = text[start:end]
    assert body.count(old) == 1
    spice.write_text(text[:start] + body.replace(old, new) + text[end:])


def test_hierarchical_case_passes(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "views")
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert result.passed, result.reason
    assert result.layout_devices == result.schematic_devices
    assert result.layout_devices["ntap1"] == result.layout_devices["ptap1"] == 3


def test_subcircuit_without_a_cell_of_its_own_passes(sg13g2, tmp_path):
    # as gilcap_dac8_pair in the control cell: the deck flattens it, and its PMOS take the switch's n-well
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "views")
    inverter = ("XNI EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n",
                "XPI EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u\n")
    for line in inverter:
        in_subcircuit(spice, "gilcap_switch", line, "")
    in_subcircuit(spice, "gilcap_switch", "XN0 ", "XINV EN EN_B VDD VSS gilcap_inverter\nXN0 ")
    spice.write_text(spice.read_text() + "\n.subckt gilcap_inverter EN EN_B VDD VSS\n" + "".join(inverter)
                     + ".ends gilcap_inverter\n")
    text = deck_netlist(sg13g2, spice.read_text(), read_gds(gds), HIER)
    assert "XINV EN EN_B VDD VSS SUBSTRATE NWELL gilcap_inverter" in text.splitlines()
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert result.passed, result.reason


def test_hierarchical_pmos_bulk_on_a_wrong_net_fails(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "views")
    in_subcircuit(spice, "gilcap_driver_min", "XTP0 VREF EN_REF_B OUT VDD ", "XTP0 VREF EN_REF_B OUT OUT ")
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert not result.passed
    assert result.reason == "netlists don't match"


def test_hierarchical_crossed_top_nets_fail(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "views")
    text = spice.read_text()
    assert text.count("X1 EN D1 HOLD ") == 1
    spice.write_text(text.replace("X1 EN D1 HOLD ", "X1 EN HOLD D1 "))
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert not result.passed
    assert result.reason == "netlists don't match"


def patched_case(tmp_path, fault):
    """The case's generator with a fault patch applied to a copy, imported under a name of its own."""
    patch = FAULTS / f"{fault}.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "tests").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "lvs_hier_case.py", tmp_path / "tests")
    applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    spec = importlib.util.spec_from_file_location(f"lvs_hier_{fault}", tmp_path / "tests" / "lvs_hier_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_driver_without_its_ntap_fails(sg13g2, tmp_path):
    case = patched_case(tmp_path / "copy", "lvs_hier_driver_ntap_removed")
    gds, spice = case.write(sg13g2, tmp_path / "views")
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert not result.passed
    assert result.reason == "gilcap_driver_min has a VDD port but its layout holds 0 um2 of ntap1"


def test_hierarchical_form(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path)
    layout = read_gds(gds)
    text = deck_netlist(sg13g2, spice.read_text(), layout, HIER)
    lines = text.splitlines()
    assert f".SUBCKT {HIER} VDD VSS VREF HOLD D0 D1 OUT0 A B" in lines
    assert "X2 A B EN VDD VSS SUBSTRATE gilcap_switch" in lines
    assert ".SUBCKT gilcap_switch A B EN VDD VSS SUBSTRATE" in lines
    assert "MNI EN_B EN VSS SUBSTRATE sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert "MPI EN_B EN VDD NWELL sg13_lv_pmos w=0.6u l=0.13u" in lines
    assert not any(line.startswith("R") for line in lines[1:lines.index(f".ENDS {HIER}")])

    # each cell's taps are its own, and together they are all the top's
    sizes = {}
    for name in ("gilcap_driver", "gilcap_driver_min", "gilcap_switch"):
        for kind in ("p", "n"):
            area, perimeter = tap_size(layout, layout.cell(name), sg13g2, kind)
            tap = f"{sg13g2.raw['guard_ring']['pcell'][kind]}"
            line = f"R{tap} {'VSS SUBSTRATE' if kind == 'p' else 'VDD NWELL'} {tap} A={area:.12g}p P={perimeter:.12g}u"
            body = text[text.index(f".SUBCKT {name} "):text.index(f".ENDS {name}")]
            assert line in body.splitlines()
            sizes[(name, kind)] = area
    assert sizes[("gilcap_driver", "n")] != sizes[("gilcap_driver_min", "n")]
    whole, _ = tap_size(layout, layout.cell(HIER), sg13g2, "n")
    assert whole == pytest.approx(sum(area for (_, kind), area in sizes.items() if kind == "n"))


def with_well(gds, tmp_path, cell_name, *boxes):
    """A copy of the case's layout with NWell boxes drawn in one of its cells."""
    layout = read_gds(gds)
    kit = load_kit("ihp-sg13g2")
    for corners in boxes:
        box(layout.cell(cell_name), kit, "NWell", *corners)
    return layout


# joined n-wells

def test_joined_wells_pass(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "views", joined=True)
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert result.passed, result.reason
    assert result.layout_devices == result.schematic_devices
    assert result.layout_devices["ntap1"] == 2 and result.layout_devices["ptap1"] == 3


def test_joined_wells_form(sg13g2, tmp_path):
    # the bridge in the top makes one well of the smaller driver's and the switch's, with both ntap1 in the top
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path, joined=True)
    layout = read_gds(gds)
    lines = deck_netlist(sg13g2, spice.read_text(), layout, HIER).splitlines()
    area = sum(tap_size(layout, layout.cell(name), sg13g2, "n")[0] for name in ("gilcap_driver_min", "gilcap_switch"))
    top = lines[:lines.index(f".ENDS {HIER}")]
    assert [line for line in top if line.startswith("R")] == [
        f"Rntap1 VDD NWELL ntap1 A={area:.12g}p P=40.73u"]
    assert "X1 EN D1 HOLD VREF VDD VSS SUBSTRATE NWELL gilcap_driver_min" in top
    assert "X2 A B EN VDD VSS SUBSTRATE NWELL gilcap_switch" in top
    assert "X0 OUT0 D0 HOLD VREF VDD VSS SUBSTRATE gilcap_driver" in top
    body = lines[lines.index(".SUBCKT gilcap_switch A B EN VDD VSS SUBSTRATE NWELL"):]
    body = body[:body.index(".ENDS gilcap_switch")]
    assert "MPI EN_B EN VDD NWELL sg13_lv_pmos w=0.6u l=0.13u" in body
    assert [line.split()[0] for line in body if line.startswith("R")] == ["Rptap1"]


def control_cell(kit, folder):
    from gilcap.dac.schematic import render_ctrl
    from gilcap.layout.dac_ctrl import CELL, gilcap_dac_ctrl

    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{CELL}.gds"
    spice = folder / f"{CELL}.spice"
    gilcap_dac_ctrl(kit).layout().write(str(gds))
    spice.write_text(render_ctrl(kit))
    return CELL, gds, spice


def test_control_cell_passes(sg13g2, tmp_path):
    # its own two pieces of n-well join through the wells of Sd and Sd1, and Sd's and Sd1's ptap1
    # abut the cell's own, so the deck puts all taps in the control cell
    cell, gds, spice = control_cell(sg13g2, tmp_path / "views")
    lines = deck_netlist(sg13g2, spice.read_text(), read_gds(gds), cell).splitlines()
    for switch in ("gilcap_switch_sd", "gilcap_switch_sd1"):
        assert f".SUBCKT {switch} A B EN VDD VSS SUBSTRATE NWELL" in lines
    assert [line.split()[0] for line in lines if line.startswith("R")] == ["Rntap1", "Rptap1"]
    result = run_cell(sg13g2, cell, gds, spice, tmp_path / "run")
    assert result.passed, result.reason
    assert result.layout_devices == result.schematic_devices
    assert result.layout_devices["ntap1"] == result.layout_devices["ptap1"] == 1


def test_pmos_bulk_off_a_joined_well_fails(sg13g2, tmp_path):
    case = patched_case(tmp_path / "copy", "lvs_hier_joined_pmos_bulk_off_well")
    gds, spice = case.write(sg13g2, tmp_path / "views", joined=True)
    text = deck_netlist(sg13g2, spice.read_text(), read_gds(gds), HIER)
    assert "MPI EN_B EN VDD EN_B sg13_lv_pmos w=0.6u l=0.13u" in text.splitlines()
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert not result.passed
    assert result.reason == "netlists don't match"


def test_well_of_a_cell_joined_in_one_placement_only_is_refused(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path, joined=True)
    layout = read_gds(gds)
    switch = layout.cell("gilcap_switch")
    layout.cell(HIER).insert(db.CellInstArray(switch.cell_index(), db.Trans(0, -100000)))
    with pytest.raises(LvsInputError, match="gilcap_switch is placed more than once"):
        deck_netlist(sg13g2, spice.read_text(), layout, HIER)


def test_cell_with_parts_of_two_wells_is_refused(sg13g2, tmp_path):
    # the top holds the bridge's well and an island of its own
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path, joined=True)
    layout = with_well(gds, tmp_path, HIER, (-5.0, -5.0, -4.0, -4.0))
    with pytest.raises(LvsInputError, match=f"{HIER} holds parts of 2 separate n-wells"):
        deck_netlist(sg13g2, spice.read_text(), layout, HIER)


def test_moved_tap_off_its_supply_is_refused(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path, joined=True)
    text = spice.read_text()
    old = "X2 A B EN VDD VSS gilcap_switch"
    assert text.count(old) == 1
    text = text.replace(old, "X2 A B EN HOLD VSS gilcap_switch")
    with pytest.raises(LvsInputError, match="X2 in gilcap_lvs_hier does not tie its VDD to VDD"):
        deck_netlist(sg13g2, text, read_gds(gds), HIER)


def test_moved_tap_in_a_cell_without_its_supply_is_refused(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path, joined=True)
    lines = spice.read_text().splitlines(keepends=True)
    top = slice(lines.index(f".subckt {HIER} {' '.join(lvs_hier_case.PORTS)}\n"), lines.index(f".ends {HIER}\n"))
    lines[top] = [line.replace(" VDD ", " AVDD ") for line in lines[top]]
    with pytest.raises(LvsInputError, match=f"the deck puts a ntap1 in {HIER}, which has no net VDD"):
        deck_netlist(sg13g2, "".join(lines), read_gds(gds), HIER)


def test_lowest_common_placement():
    root = klayout_lvs.Node("top", db.ICplxTrans())
    left = klayout_lvs.Node("left", db.ICplxTrans(), root)
    inner = klayout_lvs.Node("inner", db.ICplxTrans(), left)
    right = klayout_lvs.Node("right", db.ICplxTrans(), root)
    assert klayout_lvs.lowest_common([inner, right]) is root
    assert klayout_lvs.lowest_common([right, inner]) is root
    assert klayout_lvs.lowest_common([inner, left]) is left
    assert klayout_lvs.lowest_common([left, inner]) is left
    assert klayout_lvs.lowest_common([inner]) is inner


def test_second_well_in_a_cell_is_refused(sg13g2, tmp_path):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path)
    layout = with_well(gds, tmp_path, "gilcap_switch", (-5.0, -5.0, -4.0, -4.0))
    with pytest.raises(LvsInputError, match="gilcap_switch holds parts of 2 separate n-wells"):
        deck_netlist(sg13g2, spice.read_text(), layout, HIER)


@pytest.mark.parametrize("old, new, says", [
    ("X2 A B EN VDD VSS gilcap_switch", "X2 A B EN VDD VSS gilcap_nothing", "neither a kit device"),
    (".subckt gilcap_switch A B EN VDD VSS\n", ".subckt gilcap_switch A B EN VDD VSS\nX9 A B EN VDD VSS "
     f"{HIER}\n", "calls itself"),
    (".ends gilcap_switch", "", "has no .ends"),
])
def test_garbled_hierarchical_netlist_fails(sg13g2, tmp_path, old, new, says):
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "views")
    text = spice.read_text()
    assert text.count(old) == 1
    spice.write_text(text.replace(old, new))
    result = run_cell(sg13g2, HIER, gds, spice, tmp_path / "run")
    assert not result.passed and says in result.reason


def test_hierarchical_case_without_its_layout_fails(sg13g2, tmp_path):
    _, spice = lvs_hier_case.write(sg13g2, tmp_path / "views")
    result = run_cell(sg13g2, HIER, tmp_path / "none.gds", spice, tmp_path / "run")
    assert not result.passed and "no such GDS" in result.reason


# inputs that cannot be judged

def test_missing_layout_fails(sg13g2, tmp_path):
    _, spice = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    result = run_cell(sg13g2, "gilcap_mim_unit", tmp_path / "none.gds", spice, tmp_path / "run")
    assert not result.passed and "no such GDS" in result.reason


def test_missing_netlist_fails(sg13g2, tmp_path):
    gds, _ = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    result = run_cell(sg13g2, "gilcap_mim_unit", gds, tmp_path / "none.spice", tmp_path / "run")
    assert not result.passed and "no such netlist" in result.reason


def test_garbled_layout_fails(sg13g2, tmp_path):
    _, spice = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a layout\n")
    result = run_cell(sg13g2, "gilcap_mim_unit", gds, spice, tmp_path / "run")
    assert not result.passed and "not a GDS" in result.reason


@pytest.mark.parametrize("text, says", [
    (".subckt gilcap_mim_unit TOP BOT\nXC1 TOP BOT cap_cmim w=5u l=5u\n", "no .ends"),
    (".subckt gilcap_mim_unit TOP BOT\nC1 TOP BOT 75f\n.ends\n", "unexpected card"),
    (".subckt gilcap_mim_unit TOP BOT\nXC1 TOP BOT cap_mystery w=5u l=5u\n.ends\n", "neither a kit device"),
    (".subckt gilcap_mim_unit TOP BOT\nXC1 TOP cap_cmim w=5u l=5u\n.ends\n", "not 2"),
    (".subckt other TOP BOT\n.ends\n", "no subcircuit gilcap_mim_unit"),
])
def test_garbled_netlist_fails(sg13g2, tmp_path, text, says):
    gds, spice = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    spice.write_text(text)
    result = run_cell(sg13g2, "gilcap_mim_unit", gds, spice, tmp_path / "run")
    assert not result.passed and says in result.reason


# deck's netlist form

def test_switch_form(sg13g2, tmp_path):
    gds, spice = views(sg13g2, "gilcap_switch", tmp_path)
    text = deck_netlist(sg13g2, spice.read_text(), read_gds(gds), "gilcap_switch")
    assert "MNI EN_B EN VSS SUBSTRATE sg13_lv_nmos w=0.3u l=0.13u" in text
    assert "MPI EN_B EN VDD NWELL sg13_lv_pmos w=0.6u l=0.13u" in text
    assert "Rptap1 VSS SUBSTRATE ptap1 " in text and "Rntap1 VDD NWELL ntap1 " in text
    assert not any(line.startswith("X") for line in text.splitlines())


def test_ring_tap_against_hand_calculation(sg13g2, tmp_path):
    # a 12 x 8 um ring of 0.78 um bars: 96 - 10.44 * 6.44 um2, and 40 um outside plus 33.76 um inside
    gds, spice = views(sg13g2, "gilcap_guard_ring", tmp_path)
    text = deck_netlist(sg13g2, spice.read_text(), read_gds(gds), "gilcap_guard_ring")
    assert "Rptap1 VSS SUBSTRATE ptap1 A=28.7664p P=73.76u" in text


def test_tap_without_its_port_is_refused(sg13g2, tmp_path):
    gds, spice = views(sg13g2, "gilcap_guard_ring", tmp_path)
    with pytest.raises(LvsInputError, match="has no VSS port"):
        deck_netlist(sg13g2, spice.read_text().replace("VSS", "GND"), read_gds(gds), "gilcap_guard_ring")


def test_port_without_its_tap_is_refused(sg13g2, tmp_path):
    gds, spice = views(sg13g2, "gilcap_mim_unit", tmp_path)
    text = spice.read_text().replace("TOP BOT\n", "TOP BOT VSS\n", 1)
    with pytest.raises(LvsInputError, match="has a VSS port"):
        deck_netlist(sg13g2, text, read_gds(gds), "gilcap_mim_unit")


# verdict

@pytest.mark.parametrize("log, verdict", [(f"x\nINFO : {MATCH}\n", "PASS"), (f"x\n{MISMATCH}\n", "FAIL")])
def test_verdict(log, verdict):
    assert verdict_of(log) == verdict


@pytest.mark.parametrize("log", ["LVS Total Run time 3 seconds\n", f"{MATCH}\n{MISMATCH}\n", f"{MATCH}\n{MATCH}\n"])
def test_no_single_verdict_is_refused(log):
    with pytest.raises(LvsInputError, match="no single verdict"):
        verdict_of(log)


@pytest.mark.parametrize("script, says", [
    ("raise SystemExit(1)", "exit status 1"),
    ("pass", "wrote no log"),
    ("open(run_dir + '/gilcap_mim_unit.log', 'w').write('LVS Total Run time 3 seconds')", "no single verdict"),
    (f"open(run_dir + '/gilcap_mim_unit.log', 'w').write({MATCH!r})", "wrote no"),
])
def test_deck_run_without_a_verdict_fails(sg13g2, tmp_path, monkeypatch, script, says):
    # a stand-in for the kit's runner that crashes, writes nothing, or writes a log without its database
    runner = tmp_path / "run_lvs.py"
    runner.write_text("import sys\n"
                      "run_dir = [a for a in sys.argv if a.startswith('--run_dir=')][0].split('=', 1)[1]\n"
                      f"{script}\n")
    monkeypatch.setattr(klayout_lvs, "deck_runner", lambda kit: runner)
    gds, spice = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    result = run_cell(sg13g2, "gilcap_mim_unit", gds, spice, tmp_path / "run")
    assert not result.passed and says in result.reason


def test_stale_run_folder_is_cleared(sg13g2, tmp_path, monkeypatch):
    runner = tmp_path / "run_lvs.py"
    runner.write_text("pass\n")
    monkeypatch.setattr(klayout_lvs, "deck_runner", lambda kit: runner)
    gds, spice = views(sg13g2, "gilcap_mim_unit", tmp_path / "views")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "gilcap_mim_unit.log").write_text(MATCH)
    assert not run_cell(sg13g2, "gilcap_mim_unit", gds, spice, tmp_path / "run").passed


@pytest.mark.parametrize("kit", ["sky130A", "nokit"])
def test_other_kits_are_refused(kit, tmp_path, capsys):
    assert main([kit, str(tmp_path), str(tmp_path / "runs")]) == 2
    assert "error:" in capsys.readouterr().err


def test_whole_library_fails_on_missing_views(tmp_path, capsys):
    assert main(["ihp-sg13g2", str(tmp_path), str(tmp_path / "runs")]) == 1
    out = capsys.readouterr().out
    assert out.count("FAIL ") == len(primitives(load_kit("ihp-sg13g2"))) + 3
    for cell in ("gilcap_dac8", "gilcap_dac4", "gilcap_dac10"):
        assert f"FAIL {cell}:" in out


def test_named_cells_run_after_the_primitives(sg13g2, tmp_path, capsys):
    # the views hold the case alone, so every primitive and the block fail and the case passes
    gds, spice = lvs_hier_case.write(sg13g2, tmp_path / "gds")
    spice.parent.with_name("spice").mkdir()
    spice.rename(tmp_path / "spice" / spice.name)
    assert main(["ihp-sg13g2", str(tmp_path), str(tmp_path / "runs"), "--cells", HIER]) == 1
    out = capsys.readouterr().out.splitlines()
    missing = [cell for cell, _, _ in primitives(sg13g2)] + ["gilcap_dac8", "gilcap_dac4", "gilcap_dac10"]
    assert len([line for line in out if line.startswith("FAIL ")]) == len(missing)
    assert out[-2].startswith(f"PASS {HIER}: netlists match")
    assert out[-1] == f"klayout lvs failed: {' '.join(missing)}"


def test_drawn_block_runs_on_its_kit(tmp_path, capsys, monkeypatch):
    from gilcap.layout import dac

    monkeypatch.setattr(dac, "DRAWN", ("sky130", "sg13g2"))
    assert main(["ihp-sg13g2", str(tmp_path), str(tmp_path / "runs")]) == 1
    assert f"FAIL {dac.CELL}: " in capsys.readouterr().out


@pytest.mark.parametrize("name", ["../gilcap_switch", "gilcap switch", ""])
def test_unreadable_cell_name_is_refused(tmp_path, capsys, name):
    assert main(["ihp-sg13g2", str(tmp_path), str(tmp_path / "runs"), "--cells", name]) == 2
    assert "is not a cell name" in capsys.readouterr().err
