import dataclasses
import os
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from gilcap.dac.planted import patched_copy
from gilcap.dac.schematic import render_ctrl, render_dac
from gilcap.kits import load_kit
from gilcap.layout import LayoutError
from gilcap.layout.common import new_cell
from gilcap.layout.dac import NORTH_NETS, WEST_NETS, Metals, control_cell
from gilcap.layout.dac_ctrl import CELL, PORTS, gilcap_dac_ctrl

from conftest import DEVICE_LAYERS, RowNets, metal_region, top_labels, written

FAULTS = Path(__file__).parent / "faults"


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130A")


@pytest.fixture(scope="module")
def layout(sky130, tmp_path_factory):
    return written(gilcap_dac_ctrl(sky130), tmp_path_factory.mktemp("ctrl") / f"{CELL}.gds")


@pytest.fixture(scope="module")
def sg13g2():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def sg13g2_layout(sg13g2, tmp_path_factory):
    return written(gilcap_dac_ctrl(sg13g2), tmp_path_factory.mktemp("ctrl_sg13g2") / f"{CELL}.gds")


# metals of each kit's ports: the signals on the tracks' metal, the supplies on the rails'
PORT_METALS = {"sky130": ("met2", "met1"), "sg13g2": ("Metal2", "Metal1")}


def port_problems(layout, kit):
    """Every port must be a label on its metal in the top cell, in the schematic's order."""
    problems = []
    labels = top_labels(layout, kit)
    names = [text for text, _, _, _ in labels]
    missing = [name for name in PORTS if name not in names]
    if missing:
        problems.append(f"no label for {', '.join(missing)}")
    elif names != list(PORTS):
        problems.append(f"labels in the order {', '.join(names)}")
    for text, metal, point, _ in labels:
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        if (metal_region(layout, kit, metal) & probe).is_empty():
            problems.append(f"{text} is off {metal}")
    return problems


def subcircuits(text):
    """{name: [(model, params)]} of every subcircuit in a SPICE text."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = found.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(([word for word in words if "=" not in word][-1], tuple(w for w in words if "=" in w)))
    return found


def schematic_kinds(text, name):
    """Count of the kit's devices by model in a subcircuit, with the subcircuits it uses flattened."""
    cells = subcircuits(text)
    kinds = Counter()
    for model, _ in cells[name]:
        kinds += schematic_kinds(text, model) if model in cells else Counter([model])
    return kinds


def layout_kinds(layout, kit):
    """Count of the gates in the flattened layout by model: PMOS in the n-well, low-threshold under
    the marker where the kit has one."""
    diff, poly, _ = DEVICE_LAYERS[kit.tag]
    gates = (metal_region(layout, kit, diff) & metal_region(layout, kit, poly)).merged()
    well = metal_region(layout, kit, kit.raw["stack"]["ptap"]["well"])
    marker = db.Region()
    if "threshold_layer" in kit.switch:
        marker = metal_region(layout, kit, kit.switch["threshold_layer"])
    kinds = Counter()
    for gate in gates.each():
        region = db.Region(gate)
        model = kit.devices["pmos"] if not (region & well).is_empty() else kit.devices["nmos"]
        kinds[model + ("_lvt" if not (region & marker).is_empty() else "")] += 1
    return kinds


def test_ports_are_labels_on_metal_in_order(layout, sky130):
    assert port_problems(layout, sky130) == []


def test_missing_label_fails_the_port_check(layout, sky130):
    broken = db.Layout()
    broken.assign(layout)
    top = broken.top_cell()
    for spec in sky130.labels.values():
        index = broken.find_layer(*spec)
        for shape in list(top.shapes(index).each()) if index is not None else []:
            if shape.is_text() and shape.text.string == "RSTD":
                shape.delete()
    assert port_problems(broken, sky130) == ["no label for RSTD"]


def test_device_kinds_match_the_schematic(layout, sky130):
    expected = schematic_kinds(render_ctrl(sky130), CELL)
    assert sum(expected.values()) == 32
    assert layout_kinds(layout, sky130) == expected


def test_ctrl_text_is_the_dac_subcircuits(sky130):
    ctrl = subcircuits(render_ctrl(sky130))
    dac = subcircuits(render_dac(sky130))
    assert list(ctrl) == [CELL, "gilcap_dac8_pair", "gilcap_switch_sd", "gilcap_switch_sd1"]
    assert all(ctrl[name] == dac[name] for name in ctrl)


def test_kit_without_a_drawing_fails(sg13g2):
    with pytest.raises(LayoutError, match="no drawing on ihp-sg13g2 \\(kit tag 'nokit'\\)"):
        gilcap_dac_ctrl(dataclasses.replace(sg13g2, tag="nokit"))


def port_metals(layout, kit):
    """{port: metal} of the labels in the top cell."""
    return {text: metal for text, metal, _, _ in top_labels(layout, kit)}


def test_ports_are_on_the_tracks_and_rails(layout, sky130):
    signal, rail = PORT_METALS[sky130.tag]
    assert port_metals(layout, sky130) == {net: rail if net in ("VDD", "VSS") else signal for net in PORTS}


def test_sky130_cell_starts_at_its_origin(layout):
    box = layout.top_cell().bbox()
    assert (box.left, box.bottom) == (0, 0)


def test_sg13g2_ports_are_labels_on_metal_in_order(sg13g2_layout, sg13g2):
    assert port_problems(sg13g2_layout, sg13g2) == []


def test_sg13g2_ports_are_on_the_tracks_and_rails(sg13g2_layout, sg13g2):
    signal, rail = PORT_METALS[sg13g2.tag]
    assert port_metals(sg13g2_layout, sg13g2) == {net: rail if net in ("VDD", "VSS") else signal for net in PORTS}


def test_sg13g2_device_kinds_match_the_schematic(sg13g2_layout, sg13g2):
    expected = schematic_kinds(render_ctrl(sg13g2), CELL)
    assert sum(expected.values()) == 32
    assert layout_kinds(sg13g2_layout, sg13g2) == expected


def test_sg13g2_cell_starts_at_its_origin(sg13g2_layout):
    box = sg13g2_layout.top_cell().bbox()
    assert (box.left, box.bottom) == (0, 0)


def with_load_length(kit, length):
    table = dict(kit.raw["dac8"], delay=dict(kit.raw["dac8"]["delay"], load_l=length))
    return dataclasses.replace(kit, raw=dict(kit.raw, dac8=table))


def test_sg13g2_load_gate_must_hold_its_contact_pad(sg13g2):
    """A load is raised until its gate meets its track, and its gate must be as long as the poly pad
    of the contact there, 0.3 um."""
    gilcap_dac_ctrl(with_load_length(sg13g2, 0.3))
    with pytest.raises(LayoutError, match="too short to reach its track"):
        gilcap_dac_ctrl(with_load_length(sg13g2, 0.29))


def test_sg13g2_cell_leaves_the_block_its_via_stacks_and_west_wires(sg13g2):
    """The block's own search, with the control cell's tracks on Metal2 and its nets rising to Metal4."""
    metals = Metals(rail="Metal1", bus="Metal2", link="Metal3", overhead="Metal4", top="TopMetal2",
                    rail_via="Via1", link_via="Via2", overhead_via="Via3")
    control = control_cell(new_cell(sg13g2, "probe"), sg13g2, metals, CELL)
    assert set(control.shapes) == set(NORTH_NETS) | set(WEST_NETS)
    assert all(metal == metals.bus and corners[0] == 0 for metal, corners in control.west.values())


def test_sg13g2_vss_rail_reaches_the_east_edge(sg13g2_layout, sg13g2):
    """A wire east from the VSS rail at its height meets no other Metal1 of the cell."""
    point = {text: point for text, _, point, _ in top_labels(sg13g2_layout, sg13g2)}["VSS"]
    metal = metal_region(sg13g2_layout, sg13g2, "Metal1").merged()
    rail = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    assert not rail.is_empty()
    line = db.Region(db.Box(point.x, point.y - 1, metal.bbox().right, point.y + 1))
    assert (line & (metal - rail)).is_empty()
    assert (line & rail).bbox().right == metal.bbox().right


def port_gates(layout, kit):
    """Count of the gate fingers on each port's net."""
    return Counter(net for _, net, _ in RowNets(kit, layout).gates if net in PORTS)


def faulty_layout(kit, tmp_path):
    """The control cell built from a copy of the source with Sd1's fault applied."""
    source = patched_copy(FAULTS / "sd1_tied_vss.patch", tmp_path / "copy")
    path = tmp_path / f"{CELL}.gds"
    command = [sys.executable, "-c", "import sys; from gilcap.kits import load_kit; from gilcap.layout.dac_ctrl "
               "import gilcap_dac_ctrl; gilcap_dac_ctrl(load_kit(sys.argv[1])).layout().write(sys.argv[2])",
               kit.name, str(path)]
    subprocess.run(command, check=True, capture_output=True,
                   env=dict(os.environ, PYTHONPATH=str(source), PYTHONDONTWRITEBYTECODE="1"))
    faulty = db.Layout()
    faulty.read(str(path))
    return faulty


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_sd1_fault_ties_the_pair_input_in_the_layout(kit_name, request, tmp_path):
    kit = request.getfixturevalue("sky130" if kit_name == "sky130A" else "sg13g2")
    layout = request.getfixturevalue("layout" if kit_name == "sky130A" else "sg13g2_layout")
    faulty = faulty_layout(kit, tmp_path)

    # the pair's inverter and the NOR gate of CT_LOW, each an NMOS and a PMOS, move from D0 to VSS
    clean = port_gates(layout, kit)
    tied = port_gates(faulty, kit)
    assert clean["VSS"] == 0 and tied["VSS"] == 4
    assert clean["D0"] - tied["D0"] == 4
    assert {net: count for net, count in clean.items() if net not in ("D0", "VSS")} == \
        {net: count for net, count in tied.items() if net not in ("D0", "VSS")}
