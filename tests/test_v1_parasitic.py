import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies"))

import v1_parasitic as study  # noqa: E402
from gilcap.kits import load_kit  # noqa: E402
from gilcap.layout.cap_array import gilcap_cap_array, ring_box  # noqa: E402
from gilcap.layout.common import port_names  # noqa: E402
from gilcap.layout.placement import check_groups, proposed_groups  # noqa: E402

CASE = Path(__file__).parent / "cases" / "v1_parasitic" / "extracted.spice"
GROUPS = check_groups(proposed_groups(8))
PIECES = {"V1": ("V1",), "A": ("BOT_CA",), "BOT_CT": ("BOT_CT", "BOT_CT_TRACK")}


# netlists

def test_each_piece_sums_its_capacitors_in_either_order():
    found = study.couplings(CASE, PIECES)
    assert found["V1"] == pytest.approx({"VSS": 5.0, "BOT_CB": 2.4, "BOT_CC": 2.5, "TOP": 0.5})
    assert found["BOT_CT"]["BOT_CA"] == pytest.approx(5.7)
    assert found["BOT_CA"]["BOT_CT"] == pytest.approx(5.7)
    assert found["BOT_CA"]["VSS"] == pytest.approx(4.4)


def test_capacitors_are_sorted_by_what_they_join():
    table = study.classify(study.couplings(CASE, PIECES), PIECES)
    assert table["BOT_CT"] == pytest.approx({"vss": 5.75, "top": 2.5, "mutual": 5.7, "rest": 1.75, "inside": 1.0})
    assert table["BOT_CT_TRACK"] == pytest.approx({"vss": 4.25, "top": 0.0, "mutual": 0.0, "rest": 0.0, "inside": 1.0})
    assert table["BOT_CA"]["rest"] == pytest.approx(1.6)


def test_the_units_fringe_is_left_out_of_their_own_piece_only():
    table = study.classify(study.couplings(CASE, PIECES), PIECES)
    raw = {"array": study.couplings(CASE, PIECES)}
    fringe = study.unit_fringe(raw)
    assert fringe == pytest.approx(4.9)
    tables = {"array": table, "dac8_ctrl": table}
    assert study.to_ground(tables, fringe, "array", "V1") == pytest.approx(5.0)
    assert study.to_ground(tables, fringe, "dac8_ctrl", "V1") == pytest.approx(9.9)
    assert study.node_to_ground(tables, fringe, "array") == pytest.approx(5.0 + 6.0 + 7.5 + 4.25)


def test_a_missing_netlist_piece_or_fringe_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no netlist"):
        study.couplings(tmp_path / "none.spice", PIECES)
    with pytest.raises(study.StudyError, match="no capacitor on BOT_CA_TRACK"):
        study.couplings(CASE, {**PIECES, "A": ("BOT_CA", "BOT_CA_TRACK")})
    path = tmp_path / "netlist.spice"
    path.write_text(CASE.read_text().replace("Cw1 BOT_CB v1 2.4f\n", ""))
    with pytest.raises(study.StudyError, match="BOT_CB or BOT_CC"):
        study.unit_fringe({"array": study.couplings(path, PIECES)})


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("5.7e-15", "5.7x-15"), "unreadable value"),
    (lambda text: text.replace("Cw0 V1 VSS 5e-15", "Cw0 V1 VSS"), "unexpected element"),
    (lambda text: text + "R1 V1 VSS 10\n", "unexpected element"),
])
def test_garbled_netlists_fail(tmp_path, change, message):
    path = tmp_path / "netlist.spice"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(study.StudyError, match=message):
        study.couplings(path, PIECES)


@pytest.mark.parametrize("row", [{"VSS": 5.0, "BOT_CB": 2.4, "TOP": 0.5}, {"TOP": 0.5, "BOT_CB": 2.4, "VSS": 5.0}])
def test_largest_couplings_in_either_order(row):
    assert study.largest(row, 2) == [("VSS", 5.0), ("BOT_CB", 2.4)]


# hand estimate

@pytest.mark.parametrize("distance, faced", [(1.99, True), (2.01, False)])
def test_a_neighbour_counts_only_within_the_side_reach(distance, faced):
    kit = load_kit("sky130A")
    wire = db.Region(db.Box(0, 0, 10000, 300))
    other = db.Region(db.Box(0, 300 + int(round(distance * 1000)), 10000, 600 + int(round(distance * 1000))))
    found = study.wire_estimate(kit, "met1", wire, other)
    if faced:
        assert found["side"] == pytest.approx(10 * 44.0 / (1.99 + 0.25) / 1000)
        assert found["free"] == pytest.approx(20.6 - 10)
    else:
        assert found["side"] == 0.0
        assert found["free"] == pytest.approx(20.6)
    assert found["substrate"] == pytest.approx((3.0 * 25.78 + found["free"] * 40.57) / 1000)


# drawings

def test_the_split_array_has_a_port_on_each_piece(kit):
    cell = gilcap_cap_array(kit, GROUPS, study.STYLE, unit=5.0, name="probe")
    pieces = study.split_plates(cell, kit)
    names = set(port_names(cell, kit))
    assert {piece for found in pieces.values() for piece in found} <= names
    roles = kit.raw["cap_array"]
    cuts = db.Region(cell.shapes(cell.layout().layer(*kit.layer(roles["track_via"]))))
    for net in ("BOT_CT", "BOT_CA"):
        bus = study.top_shapes(cell, kit, roles["tab"]).interacting(
            db.Region(study.labelled_pin(cell, kit, roles["tab"], net)[0]))
        assert cuts.interacting(bus).is_empty()


def test_the_north_plates_leave_past_the_ring_between_sites_without_a_track(kit):
    cell = gilcap_cap_array(kit, GROUPS, study.STYLE, unit=5.0, name="probe")
    study.north_plates(cell, kit, 5.0)
    roles = kit.raw["cap_array"]
    _, frame = study.layout_of(kit, GROUPS, 5.0)
    north = ring_box(cell)[3]
    tab = study.top_shapes(cell, kit, roles["tab"])
    cuts = db.Region(cell.shapes(cell.layout().layer(*kit.layer(roles["track_via"]))))
    for net in study.NORTH:
        exit_box = study.labelled_pin(cell, kit, roles["tab"], net)[0]
        assert exit_box.top / 1000 == pytest.approx(north + study.NORTH_REACH)
        assert cuts.interacting(tab.interacting(db.Region(exit_box))).is_empty()
        offset = (exit_box.center().x / 1000) % frame.pitch_x
        assert frame.side < offset < frame.pitch_x


def test_the_split_block_schematic_moves_the_control_cell_to_its_side():
    kit = load_kit("sky130A")
    text = study.split_block_schematic(kit, "probe")
    assert "XCTRL TOP V1_CTRL A_CTRL BOT_CT_CTRL RST RSTD D0 VDD VSS probe_ctrl" in text
    assert ".subckt probe VDD VSS VREF RST D7 D6 D5 D4 D3 D2 D1 D0 TOP V1 V1_CTRL A A_CTRL BOT_CT BOT_CT_CTRL\n" in text


def test_a_block_schematic_without_the_control_line_fails(monkeypatch):
    monkeypatch.setattr(study, "render_dac", lambda kit, bits, name: ".subckt probe VDD\n.ends probe\n")
    with pytest.raises(study.StudyError, match="no line"):
        study.split_block_schematic(load_kit("sky130A"), "probe")
