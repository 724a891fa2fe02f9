"""gilcap_driver: a bottom plate's driver, a transmission gate from VREF and an NMOS to VSS with
break-before-make between them from a non-overlapping pair, held on VSS while HOLD is high."""

import math
from dataclasses import dataclass

from .common import LayoutError, new_cell, port, snap
from .switch import check_finger, check_fingers, check_gate_length

CELL = "gilcap_driver"
PORTS = ("OUT", "D", "HOLD", "VREF", "VDD", "VSS")
SUPPLIES = ("VDD", "VSS")
# series nodes inside a gate, which a shared diffusion joins without a contact
SERIES = ("NAND", "NOR_REF", "NOR_LOW")


def check_params(kit, wn, wp, wl, l, fingers):
    """Widths of the gate's NMOS and PMOS from VREF and of the NMOS to VSS, all over `fingers`, and
    the gate's length."""
    for label, value in (("wn", wn), ("wp", wp), ("wl", wl), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LayoutError(f"driver {label} must be a finite number, got {value!r}")
        if value <= 0:
            raise LayoutError(f"driver {label} must be positive, got {value} um")
    check_fingers(kit, "driver", fingers)
    check_gate_length(kit, "driver", l)
    for label, width, least in (("wn", wn, kit.switch["w_min"]), ("wp", wp, kit.switch["w_min"]),
                                ("wl", wl, kit.switch["inverter_wn"])):
        check_finger(kit, "driver", label, width, fingers, least)


@dataclass(frozen=True)
class Chain:
    """Devices in one diffusion, west to east: the nets beside and between the gates, the gate nets,
    the finger width, the length, and whether they are the switch's devices or the kit's core ones."""

    columns: tuple
    gates: tuple
    width: float
    length: float
    switch: bool = False

    def split(self):
        """One chain a device, each contacted on both sides."""
        if len(set(self.gates)) == 1:
            return [self]
        return [Chain(self.columns[index:index + 2], (gate,), self.width, self.length, self.switch)
                for index, gate in enumerate(self.gates)]


@dataclass(frozen=True)
class Stage:
    """An NMOS chain over a PMOS chain, or either alone. Gates of one net at the same place join."""

    n: Chain | None
    p: Chain | None


def stages(kit, wn, wp, wl, l, fingers):
    """The schematic's devices as stages, west to east: the input logic, the non-overlapping pair,
    the PMOS gate's inverter, the transmission gate, and the NMOS to VSS."""
    switch = kit.switch
    logic_n = switch["inverter_wn"]
    logic_p = switch["inverter_wp"]
    logic_l = switch["inverter_l"]

    def logic(n_columns, p_columns, gates):
        return Stage(Chain(n_columns, gates, logic_n, logic_l), Chain(p_columns, gates, logic_p, logic_l))

    logic_stages = [
        logic(("HOLD_B", "VSS"), ("HOLD_B", "VDD"), ("HOLD",)),
        logic(("X", "NAND", "VSS"), ("X", "VDD", "X"), ("D", "HOLD_B")),
        logic(("ON", "VSS"), ("ON", "VDD"), ("X",)),
        logic(("VSS", "EN_REF", "VSS"), ("VDD", "NOR_REF", "EN_REF"), ("X", "EN_LOW")),
        logic(("VSS", "EN_LOW", "VSS"), ("VDD", "NOR_LOW", "EN_LOW"), ("ON", "EN_REF")),
        logic(("EN_REF_B", "VSS"), ("EN_REF_B", "VDD"), ("EN_REF",)),
    ]

    ends = ("VREF", "OUT")
    gate_columns = tuple(ends[index % 2] for index in range(fingers + 1))
    low_columns = tuple(("OUT", "VSS")[index % 2] for index in range(fingers + 1))
    gate = Stage(Chain(gate_columns, ("EN_REF",) * fingers, snap(wn / fingers), l, True),
                 Chain(gate_columns, ("EN_REF_B",) * fingers, snap(wp / fingers), l, True))
    low = Stage(Chain(low_columns, ("EN_LOW",) * fingers, snap(wl / fingers), logic_l), None)
    return logic_stages, gate, low


def split_stage(stage):
    """A logic stage as one stage a device pair, for kits whose devices are drawn one by one."""
    n_chains = stage.n.split()
    p_chains = stage.p.split()
    return [Stage(n, p) for n, p in zip(n_chains, p_chains)]


@dataclass(frozen=True)
class Tracks:
    """Horizontal tracks of the channel: (zone, net) to its index from the bottom, in three zones.
    Zone 'n' takes the NMOS columns, 'gate' the gate contacts and 'p' the PMOS columns."""

    order: tuple

    def nets(self, zone):
        return [net for name, net in self.order if name == zone]


def channel_tracks(all_stages, contacted):
    """Tracks of every net on the NMOS columns, the gates and the PMOS columns. The transmission
    gate's NMOS gates reach up to the lowest gate track and its PMOS gates down to the highest."""
    zones = {"n": [], "gate": [], "p": []}

    def add(zone, net):
        if net not in SUPPLIES and net not in zones[zone]:
            zones[zone].append(net)

    for stage in all_stages:
        for zone, chain in (("n", stage.n), ("p", stage.p)):
            if chain is None:
                continue
            for net in chain.columns:
                if contacted(chain, net):
                    add(zone, net)
            for net in chain.gates:
                add("gate", net)
    gates = zones["gate"]
    gates.sort(key=lambda net: {"EN_REF": 0, "EN_REF_B": 2}.get(net, 1))
    if len(gates) < 3:
        raise LayoutError("the driver's gate tracks need a net between EN_REF and EN_REF_B")
    return Tracks(tuple((zone, net) for zone in ("n", "gate", "p") for net in zones[zone]))


def risers(tracks):
    """Nets that lie in more than one zone, and so need a riser across the channel."""
    seen = {}
    for zone, net in tracks.order:
        seen.setdefault(net, []).append(zone)
    return [net for net, zones in seen.items() if len(zones) > 1]


def label_ports(cell, kit, shapes):
    """Ports in the schematic's order, each on the metal and box given."""
    for net in PORTS:
        metal, box = shapes[net]
        port(cell, kit, metal, net, *box)


def gilcap_driver(kit, wn, wp, wl, l, fingers, layout=None, name=CELL):
    check_params(kit, wn, wp, wl, l, fingers)
    cell = new_cell(kit, name, layout)
    if kit.tag == "sky130":
        from .driver_sky130 import draw
    else:
        from .driver_sg13g2 import draw
    draw(cell, kit, *stages(kit, wn, wp, wl, l, fingers))
    return cell
