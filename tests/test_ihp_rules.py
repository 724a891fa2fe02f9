import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from gilcap.checks.ihp_rules import RuleInputError, check_gds, main, rules_of
from gilcap.kits import load_kit
from gilcap.layout.common import new_cell

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def kit():
    return load_kit("ihp-sg13g2")


def nm(value_um):
    return round(value_um * 1000)


def new_top(name="top"):
    return new_cell(load_kit("ihp-sg13g2"), name)


def draw(cell, kit, name, x1, y1, x2, y2):
    index = cell.layout().layer(*kit.layer(name))
    cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def tie(cell, kit, x1, y1, x2, y2):
    draw(cell, kit, "Activ", x1, y1, x2, y2)
    draw(cell, kit, "pSD", x1, y1, x2, y2)


def write(cell, path):
    cell.layout().write(str(path))
    return path


def lines_of(kit, path):
    return [f"{violation.rule} {violation.layer}: {violation.text}"
            for violation in check_gds(kit, path).violations]


def run_main(capsys, *paths):
    status = main([str(path) for path in paths])
    return status, capsys.readouterr().out


# kit data
def test_kit_data_matches_the_rules_table(kit):
    latchup, spaces = rules_of(kit)
    assert latchup.rule == "LU.b" and latchup.distance == 20.0
    by_rule = {entry.rule: entry for entry in spaces}
    assert by_rule["M1.e"].space == kit.rule("M1.e")
    assert by_rule["Mn.e"].space == kit.rule("Mn.e")
    assert by_rule["TM2.bR"].layers == ("TopMetal2",)
    assert kit.layer("TopMetal2") == (134, 0)


def test_ihp_rules_follow_the_stack_table():
    text = (ROOT / "src/gilcap/kits/ihp-sg13g2.toml").read_text()
    tables = [line for line in text.splitlines() if line.startswith("[") and not line.startswith("[[")]
    assert tables[tables.index("[stack]") + 1] == "[ihp_rules]"
    assert "ihp_rules" in tomllib.loads(text)


# LU.b
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("far, passes", [(20.0, True), (20.1, False)])
def test_nplus_at_the_latchup_distance(kit, tmp_path, side, far, passes):
    top = new_top()
    tie(top, kit, min(0, -side), 0, max(0, -side), 1)
    draw(top, kit, "Activ", side * 15.0, 0, side * far, 1)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    if passes:
        assert found == []
        return
    assert len(found) == 1
    assert found[0].startswith("LU.b N+Activ: 20.100 um from the nearest substrate tie, limit 20.000 um, "
                               f"at x {side * 20.1:.3f} um")


@pytest.mark.parametrize("corner, passes", [(14.14, True), (14.213, False)])
def test_nplus_across_a_tie_corner(kit, tmp_path, corner, passes):
    # 14.14 um along both axes is 19.997 um from the tie's corner, 14.213 um is 20.100 um
    top = new_top()
    tie(top, kit, -1, -1, 0, 0)
    draw(top, kit, "Activ", corner - 1, corner - 1, corner, corner)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    if passes:
        assert found == []
    else:
        assert [line.split(", limit")[0] for line in found] == [
            "LU.b N+Activ: 20.100 um from the nearest substrate tie"]


def test_gate_counts_as_part_of_the_nplus_area(kit, tmp_path):
    top = new_top()
    tie(top, kit, -1, 0, 0, 1)
    draw(top, kit, "Activ", 15.0, 0, 20.5, 1)
    draw(top, kit, "GatPoly", 20.2, -0.5, 20.33, 1.5)
    assert [line.split(", limit")[0] for line in lines_of(kit, write(top, tmp_path / "top.gds"))] == [
        "LU.b N+Activ: 20.500 um from the nearest substrate tie"]


@pytest.mark.parametrize("left, right", [(20.1, 20.4), (20.4, 20.1)])
def test_nplus_between_two_ties_measures_to_the_nearer(kit, tmp_path, left, right):
    # the area's far corner is the worst, measured to the nearer tie
    top = new_top()
    tie(top, kit, -1, 0, 0, 1)
    draw(top, kit, "Activ", left, 0, left + 0.1, 1)
    tie(top, kit, left + 0.1 + right, 0, left + 0.1 + right + 1, 1)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    assert len(found) == 1
    assert found[0].startswith("LU.b N+Activ: 20.200 um from the nearest substrate tie")


@pytest.mark.parametrize("first, second", [(20.3, 20.6), (20.6, 20.3)])
def test_worst_nplus_area_is_listed_first(kit, tmp_path, first, second):
    top = new_top()
    tie(top, kit, -1, 0, 0, 1)
    draw(top, kit, "Activ", 15.0, 0, first, 1)
    draw(top, kit, "Activ", -15.0, 0, -1 - second, 1)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    assert [line.split(" um from")[0] for line in found] == ["LU.b N+Activ: 20.600", "LU.b N+Activ: 20.300"]


def test_nplus_in_a_tie_ring(kit, tmp_path):
    # the centre area lies 23.5 um inside a ring 48 um across and 18.5 um inside one 38 um across
    for inner, passes in ((48.0, False), (38.0, True)):
        top = new_top()
        half = inner / 2
        for x1, y1, x2, y2 in ((-half - 1, -half - 1, half + 1, -half), (-half - 1, half, half + 1, half + 1),
                               (-half - 1, -half, -half, half), (half, -half, half + 1, half)):
            tie(top, kit, x1, y1, x2, y2)
        draw(top, kit, "Activ", -0.5, -0.5, 0.5, 0.5)
        found = lines_of(kit, write(top, tmp_path / f"ring{inner:.0f}.gds"))
        assert (found == []) == passes, found


def test_well_and_implant_decide_what_counts(kit, tmp_path):
    # a p+ area and an n tap inside the well need no substrate tie, and p+ inside the well is no tie
    top = new_top()
    tie(top, kit, -1, 0, 0, 1)
    draw(top, kit, "NWell", 59, -1, 64, 2)
    draw(top, kit, "Activ", 60, 0, 61, 1)
    tie(top, kit, 62, 0, 63, 1)
    assert lines_of(kit, write(top, tmp_path / "top.gds")) == []

    lone = new_top()
    draw(lone, kit, "NWell", -1, -1, 2, 2)
    tie(lone, kit, 0, 0, 1, 1)
    draw(lone, kit, "Activ", 5, 0, 6, 1)
    found = lines_of(kit, write(lone, tmp_path / "lone.gds"))
    assert found == ["LU.b N+Activ: N+ area with no substrate tie in the cell, limit 20.000 um, "
                     "at x 5.500 um, y 0.500 um"]


def test_nplus_in_a_subcell_is_found(kit, tmp_path):
    top = new_top()
    device = top.layout().create_cell("device")
    draw(device, kit, "Activ", 0, 0, 1, 1)
    tie(top, kit, -1, 0, 0, 1)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(nm(20.0), 0)))
    assert lines_of(kit, write(top, tmp_path / "top.gds"))[0].startswith("LU.b N+Activ: 21.000 um")


# space beside wide lines
def pair(kit, layer, wide, narrow, space, run, wide_above, length=3.0, top=None, x=0.0):
    """A wide line `length` long and a narrow line beside it over `run`, the wide one below or above."""
    if top is None:
        top = new_top()
    start = x + (length - run) / 2
    if wide_above:
        draw(top, kit, layer, start, 0, start + run, narrow)
        draw(top, kit, layer, x, narrow + space, x + length, narrow + space + wide)
    else:
        draw(top, kit, layer, x, 0, x + length, wide)
        draw(top, kit, layer, start, wide + space, start + run, wide + space + narrow)
    return top


WIDE_CASES = [
    ("Metal1", "M1.e", 0.31, 0.16, 0.22, True),
    ("Metal1", "M1.e", 0.31, 0.16, 0.21, False),
    ("Metal2", "Mn.e", 0.40, 0.20, 0.24, True),
    ("Metal2", "Mn.e", 0.40, 0.20, 0.23, False),
    ("Metal4", "Mn.e", 0.40, 0.20, 0.23, False),
]


@pytest.mark.parametrize("wide_above", [False, True])
@pytest.mark.parametrize("layer, rule, wide, narrow, space, passes", WIDE_CASES)
def test_space_beside_a_wide_line(kit, tmp_path, layer, rule, wide, narrow, space, passes, wide_above):
    top = pair(kit, layer, wide, narrow, space, 1.01, wide_above)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    if passes:
        assert found == []
        return
    width, limit = {"M1.e": (0.3, 0.22), "Mn.e": (0.39, 0.24)}[rule]
    low = narrow if wide_above else wide
    assert found == [f"{rule} {layer}: space {space:.3f} um, limit {limit:.3f} um, beside a line wider than "
                     f"{width:.3f} um over a run of 1.010 um, at x 1.500 um, y {low + space / 2:.3f} um"]


@pytest.mark.parametrize("layer, wide, space", [("Metal1", 0.30, 0.18), ("Metal1", 0.30, 0.21),
                                                ("Metal2", 0.39, 0.21), ("Metal2", 0.39, 0.23)])
def test_line_of_exactly_the_width_is_not_wide(kit, tmp_path, layer, wide, space):
    top = pair(kit, layer, wide, 0.2, space, 2.0, False)
    assert lines_of(kit, write(top, tmp_path / "top.gds")) == []


@pytest.mark.parametrize("layer, space", [("Metal1", 0.21), ("Metal3", 0.23)])
def test_run_of_exactly_one_micrometre_does_not_count(kit, tmp_path, layer, space):
    top = pair(kit, layer, 0.5, 0.2, space, 1.0, False)
    assert lines_of(kit, write(top, tmp_path / "top.gds")) == []
    top = pair(kit, layer, 0.5, 0.2, space, 1.005, False)
    assert len(lines_of(kit, write(top, tmp_path / "longer.gds"))) == 1


@pytest.mark.parametrize("layer", ["Metal1", "Metal5"])
def test_two_wide_lines_facing_each_other(kit, tmp_path, layer):
    # the kit deck's form, the metal against its own wide part with shielding, misses this pair
    top = pair(kit, layer, 0.5, 0.5, 0.2, 2.0, False)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    assert len(found) == 1 and "space 0.200 um" in found[0] and "run of 2.000 um" in found[0]


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal3", "Mn.f")])
@pytest.mark.parametrize("space, passes", [(0.60, True), (0.59, False)])
def test_space_between_lines_over_ten_micrometres(kit, tmp_path, layer, rule, space, passes):
    top = new_top()
    draw(top, kit, layer, 0, 0, 10.01, 10.01)
    draw(top, kit, layer, 0, 10.01 + space, 10.01, 20.02 + space)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    if passes:
        assert found == []
        return
    assert found == [f"{rule} {layer}: space 0.590 um, limit 0.600 um, beside a line wider than 10.000 um "
                     f"over a run of 10.010 um, at x 5.005 um, y 10.305 um"]


def test_run_of_ten_micrometres_does_not_count(kit, tmp_path):
    top = new_top()
    draw(top, kit, "Metal2", 0, 0, 12, 12)
    draw(top, kit, "Metal2", 1, 12.5, 11, 24)
    assert lines_of(kit, write(top, tmp_path / "top.gds")) == []


@pytest.mark.parametrize("wide_above", [False, True])
@pytest.mark.parametrize("space, passes", [(5.0, True), (4.99, False)])
def test_space_beside_a_wide_topmetal2_line(kit, tmp_path, space, passes, wide_above):
    top = pair(kit, "TopMetal2", 5.01, 2.0, space, 50.1, wide_above, length=60.0)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    if passes:
        assert found == []
        return
    assert len(found) == 1
    assert found[0].startswith("TM2.bR TopMetal2: space 4.990 um, limit 5.000 um, beside a line wider than "
                               "5.000 um over a run of 50.100 um")


def test_topmetal2_run_of_fifty_micrometres_does_not_count(kit, tmp_path):
    top = pair(kit, "TopMetal2", 5.01, 2.0, 4.0, 50.0, False, length=60.0)
    assert lines_of(kit, write(top, tmp_path / "top.gds")) == []


@pytest.mark.parametrize("above, below", [(0.21, 0.19), (0.19, 0.21)])
def test_worst_space_is_listed_first(kit, tmp_path, above, below):
    top = new_top()
    draw(top, kit, "Metal1", 0, 0, 12, 0.31)
    draw(top, kit, "Metal1", 1, 0.31 + above, 2.5, 0.47 + above)
    draw(top, kit, "Metal1", 8, -below - 0.16, 9.5, -below)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    assert [line.split(", limit")[0] for line in found] == ["M1.e Metal1: space 0.190 um",
                                                           "M1.e Metal1: space 0.210 um"]


@pytest.mark.parametrize("first, second", [(1.2, 1.5), (1.5, 1.2)])
def test_longest_run_is_listed_first(kit, tmp_path, first, second):
    # two wide parts of one line beside one neighbour, at the same space
    top = new_top()
    draw(top, kit, "Metal1", 0, 0, 6, 0.2)
    draw(top, kit, "Metal1", 0.5, -0.3, 0.5 + first, 0.2)
    draw(top, kit, "Metal1", 3, -0.3, 3 + second, 0.2)
    draw(top, kit, "Metal1", 0, 0.4, 6, 0.6)
    found = lines_of(kit, write(top, tmp_path / "top.gds"))
    assert [line.split("over a ")[1].split(",")[0] for line in found] == ["run of 1.500 um", "run of 1.200 um"]


def test_wide_part_shorter_than_the_run_does_not_count(kit, tmp_path):
    # a narrow line widened over 0.8, 1.0 and 1.1 um, with a neighbour along all of it
    top = new_top()
    draw(top, kit, "Metal1", 0, 0, 5, 0.2)
    draw(top, kit, "Metal1", 2, -0.3, 2.8, 0.2)
    draw(top, kit, "Metal1", 0, 0.4, 5, 0.6)
    assert lines_of(kit, write(top, tmp_path / "top.gds")) == []
    draw(top, kit, "Metal1", 2, -0.3, 3.0, 0.2)
    assert lines_of(kit, write(top, tmp_path / "exact.gds")) == []
    draw(top, kit, "Metal1", 2, -0.3, 3.1, 0.2)
    found = lines_of(kit, write(top, tmp_path / "longer.gds"))
    assert len(found) == 1 and "over a run of 1.100 um" in found[0]


# command line and unusable input
def test_pass_line_names_no_rule(kit, tmp_path, capsys):
    top = pair(kit, "Metal1", 0.31, 0.16, 0.22, 1.01, False)
    tie(top, kit, -1, 0, 0, 1)
    draw(top, kit, "Activ", -5, 0, -4, 1)
    status, out = run_main(capsys, write(top, tmp_path / "top.gds"))
    assert status == 0
    assert out.startswith("pass ") and out.count("\n") == 1
    _, spaces = rules_of(kit)
    for word in ["FAIL", "LU.b", "limit", *(entry.rule for entry in spaces)]:
        assert word not in out
    assert "1 N+ area near 1 substrate tie; 1 wide line, enough room beside each" in out

    bare = new_top()
    tie(bare, kit, 0, 0, 1, 1)
    status, out = run_main(capsys, write(bare, tmp_path / "bare.gds"))
    assert status == 0 and out.rstrip().endswith(": top: no N+ area and 1 substrate tie; no wide line")


def test_violation_fails_with_status_one(kit, tmp_path, capsys):
    good = write(pair(kit, "Metal1", 0.31, 0.16, 0.22, 1.01, False), tmp_path / "good.gds")
    bad = write(pair(kit, "Metal1", 0.31, 0.16, 0.21, 1.01, False), tmp_path / "bad.gds")
    status, out = run_main(capsys, good, bad)
    assert status == 1
    assert out.splitlines()[0].startswith(f"pass {good}")
    assert out.splitlines()[1].startswith(f"FAIL {bad}: top: M1.e Metal1: space 0.210 um")


def garbled(path):
    path.write_bytes(b"this is no layout\n" * 4)
    return path


def truncated(path):
    write(pair(load_kit("ihp-sg13g2"), "Metal1", 0.31, 0.16, 0.22, 1.01, False), path)
    path.write_bytes(path.read_bytes()[:40])
    return path


def no_shapes(path):
    return write(new_top(), path)


def other_layers(path):
    top = new_top()
    top.shapes(top.layout().layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    return write(top, path)


def no_cells(path):
    layout = db.Layout()
    layout.write(str(path))
    return path


def two_tops(path):
    top = pair(load_kit("ihp-sg13g2"), "Metal1", 0.31, 0.16, 0.22, 1.01, False)
    top.layout().create_cell("other")
    return write(top, path)


@pytest.mark.parametrize("make, message", [
    (None, "no such GDS file"),
    (garbled, "not a GDS file"),
    (truncated, "unreadable GDS"),
    (no_shapes, "top has no shapes on"),
    (other_layers, "top has no shapes on"),
    (no_cells, "no top cell"),
    (two_tops, "2 top cells (other, top) and none named two_tops"),
])
def test_unusable_input_fails(tmp_path, capsys, make, message):
    path = tmp_path / f"{make.__name__ if make else 'missing'}.gds"
    if make:
        make(path)
    status, out = run_main(capsys, path)
    assert status == 2
    assert out.startswith("FAIL ") and message in out, out
    with pytest.raises(RuleInputError):
        check_gds(load_kit("ihp-sg13g2"), path)


def test_database_unit_that_cannot_express_a_limit_fails(kit, tmp_path, capsys):
    # half of the 0.39 um Mn.e width is 97.5 units of 2 nm
    layout = db.Layout()
    layout.dbu = 0.002
    top = layout.create_cell("coarse")
    top.shapes(layout.layer(*kit.layer("Metal2"))).insert(db.Box(0, 0, 500, 500))
    path = tmp_path / "coarse.gds"
    layout.write(str(path))
    status, out = run_main(capsys, path)
    assert status == 2
    assert "cannot express half the Mn.e width of 0.195 um" in out


def test_top_cell_named_like_the_file_is_chosen(kit, tmp_path):
    top = pair(kit, "Metal1", 0.31, 0.16, 0.21, 1.01, False)
    layout = top.layout()
    layout.rename_cell(top.cell_index(), "chosen")
    layout.create_cell("other")
    path = write(top, tmp_path / "chosen.gds")
    verdict = check_gds(kit, path)
    assert verdict.cell == "chosen" and len(verdict.violations) == 1


def test_unusable_input_outranks_a_violation(kit, tmp_path, capsys):
    bad = write(pair(kit, "Metal1", 0.31, 0.16, 0.21, 1.01, False), tmp_path / "bad.gds")
    status, _ = run_main(capsys, bad, tmp_path / "missing.gds")
    assert status == 2


def test_module_runs_from_the_command_line(kit, tmp_path):
    bad = write(pair(kit, "Metal1", 0.31, 0.16, 0.21, 1.01, False), tmp_path / "bad.gds")
    result = subprocess.run([sys.executable, "-m", "gilcap.checks.ihp_rules", str(bad)],
                            capture_output=True, text=True)
    assert result.returncode == 1, result.stderr
    assert "M1.e Metal1: space 0.210 um" in result.stdout
    result = subprocess.run([sys.executable, "-m", "gilcap.checks.ihp_rules"], capture_output=True, text=True)
    assert result.returncode == 2
