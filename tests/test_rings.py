import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gilcap.checks import rings
from gilcap.checks.rings import GRID_TOLERANCE_UM, FlatArray, check_gds, grid, is_array_cell, main, stack_of
from gilcap.layout import gilcap_mim_unit
from gilcap.layout.common import box, dbu, layer_index, new_cell

from conftest import top_labels, written

ROOT = Path(__file__).resolve().parents[1]
PITCH = 10.0
TAP_WIDTH = 1.0
# the ring's inner edge, this far outside the outermost unit centres
RING_CLEARANCE = 8.0


def unit_cell(kit, layout, name, plate_half, top_half, tied):
    """One unit at the origin: bottom plate, MIM, top metal and the via into the MIM."""
    layers, _ = stack_of(kit)
    mim = kit.mim
    cell = layout.create_cell(name)
    box(cell, kit, mim["bottom"], -plate_half, -plate_half, plate_half, plate_half)
    box(cell, kit, mim["cap"], -3, -3, 3, 3)
    box(cell, kit, mim["via"], -0.5, -0.5, 0.5, 0.5)
    box(cell, kit, mim["top"], -top_half, -top_half, top_half, top_half)

    # dummy: the via of the stack between the plates' metals, outside the MIM, ties top to bottom
    if tied:
        via = layers[layers.index(mim["bottom"]) + 1]
        box(cell, kit, via, 3.3, -0.2, 3.7, 0.2)
    return cell


def ring_strips(x1, y1, x2, y2, width):
    """Four strips of `width` just outside the box, as (x1, y1, x2, y2)."""
    return [
        (x1 - width, y1 - width, x1, y2 + width),
        (x2, y1 - width, x2 + width, y2 + width),
        (x1, y1 - width, x2, y1),
        (x1, y2, x2, y2 + width),
    ]


def ring_box(rows, columns):
    """Inner edge of the p-tap ring, (x1, y1, x2, y2)."""
    return (-RING_CLEARANCE, -RING_CLEARANCE,
            (columns - 1) * PITCH + RING_CLEARANCE, (rows - 1) * PITCH + RING_CLEARANCE)


def place_units(kit, array, rows, columns, drop, untied, floating, no_dummies):
    layout = array.layout()
    cells = {
        "unit": unit_cell(kit, layout, "unit", 4.0, 3.5, tied=False),
        "dummy": unit_cell(kit, layout, "dummy", PITCH / 2, 3.9, tied=True),
        "untied": unit_cell(kit, layout, "dummy_untied", PITCH / 2, 3.9, tied=False),
        "floating": unit_cell(kit, layout, "dummy_floating", 4.0, 3.9, tied=True),
    }
    for row in range(rows):
        for column in range(columns):
            edge = row in (0, rows - 1) or column in (0, columns - 1)
            if (row, column) in drop or (edge and no_dummies):
                continue
            kind = "dummy" if edge else "unit"
            kind = "untied" if (row, column) in untied else kind
            kind = "floating" if (row, column) in floating else kind
            at = db.Trans(dbu(column * PITCH), dbu(row * PITCH))
            array.insert(db.CellInstArray(cells[kind].cell_index(), at))


def draw_tap_ring(kit, array, rows, columns, gap):
    _, ptap = stack_of(kit)
    x1, y1, x2, y2 = ring_box(rows, columns)
    strips = ring_strips(x1, y1, x2, y2, TAP_WIDTH)

    # a gap of one tap width in the middle of the bottom side
    if gap:
        middle = (x1 + x2) / 2
        bottom = strips.pop(2)
        strips += [(bottom[0], bottom[1], middle - TAP_WIDTH / 2, bottom[3]),
                   (middle + TAP_WIDTH / 2, bottom[1], bottom[2], bottom[3])]

    for strip in strips:
        box(array, kit, ptap["tap"], *strip)
    margin = TAP_WIDTH + 0.2
    box(array, kit, ptap["implant"], x1 - margin, y1 - margin, x2 + margin, y2 + margin)


def draw_supply(kit, array, rows, columns, contacts, label):
    """Metal over the ring up to the bottom plates' metal, whose frame overlaps the dummies' plates."""
    layers, _ = stack_of(kit)
    x1, y1, x2, y2 = ring_box(rows, columns)
    bottom_index = layers.index(kit.mim["bottom"])
    inset = PITCH / 2 - 0.5
    frame = ring_strips(-inset, -inset, (columns - 1) * PITCH + inset, (rows - 1) * PITCH + inset,
                        RING_CLEARANCE + TAP_WIDTH - inset)
    for metal in layers[2:bottom_index + 1:2]:
        for strip in frame if metal == kit.mim["bottom"] else ring_strips(x1, y1, x2, y2, TAP_WIDTH):
            box(array, kit, metal, *strip)

    # one via of each layer, from the tap up or, without contacts, from the first metal up
    first_via = 1 if contacts else 3
    for via in layers[first_via:bottom_index:2]:
        box(array, kit, via, x1 - 0.7, y1 + 1, x1 - 0.3, y1 + 1.4)

    # label on the ring's first metal
    if label:
        text = db.Text(label, db.Trans(dbu(x1 - TAP_WIDTH / 2), dbu((y1 + y2) / 2)))
        array.shapes(layer_index(array.layout(), kit.labels[layers[2]])).insert(text)


def draw_array(kit, rows=3, columns=4, drop=(), untied=(), floating=(), no_dummies=False, tap=True,
               gap=False, contacts=True, label="VSS", tap_island=False, name="gilcap_cap_array"):
    """A synthetic array: units on a grid, dummies round the edge tied to a VSS frame, a p-tap ring."""
    array = new_cell(kit, name)
    place_units(kit, array, rows, columns, drop, untied, floating, no_dummies)
    if tap:
        draw_tap_ring(kit, array, rows, columns, gap)
    if tap_island:
        _, ptap = stack_of(kit)
        box(array, kit, ptap["tap"], PITCH - 1, PITCH - 1, PITCH + 1, PITCH + 1)
    draw_supply(kit, array, rows, columns, contacts, label)
    return array


def write(cell, path):
    cell.layout().write(str(path))
    return path


def in_parent(array, parent="gilcap_dac8"):
    layout = array.layout()
    top = layout.create_cell(parent)
    top.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Trans.R90, dbu(120), dbu(-35))))
    return top


def failures(kit, path):
    return [failure for verdict in check_gds(kit, path) for failure in verdict.failures]


def run_cli(kit, *paths):
    return subprocess.run([sys.executable, "-m", "gilcap.checks.rings", kit.name, *map(str, paths)],
                          capture_output=True, text=True)


# complete array
def test_complete_array_passes(kit, tmp_path):
    path = write(draw_array(kit), tmp_path / "array.gds")
    verdicts = check_gds(kit, path)
    assert [verdict.failures for verdict in verdicts] == [[]]
    assert "12 units on 3 rows and 4 columns" in verdicts[0].summary
    result = run_cli(kit, path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("pass ")


def test_array_in_a_parent_cell_passes(kit, tmp_path):
    array = draw_array(kit, rows=5, columns=5)
    path = write(in_parent(array), tmp_path / "dac.gds")
    verdicts = check_gds(kit, path)
    assert [(verdict.cell, verdict.failures) for verdict in verdicts] == [("gilcap_cap_array", [])]
    assert run_cli(kit, path).returncode == 0


def test_array_with_suffix_is_checked(kit, tmp_path):
    path = write(draw_array(kit, name="gilcap_cap_array_msb", drop={(2, 2)}), tmp_path / "array.gds")
    assert any("dummy ring" in failure for failure in failures(kit, path))


# dummy ring
@pytest.mark.parametrize("change, where", [
    ({"drop": {(0, 1)}}, "no unit at row 0, column 1 (x 10.000 um, y 0.000 um)"),
    ({"drop": {(2, 3)}}, "no unit at row 2, column 3 (x 30.000 um, y 20.000 um)"),
    ({"untied": {(1, 0)}}, "the top plate of the unit at row 1, column 0"),
    ({"untied": {(0, 3)}}, "the top plate of the unit at row 0, column 3"),
    ({"floating": {(2, 0)}}, "the bottom plate of the unit at row 2, column 0"),
    ({"no_dummies": True}, "a grid of 1 x 2 units"),
])
def test_dummy_ring_miss_fails(kit, tmp_path, change, where):
    path = write(draw_array(kit, **change), tmp_path / "array.gds")
    found = failures(kit, path)
    assert found and all(failure.startswith("dummy ring: ") for failure in found), found
    assert any(where in failure for failure in found), found
    result = run_cli(kit, path)
    assert result.returncode == 1
    assert "dummy ring" in result.stdout


def test_dummy_ring_removed_from_a_larger_array_fails(kit, tmp_path):
    path = write(draw_array(kit, rows=5, columns=5, no_dummies=True), tmp_path / "array.gds")
    found = failures(kit, path)

    # the inner 3 x 3 units are left, and all but the centre one now stand on the edge
    assert len(found) == 8 * 2
    assert all(failure.startswith("dummy ring: ") and "not VSS" in failure for failure in found)


def test_untied_dummy_in_a_parent_cell_fails(kit, tmp_path):
    array = draw_array(kit, untied={(0, 0)})
    path = write(in_parent(array), tmp_path / "dac.gds")
    found = failures(kit, path)
    assert len(found) == 1
    assert found[0].startswith(
        "dummy ring: the top plate of the unit at row 0, column 0 (x 0.000 um, y 0.000 um)")


# guard ring
@pytest.mark.parametrize("change, words", [
    ({"gap": True}, "no closed p-tap ring"),
    ({"tap": False}, "no p-tap"),
    ({"contacts": False}, "not VSS"),
    ({"tap_island": True}, "p-tap touches the unit at x 10.000 um, y 10.000 um"),
])
def test_guard_ring_miss_fails(kit, tmp_path, change, words):
    path = write(draw_array(kit, **change), tmp_path / "array.gds")
    found = failures(kit, path)
    assert found and all(failure.startswith("guard ring: ") for failure in found), found
    assert any(words in failure for failure in found), found
    result = run_cli(kit, path)
    assert result.returncode == 1
    assert "guard ring" in result.stdout


# unusable input
def test_missing_file_fails(kit, tmp_path):
    result = run_cli(kit, tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such GDS file" in result.stdout


def test_garbled_file_fails(kit, tmp_path):
    path = tmp_path / "array.gds"
    path.write_text("gilcap_cap_array VSS\n")
    result = run_cli(kit, path)
    assert result.returncode == 2
    assert "not a GDS file" in result.stdout


def test_truncated_file_fails(kit, tmp_path):
    path = write(draw_array(kit), tmp_path / "array.gds")
    path.write_bytes(path.read_bytes()[:200])
    result = run_cli(kit, path)
    assert result.returncode == 2
    assert "unreadable GDS" in result.stdout


def test_gds_without_array_cell_fails(kit, tmp_path):
    path = write(draw_array(kit, name="gilcap_switch"), tmp_path / "switch.gds")
    result = run_cli(kit, path)
    assert result.returncode == 2
    assert "no cell gilcap_cap_array" in result.stdout


def test_array_without_units_fails(kit, tmp_path):
    path = write(draw_array(kit, no_dummies=True, rows=2, columns=2), tmp_path / "array.gds")
    result = run_cli(kit, path)
    assert result.returncode == 2
    assert "units in the cell" in result.stdout


@pytest.mark.parametrize("label", [None, "VDD"])
def test_array_without_vss_label_fails(kit, tmp_path, label):
    path = write(draw_array(kit, label=label), tmp_path / "array.gds")
    result = run_cli(kit, path)
    assert result.returncode == 2
    assert "no VSS label" in result.stdout


def test_one_bad_file_fails_the_run(kit, tmp_path):
    good = write(draw_array(kit), tmp_path / "good.gds")
    bad = write(draw_array(kit, gap=True), tmp_path / "bad.gds")
    for order in ((good, bad), (bad, good)):
        result = run_cli(kit, *order)
        assert result.returncode == 1
        assert result.stdout.count("pass ") == 1 and "guard ring" in result.stdout


def test_unknown_kit_fails(tmp_path):
    assert main(["nokit", str(tmp_path / "array.gds")]) == 2


def test_check_that_stops_fails(kit, tmp_path, monkeypatch, capsys):
    path = write(draw_array(kit), tmp_path / "array.gds")

    def stop(*args):
        raise RuntimeError("extraction stopped")

    monkeypatch.setattr(rings, "check_array", stop)
    assert main([kit.name, str(path)]) == 2
    assert "FAIL" in capsys.readouterr().out


# kit data against the project's own unit
def test_unit_plates_are_two_nets(kit, tmp_path):
    layout = written(gilcap_mim_unit(kit, 5.0), tmp_path / "unit.gds")
    unit = FlatArray(kit, layout, layout.top_cell())
    centre = unit.cap.bbox().center()
    top, bottom = unit.net("cap", centre), unit.net(kit.mim["bottom"], centre)
    assert top is not None and bottom is not None
    assert top.cluster_id != bottom.cluster_id
    nets = {text: unit.net(metal, db.Point(point.x, point.y)).cluster_id
            for text, metal, point, _ in top_labels(layout, kit)}
    assert nets == {"TOP": top.cluster_id, "BOT": bottom.cluster_id}


# grid and names
@pytest.mark.parametrize("values, columns", [
    ([0, 50, 10000], 2),
    ([10000, 50, 0], 2),
    ([0, 51, 10000], 3),
    ([10000, 51, 0], 3),
])
def test_grid_tolerance(values, columns):
    assert GRID_TOLERANCE_UM == 0.05
    centres, index = grid(values, 50)
    assert len(centres) == columns
    assert centres == sorted(centres)
    assert [centres[group] for group in index] == [pytest.approx(value, abs=50) for value in values]


def test_array_cell_names():
    assert is_array_cell("gilcap_cap_array") and is_array_cell("gilcap_cap_array_msb")
    assert not is_array_cell("gilcap_cap_arrayx") and not is_array_cell("top_gilcap_cap_array")


# make target
def make_check_rings(directory, kit_name):
    venv = Path(sys.executable).parent.parent
    return subprocess.run(["make", "--no-print-directory", "-f", str(ROOT / "Makefile"), "check-rings",
                           f"KIT={kit_name}", f"VENV={venv}"],
                          cwd=directory, capture_output=True, text=True)


def test_make_check_rings(kit, tmp_path):
    result = make_check_rings(tmp_path, kit.name)
    assert result.returncode != 0
    assert "no gilcap_cap_array" in result.stdout + result.stderr

    out = tmp_path / "build" / kit.tag / "gds"
    out.mkdir(parents=True)
    write(draw_array(kit), out / "gilcap_cap_array.gds")
    result = make_check_rings(tmp_path, kit.name)
    assert result.returncode == 0, result.stdout + result.stderr

    write(draw_array(kit, drop={(0, 0)}), out / "gilcap_dac8.gds")
    result = make_check_rings(tmp_path, kit.name)
    assert result.returncode != 0
    assert "dummy ring" in result.stdout


def test_a_pass_names_neither_ring_failure(kit, tmp_path):
    path = write(draw_array(kit), tmp_path / "array.gds")
    result = run_cli(kit, path)
    assert result.returncode == 0
    assert "dummy ring" not in result.stdout + result.stderr
    assert "guard ring" not in result.stdout + result.stderr


def test_ring_removed_with_its_label_names_the_guard_ring(kit, tmp_path):
    # the array's VSS label sits on its guard ring, so the ring's removal takes the label too
    path = write(draw_array(kit, tap=False, label=None), tmp_path / "array.gds")
    result = run_cli(kit, path)
    assert result.returncode != 0
    assert "no VSS label" in result.stdout
    assert "guard ring" in result.stdout
