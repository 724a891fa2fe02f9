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
from gilcap.layout.dac_ctrl import CELL, PORTS, gilcap_dac_ctrl

from conftest import RowNets, metal_region, top_labels, written

FAULTS = Path(__file__).parent / "faults"


@pytest.fixture(scope="module")
def sky130():
    return load_kit("sky130A")


@pytest.fixture(scope="module")
def layout(sky130, tmp_path_factory):
    return written(gilcap_dac_ctrl(sky130), tmp_path_factory.mktemp("ctrl") / f"{CELL}.gds")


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
    the marker."""
    gates = (metal_region(layout, kit, "diff") & metal_region(layout, kit, "poly")).merged()
    well = metal_region(layout, kit, "nwell")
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


def test_kit_without_a_drawing_fails():
    with pytest.raises(LayoutError, match="sky130A only"):
        gilcap_dac_ctrl(load_kit("ihp-sg13g2"))


def port_gates(layout, kit):
    """Count of the gate fingers on each port's net."""
    return Counter(net for _, net, _ in RowNets(kit, layout).gates if net in PORTS)


def test_sd1_fault_ties_the_pair_input_in_the_layout(layout, sky130, tmp_path):
    source = patched_copy(FAULTS / "sd1_tied_vss.patch", tmp_path / "copy")
    path = tmp_path / f"{CELL}.gds"
    command = [sys.executable, "-c", "import sys; from gilcap.kits import load_kit; from gilcap.layout.dac_ctrl "
               "import gilcap_dac_ctrl; gilcap_dac_ctrl(load_kit('sky130A')).layout().write(sys.argv[1])", str(path)]
    subprocess.run(command, check=True, capture_output=True,
                   env=dict(os.environ, PYTHONPATH=str(source), PYTHONDONTWRITEBYTECODE="1"))
    faulty = db.Layout()
    faulty.read(str(path))

    # the pair's inverter and the NOR gate of CT_LOW, each an NMOS and a PMOS, move from D0 to VSS
    clean = port_gates(layout, sky130)
    tied = port_gates(faulty, sky130)
    assert clean["VSS"] == 0 and tied["VSS"] == 4
    assert clean["D0"] - tied["D0"] == 4
    assert {net: count for net, count in clean.items() if net not in ("D0", "VSS")} == \
        {net: count for net, count in tied.items() if net not in ("D0", "VSS")}
