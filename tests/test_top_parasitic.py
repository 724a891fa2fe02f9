import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import top_parasitic as study  # noqa: E402
from gilcap.layout.common import port_names  # noqa: E402
from gilcap.layout.placement import check_groups, proposed_groups  # noqa: E402

CASE = Path(__file__).parent / "cases" / "top_parasitic" / "extracted.spice"
GROUPS = check_groups(proposed_groups(8))


# netlists

def test_top_to_vss_and_to_the_other_nets():
    found = study.top_figures(CASE, ("TOP",))
    assert found["vss"] == pytest.approx(88.51380 + 1.5 + 0.0)
    assert found["others"]["BOT_C1"] == pytest.approx(2.5)
    assert found["others"]["BOT_C2"] == pytest.approx(2.25)
    assert found["others"]["V1"] == pytest.approx(0.5)
    assert found["others"]["TOP_R3"] == pytest.approx(4.0)
    assert found["inside"] == 0.0


def test_pieces_of_top_add_up_and_their_coupling_is_left_out():
    found = study.top_figures(CASE, ("TOP", "TOP_R3"))
    assert found["vss"] == pytest.approx(88.51380 + 1.5 + 1.0)
    assert found["by_net"]["TOP_R3"] == pytest.approx(1.0)
    assert found["inside"] == pytest.approx(4.0)
    assert "TOP_R3" not in found["others"]


def test_the_units_are_devices_not_wiring():
    found = study.top_figures(CASE, ("TOP",))
    assert found["capacitors"] == 8
    assert study.mim_on_top(study.load_kit("sky130A"), found) == (2, 0)


def test_a_unit_from_top_to_vss_is_counted(tmp_path):
    path = tmp_path / "netlist.spice"
    path.write_text(CASE.read_text().replace("X1 TOP BOT_C2", "X1 TOP VSS"))
    assert study.mim_on_top(study.load_kit("sky130A"), study.top_figures(path, ("TOP",))) == (2, 1)


def test_the_reset_device_is_found_in_either_order(tmp_path):
    words = study.reset_device(study.top_figures(CASE, ("TOP",)))
    assert words[0] == "X3"
    assert "XR VSS RST TOP VSS sky130_fd_pr__nfet_01v8 ad=0.285" in study.reset_schematic(words, "probe")
    path = tmp_path / "netlist.spice"
    path.write_text(CASE.read_text().replace("X3 VSS RST TOP VSS", "X3 TOP RST VSS VSS"))
    assert "XR TOP RST VSS VSS" in study.reset_schematic(study.reset_device(study.top_figures(path, ("TOP",))),
                                                           "probe")
    path.write_text(CASE.read_text().replace("X3 VSS RST TOP VSS", "X3 VSS D0 TOP VSS"))
    with pytest.raises(study.StudyError, match="gated by RST"):
        study.reset_device(study.top_figures(path, ("TOP",)))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Cw2 TOP VSS 8.85138e-14", "Cw2 TOP VSS 8.85x-14"), "unreadable value"),
    (lambda text: text.replace("Cw3 VSS TOP 1.5e-15", "Cw3 VSS TOP"), "unexpected element"),
    (lambda text: text + "R1 TOP VSS 10\n", "unexpected element"),
    (lambda text: re.sub("(?i)top", "OUT", text), "no capacitor on TOP"),
])
def test_garbled_netlists_fail(tmp_path, change, message):
    path = tmp_path / "netlist.spice"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(study.StudyError, match=message):
        study.top_figures(path, ("TOP",))


def test_a_missing_netlist_or_piece_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist"):
        study.top_figures(tmp_path / "none.spice", ("TOP",))
    with pytest.raises(study.StudyError, match="no capacitor on TOP_R4"):
        study.top_figures(CASE, ("TOP", "TOP_R4"))
    with pytest.raises(study.StudyError, match="no capacitance from TOP_R4"):
        study.piece_vss({"no_spine": study.top_figures(CASE, ("TOP",))}, "no_spine", "TOP_R4")


# signoff's outputs

def test_an_extraction_counts_only_once_netgen_has_matched(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ROOT", tmp_path)
    monkeypatch.setattr(study, "EXTRACTED", tmp_path / "build/extracted")
    monkeypatch.setattr(study, "run", lambda command, log: "")
    config = tmp_path / "top_parasitic_sky130.toml"
    with pytest.raises(study.StudyError, match="wrote no"):
        study.extract(config, "cell", tmp_path)

    (tmp_path / "build/extracted").mkdir(parents=True)
    written = tmp_path / "build/extracted/cell.spice"
    monkeypatch.setattr(study, "run", lambda command, log: written.write_text(CASE.read_text()))
    with pytest.raises(study.StudyError, match="did not match"):
        study.extract(config, "cell", tmp_path)
    match = tmp_path / "build/signoff/top_parasitic_sky130.extract.cell/cells/cell/netgen.out"
    match.parent.mkdir(parents=True)
    match.write_text("Netlists do not match.\n")
    with pytest.raises(study.StudyError, match="did not match"):
        study.extract(config, "cell", tmp_path)
    match.write_text("Circuits match uniquely.\nNetlists match uniquely.\n")
    assert study.extract(config, "cell", tmp_path) == written


def test_a_bench_that_prints_no_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "run", lambda command, log: "unitcap tt: c_ff=53.045\n")
    assert study.sim(tmp_path / "config.toml", "unitcap", tmp_path) == {"c_ff": 53.045}
    monkeypatch.setattr(study, "run", lambda command, log: "Not a sign-off.\n")
    with pytest.raises(study.StudyError, match="printed no figures"):
        study.sim(tmp_path / "config.toml", "unitcap", tmp_path)


# picking

@pytest.mark.parametrize("values", [[0.08, 0.46, 0.09], [0.46, 0.09, 0.08]])
def test_median_in_either_order(values):
    assert study._median(values) == 0.09
    assert study._median(values + [0.10]) == pytest.approx(0.095)


@pytest.mark.parametrize("order", [("TOP_R9", "TOP_R12"), ("TOP_R12", "TOP_R9")])
def test_the_top_row_is_the_highest_by_number(order):
    figures = {name: {"vss": 1.0, "by_net": {}} for name in
               ("array", "bare_units", "bare_rows", "no_spine", "no_dummy_straps", "dac8", "dac8_ctrl")}
    figures["bare_units"]["by_net"] = {"TOP_U2_2": 0.1}
    figures["bare_rows"]["by_net"] = {net: 1.0 for net in order}
    figures["no_spine"]["by_net"] = {"TOP_R9": 2.0, "TOP_R12": 5.0}
    figures["no_dummy_straps"]["by_net"] = {"TOP": 3.0}
    hand = {"fF": 0.0}
    straps = {label: hand for label in ("straps over the rows", "top row's strap east of its last unit",
                                         "other rows' straps east of their last unit", "spine")}
    parts = study.attribution(figures, straps, {"west": hand}, hand)
    top_east = next(extracted for label, _, extracted, _ in parts if label.startswith("top row's"))
    assert top_east == pytest.approx(4.0)


# drawings

@pytest.mark.parametrize("options, pieces, holding", [
    ({"spine": False}, 12, 12),
    ({"dummy_straps": False}, 13, 12),
    ({"top_riser": True}, 2, 2),
])
def test_each_piece_of_top_has_its_port_and_its_units(kit, options, pieces, holding):
    cell, nets, piece = study.draw_array(kit, GROUPS, 5.0, "probe", **options)
    assert len(nets) == pieces
    assert set(nets) <= set(port_names(cell, kit))
    text = study.array_schematic(kit, GROUPS, 5.0, "probe", nets, piece)
    units = [line.split() for line in text.splitlines() if line.startswith("X") and line.endswith("gilcap_mim_unit")]
    on_top = [words[1] for words in units if words[1].startswith("TOP")]
    assert len(on_top) == 129
    assert set(on_top) <= set(nets)
    assert len(set(on_top)) == holding
    assert f".subckt probe {' '.join(nets)} V1 " in text


def test_bare_units_give_each_unit_its_own_port(kit):
    cell, nets, piece = study.draw_bare_units(kit, GROUPS, 5.0, "probe")
    assert len(nets) == 129
    assert set(nets) <= set(port_names(cell, kit))
    assert "TOP" not in port_names(cell, kit)
    text = study.array_schematic(kit, GROUPS, 5.0, "probe", nets, piece)
    assert sorted(line.split()[1] for line in text.splitlines() if line.startswith("X") and " TOP_U" in line) \
        == sorted(nets)


@pytest.mark.parametrize("text, farads", [("1.5e-15", 1.5e-15), ("2.25f", 2.25e-15), ("2.25fF", 2.25e-15),
                                          ("0.1p", 1e-13), ("3", 3.0), ("4E-16", 4e-16)])
def test_values(text, farads):
    assert study.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("text", ["1.5x", "2meg", "e", "1.2.3", "", "c=1f"])
def test_unreadable_values_fail(text):
    with pytest.raises(study.StudyError, match="unreadable value"):
        study.value(text)


def test_a_missing_layout_or_cell_fails(tmp_path):
    import klayout.db as db

    with pytest.raises(study.StudyError, match="no layout .*top_sky130_array.gds"):
        study.read_cell(tmp_path, "top_sky130_array")
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "top_sky130_array.gds"))
    with pytest.raises(study.StudyError, match="holds no cell top_sky130_array"):
        study.read_cell(tmp_path, "top_sky130_array")
    layout.create_cell("top_sky130_array")
    layout.write(str(tmp_path / "top_sky130_array.gds"))
    read, cell = study.read_cell(tmp_path, "top_sky130_array")
    assert cell.name == "top_sky130_array"
