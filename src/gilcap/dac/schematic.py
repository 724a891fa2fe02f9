"""Schematic of the reduced-capacitance DAC, rendered from gilcap_dac.spice.j2."""

from dataclasses import dataclass
from pathlib import Path

from ..layout.common import LayoutError
from ..layout.placement import proposed_groups
from ..netlist import render_cap_array, render_driver, render_switch, templates, um
from .topology import TopologyError, check_bits

STYLE = "common_centroid"
SWITCHES = {"sd": "gilcap_switch_sd", "sd1": "gilcap_switch_sd1"}

_templates = templates(Path(__file__).parent / "templates")


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Driver:
    label: str
    out: str
    data: str
    cell: str


@dataclass(frozen=True)
class Stage:
    input: str
    output: str
    loaded: bool


def sizes(kit):
    """The [dac8] table of the kit."""
    try:
        return kit.raw["dac8"]
    except KeyError:
        raise SchematicError(f"{kit.name} has no [dac8] sizes") from None


def driver_fingers(table, units):
    """Fingers of the driver of a group: the MSB driver's, scaled with the units, at least one."""
    msb = table["driver"]
    return max(1, round(msb["fingers"] * units / msb["units"]))


def driver_cells(kit, n_bits):
    """{fingers: cell name} and each group's driver cell, largest group first, then C_B's."""
    table = sizes(kit)
    names = {}
    chosen = []
    for bit in range(n_bits - 1, 0, -1):
        units = 2 ** (bit - 1)
        fingers = driver_fingers(table, units)
        names.setdefault(fingers, f"gilcap_driver_{units}")
        chosen.append((str(bit), f"BOT_C{bit}", f"D{bit}", names[fingers]))
    fingers = driver_fingers(table, 1)
    names.setdefault(fingers, "gilcap_driver_1")
    chosen.append(("B", "BOT_CB", "VDD", names[fingers]))
    return names, [Driver(*entry) for entry in chosen]


def delay_stages(stages):
    """Inverters from RST to RSTD, every other one loaded; an even count keeps the sense."""
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2 or stages % 2:
        raise SchematicError(f"the RSTD delay needs an even number of inverters, got {stages!r}")
    nets = ["RST"] + [f"RSTD_{index}" for index in range(1, stages)] + ["RSTD"]
    return [Stage(nets[index], nets[index + 1], index % 2 == 0) for index in range(stages)]


def _ctrl_values(kit, table, name):
    """Template values of the control subcircuit and the pair."""
    inverter = kit.switch
    logic = {"nmos": kit.devices["nmos"], "pmos": kit.devices["pmos"], "wn": inverter["inverter_wn"],
             "wp": inverter["inverter_wp"], "l": inverter["inverter_l"]}
    return dict(kit=kit, name=name, reset=table["reset"], ct_low=table["ct_low"], delay=table["delay"],
                delay_stages=delay_stages(table["delay"]["stages"]), sd_cell=SWITCHES["sd"],
                sd1_cell=SWITCHES["sd1"], logic=logic, um=lambda value: um(kit, value))


def _switches(kit, table):
    """Subcircuits of Sd and Sd1."""
    parts = []
    for key, cell in SWITCHES.items():
        switch = table[key]
        parts.append(render_switch(kit, switch["wn"], switch["wp"], switch["l"], switch["fingers"], name=cell))
    return parts


def render_ctrl(kit, name="gilcap_dac8"):
    """The SPICE text of NAME_ctrl, then the pair and the switches that it uses."""
    table = sizes(kit)
    template = _templates.get_template("gilcap_dac.spice.j2")
    context = template.new_context(_ctrl_values(kit, table, name))
    block = "".join(template.blocks["ctrl"](context))
    return "\n".join([block] + _switches(kit, table))


def render_dac(kit, n_bits=8, name="gilcap_dac8"):
    """The whole SPICE text of the DAC: its subcircuit, then every subcircuit that it uses."""
    try:
        n_bits = check_bits(n_bits)
        groups = proposed_groups(n_bits)
    except (TopologyError, LayoutError) as error:
        raise SchematicError(str(error)) from None
    table = sizes(kit)
    side = table["unit_side_um"]

    # array nets: TOP V1, the binary plates, C_T, C_A, C_B, and C_C's on VSS
    plates = {group.name: f"BOT_{group.name}" for group in groups}
    plates["CA"] = "A"
    plates["CC"] = "VSS"
    array_nets = ["TOP", "V1"] + [plates[group.name] for group in groups] + ["VSS"]

    names, drivers = driver_cells(kit, n_bits)
    msb = table["driver"]
    finger = {key: msb[key] / msb["fingers"] for key in ("wn", "wp", "wl")}

    block = _templates.get_template("gilcap_dac.spice.j2").render(
        n_bits=n_bits, units=sum(group.units for group in groups), side=side,
        data=[f"D{bit}" for bit in range(n_bits - 1, -1, -1)], array_nets=array_nets, drivers=drivers,
        **_ctrl_values(kit, table, name))

    # subcircuits that the block uses
    parts = [block, render_cap_array(kit, groups, STYLE, side, name="gilcap_cap_array")]
    for fingers, cell in sorted(names.items(), reverse=True):
        parts.append(render_driver(kit, finger["wn"] * fingers, finger["wp"] * fingers, finger["wl"] * fingers,
                                   msb["l"], fingers, name=cell))
    return "\n".join(parts + _switches(kit, table))


def main(argv=None):
    import argparse
    import sys

    from ..kits import KitError, load_kit

    parser = argparse.ArgumentParser(prog="python -m gilcap.dac.schematic")
    parser.add_argument("kit")
    parser.add_argument("out", type=Path)
    parser.add_argument("--bits", type=int, default=8)
    args = parser.parse_args(argv)
    name = f"gilcap_dac{args.bits}"
    try:
        text = render_dac(load_kit(args.kit), args.bits, name)
    except (KitError, LayoutError, SchematicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{name}.spice").write_text(text)
    print(f"wrote {args.out / name}.spice")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
