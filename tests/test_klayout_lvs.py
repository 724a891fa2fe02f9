import pytest

from gilcap.build import primitives
from gilcap.checks import klayout_lvs
from gilcap.checks.klayout_lvs import (MATCH, MISMATCH, LvsInputError, deck_netlist, main, read_gds, run_cell,
                                       verdict_of)
from gilcap.kits import load_kit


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
    assert out.count("FAIL ") == len(primitives(load_kit("ihp-sg13g2")))
