"""gilcap_dac8_ctrl: the DAC's reset devices, the RSTD delay, Sd, Sd1 and C_T's VSS NMOS."""

from dataclasses import dataclass
from importlib import import_module

from ..dac.topology import CONTROLS
from .common import LayoutError, new_cell
from .driver import Chain, Stage, Tracks, channel_tracks
from .switch import gilcap_switch

CELL = "gilcap_dac8_ctrl"
PORTS = ("TOP", "V1", "A", "BOT_CT", "RST", "RSTD", "D0", "VDD", "VSS")
# nets on the pins of Sd and Sd1, as XSD and XSD1 of the schematic join them. Sd's gate and the
# pair's input are the model's control nets, so that the drawing follows the model where they change.
SWITCH_NETS = {"sd": {"A": "A", "B": "V1", "EN": CONTROLS["sd"]},
               "sd1": {"A": "BOT_CT", "B": "V1", "EN": "SD1_EN"}}


# Sd and Sd1 west to east, and whether each is mirrored; Sd1 is, so that both B pins (V1) face each
# other and its EN pin faces east
ORDER = (("sd", False), ("sd1", True))


def control_tracks(plan, contacted):
    """The driver's tracks of the logic, with a gate track for a gate on VSS and for a switch's net
    that no device of the logic reaches."""
    tracks = channel_tracks(plan.stages, contacted)
    order = list(tracks.order)
    known = {net for _, net in order}
    gates = [net for stage in plan.stages for chain in (stage.n, stage.p) if chain for net in chain.gates]
    for net in gates + [net for key, _ in ORDER for net in SWITCH_NETS[key].values()]:
        if net == "VDD":
            raise LayoutError("a gate on VDD has no track in the control cell")
        if net not in known:
            order.append(("gate", net))
            known.add(net)
    return Tracks(tuple(order))


@dataclass(frozen=True)
class Load:
    """An NMOS used as a capacitor on a delay stage's output, its source, drain and body on VSS."""

    net: str
    width: float
    length: float


@dataclass(frozen=True)
class Plan:
    """The cell's devices: logic stages and loads, each west to east, and the switches' cell names
    and sizes by schematic key."""

    stages: tuple
    loads: tuple
    switches: dict


def plan(kit):
    """The schematic's devices as stages. The delay chain comes first, beside its loads west of it,
    and the devices that feed Sd and Sd1 come last, beside the switches."""
    from ..dac.schematic import SWITCHES, SchematicError, delay_stages, sizes

    try:
        table = sizes(kit)
        delay = delay_stages(table["delay"]["stages"])
    except SchematicError as error:
        raise LayoutError(str(error)) from None
    switch = kit.switch
    wn, wp, l = switch["inverter_wn"], switch["inverter_wp"], switch["inverter_l"]

    def inverter(net_in, net_out):
        return Stage(Chain(("VSS", net_out), (net_in,), wn, l), Chain(("VDD", net_out), (net_in,), wp, l))

    def nor(net_out, series, gates):
        return Stage(Chain(("VSS", net_out, "VSS"), gates, wn, l), Chain(("VDD", series, net_out), gates, wp, l))

    reset = table["reset"]
    ct_low = table["ct_low"]
    pair_input = CONTROLS["pair"]
    stages = [inverter(stage.input, stage.output) for stage in delay]
    stages += [
        Stage(Chain(("VSS", "TOP"), ("RST",), reset["top_w"], reset["l"]), None),
        inverter(pair_input, "IN_B"),
        nor("SD1_EN", "NOR_OUT", ("IN_B", "CT_LOW")),
        nor("CT_LOW", "NOR_OUT_B", (pair_input, "SD1_EN")),
        Stage(Chain(("VSS", "BOT_CT"), ("CT_LOW",), ct_low["w"], ct_low["l"]), None),
        Stage(Chain(("V1", "VSS", "A"), ("RST", "RST"), reset["w"], reset["l"]), None),
    ]
    loads = [Load(stage.output, table["delay"]["load_w"], table["delay"]["load_l"])
             for stage in delay if stage.loaded]
    switches = {key: (cell, table[key]) for key, cell in SWITCHES.items()}
    return Plan(tuple(stages), tuple(loads), switches)


# the drawing of each kit, by tag
DRAWINGS = {"sky130": "dac_ctrl_sky130", "sg13g2": "dac_ctrl_sg13g2"}


def gilcap_dac_ctrl(kit, layout=None, name=CELL):
    if kit.tag not in DRAWINGS:
        raise LayoutError(f"{name} has no drawing on {kit.name} (kit tag {kit.tag!r})")
    devices = plan(kit)
    cell = new_cell(kit, name, layout)

    # Sd and Sd1 as cells of their own, named as the schematic's subcircuits
    switches = {}
    for key, (cell_name, size) in devices.switches.items():
        switches[key] = gilcap_switch(kit, size["wn"], size["wp"], size["l"], size["fingers"],
                                      layout=cell.layout(), name=cell_name)

    drawing = import_module(f".{DRAWINGS[kit.tag]}", __package__)
    drawing.draw(cell, kit, devices, switches)
    return cell
