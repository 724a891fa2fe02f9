"""The kit's KLayout LVS deck on every primitive of a kit, with its verdict read from its own log.

    python -m gilcap.checks.klayout_lvs KIT VIEWS RUN_ROOT
"""

import argparse
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import checks
from ..build import primitives
from ..kits import KitError, load_kit

# the deck's runner under the kit's root; the project runs it on ihp-sg13g2 only
DECKS = {"ihp-sg13g2": "libs.tech/klayout/tech/lvs/run_lvs.py"}
OPTIONS = ("--run_mode=deep",)

MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"

# supply port and well net of each kind of tap
SUPPLIES = {"p": "VSS", "n": "VDD"}
WELLS = {"p": "SUBSTRATE", "n": "NWELL"}


class LvsInputError(ValueError):
    """A view, a deck or a deck run that cannot be judged."""


@dataclass
class Result:
    cell: str
    verdict: str = "FAIL"
    reason: str = ""
    layout_devices: Counter = field(default_factory=Counter)
    schematic_devices: Counter = field(default_factory=Counter)
    seconds: float = 0.0

    @property
    def passed(self):
        return self.verdict == "PASS"


def deck_runner(kit):
    if kit.name not in DECKS:
        raise LvsInputError(f"we run the kit's KLayout LVS deck on {', '.join(DECKS)} only, not on {kit.name}")
    runner = kit.root / DECKS[kit.name]
    if not runner.is_file():
        raise LvsInputError(f"{kit.name} has no KLayout LVS deck at {runner}")
    return runner


def read_gds(path):
    return checks.read_gds(path, LvsInputError)


# deck's netlist form

@dataclass
class Line:
    name: str
    nodes: list
    model: str
    params: list


def spice_cards(text):
    """Cards of a SPICE text with continuations joined and comments dropped."""
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise LvsInputError("continuation line before any card")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def parse_spice(text):
    """{subcircuit: (ports, [Line])} in file order, from a netlist of .subckt blocks and X lines."""
    circuits = {}
    current = None
    for card in spice_cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LvsInputError(f"nested .subckt in {current}: {card}")
            if len(words) < 2 or words[1] in circuits:
                raise LvsInputError(f"unnamed or repeated subcircuit: {card}")
            current = words[1]
            circuits[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise LvsInputError(f".ends outside a subcircuit: {card}")
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            params = [word for word in words[1:] if "=" in word]
            if len(positional) < 2 or not re.fullmatch(r"[xX]\w+", words[0]):
                raise LvsInputError(f"unreadable instance line: {card}")
            circuits[current][1].append(Line(words[0][1:], positional[:-1], positional[-1], params))
        else:
            raise LvsInputError(f"unexpected card: {card}")
    if current is not None:
        raise LvsInputError(f"subcircuit {current} has no .ends")
    if not circuits:
        raise LvsInputError("no subcircuit")
    return circuits


def tap_size(layout, cell, kit, kind):
    """(area in um2, perimeter in um) of the Activ that the kit's tap PCells of one kind draw in the
    cell, merged across the PCells as the deck merges it."""
    pcell = kit.raw["guard_ring"]["pcell"][kind]
    index = layout.find_layer(*kit.layer("Activ"))
    region = db.Region()
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.cell().basic_name() == pcell:
                region.insert(shapes.shape().polygon.transformed(shapes.trans()))
            shapes.next()
    region.merge()
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu


def deck_netlist(kit, spice_text, layout, cell_name):
    """The deck's form of a netlist rendered from our templates.

    The deck reads kit devices as M and C elements and extracts each tap PCell as a ptap1 or ntap1
    device between its tie and its well, which our templates leave out because signoff's LVS sees
    a tap as a wire. So kit subcircuit calls become elements, and the top cell gets one tap of each
    kind on its VSS or VDD port with the MOS bulks on that port moved to the tap's well. The
    schematic cannot know how large a drawn tap is, so the tap's area and perimeter, which the deck
    compares, are measured from the layout.
    """
    circuits = parse_spice(spice_text)
    if cell_name not in circuits:
        raise LvsInputError(f"the netlist has no subcircuit {cell_name}")
    cells = [cell for cell in layout.each_cell() if cell.name == cell_name]
    if not cells:
        raise LvsInputError(f"the layout has no cell {cell_name}")

    nmos = {kit.devices["nmos"], kit.switch["nmos"], kit.driver["nmos"]}
    pmos = {kit.devices["pmos"], kit.switch["pmos"], kit.driver["pmos"]}
    ports = circuits[cell_name][0]
    taps = {}
    for kind, supply in SUPPLIES.items():
        area, perimeter = tap_size(layout, cells[0], kit, kind)
        pcell = kit.raw["guard_ring"]["pcell"][kind]
        if (supply in ports) != (area > 0):
            where = "has a" if supply in ports else "has no"
            raise LvsInputError(f"{cell_name} {where} {supply} port but its layout holds "
                                f"{area:g} um2 of {pcell}")
        if area > 0:
            taps[kind] = (pcell, area, perimeter)

    lines = []
    for name, (circuit_ports, instances) in circuits.items():
        nets = set(circuit_ports) | {node for line in instances for node in line.nodes}
        lines.append(f".SUBCKT {name} {' '.join(circuit_ports)}")
        for line in instances:
            lines.append(_element(kit, line, circuits, nmos, pmos, taps if name == cell_name else {}))
        if name == cell_name:
            for kind, (pcell, area, perimeter) in taps.items():
                if WELLS[kind] in nets:
                    raise LvsInputError(f"{cell_name} already has a net {WELLS[kind]}")
                lines.append(f"R{pcell} {SUPPLIES[kind]} {WELLS[kind]} {pcell} A={area:.12g}p P={perimeter:.12g}u")
        lines.append(f".ENDS {name}")
        lines.append("")
    header = f"* {cell_name}: the KLayout LVS deck's form, written by gilcap.checks.klayout_lvs"
    return header + "\n" + "\n".join(lines)


def _element(kit, line, circuits, nmos, pmos, taps):
    if line.model in nmos | pmos:
        if len(line.nodes) != 4:
            raise LvsInputError(f"{line.model} {line.name} has {len(line.nodes)} nodes, not 4")
        nodes = list(line.nodes)
        kind = "p" if line.model in nmos else "n"
        if kind in taps and nodes[3] == SUPPLIES[kind]:
            nodes[3] = WELLS[kind]
        return f"M{line.name} {' '.join(nodes)} {line.model} {' '.join(line.params)}"
    if line.model == kit.devices["mim"]:
        if len(line.nodes) != 2:
            raise LvsInputError(f"{line.model} {line.name} has {len(line.nodes)} nodes, not 2")
        return f"C{line.name} {' '.join(line.nodes)} {line.model} {' '.join(line.params)}"
    if line.model in circuits:
        if line.params:
            raise LvsInputError(f"parameters on a call of our own subcircuit: X{line.name}")
        return f"X{line.name} {' '.join(line.nodes)} {line.model}"
    raise LvsInputError(f"X{line.name} calls {line.model}, which is neither a kit device nor a subcircuit")


# deck run

def verdict_of(log_text):
    """PASS or FAIL from the deck's log, which must say exactly one of the two."""
    matched = log_text.count(MATCH)
    mismatched = log_text.count(MISMATCH)
    if matched + mismatched != 1:
        raise LvsInputError(f"the deck's log gives no single verdict ({matched} match, {mismatched} mismatch lines)")
    return "PASS" if matched else "FAIL"


def device_counts(lvsdb, cell_name):
    """Devices by class in the layout's and the schematic's netlist as the deck compared them. The deck
    combines parallel MIM units into one device with m units, and those count m times."""
    if not Path(lvsdb).is_file():
        raise LvsInputError(f"the deck wrote no {lvsdb}")
    database = db.LayoutVsSchematic()
    try:
        database.read(str(lvsdb))
    except RuntimeError as error:
        raise LvsInputError(f"unreadable {lvsdb} ({error})") from None
    # the SPICE reader gives the schematic's names in upper case
    counts = []
    for netlist in (database.netlist(), database.reference):
        if netlist is None:
            raise LvsInputError(f"{lvsdb} holds no netlist")
        netlist = netlist.dup()
        netlist.flatten()
        tops = [circuit for circuit in netlist.each_circuit() if circuit.name.lower() == cell_name.lower()]
        if len(tops) != 1:
            raise LvsInputError(f"{lvsdb} has no circuit {cell_name}")
        count = Counter()
        for device in tops[0].each_device():
            kind = device.device_class()
            count[kind.name.lower()] += round(device.parameter("m")) if kind.has_parameter("m") else 1
        counts.append(count)
    return counts


def run_cell(kit, cell, gds, spice, run_dir):
    """One deck run in a fresh folder; any input or run that cannot be judged is a FAIL."""
    run_dir = Path(run_dir)
    result = Result(cell)
    start = time.monotonic()
    try:
        runner = deck_runner(kit)
        if shutil.which("klayout") is None:
            raise LvsInputError("no klayout on PATH")
        spice = Path(spice)
        if not spice.is_file():
            raise LvsInputError(f"{spice}: no such netlist")
        layout = read_gds(gds)

        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        netlist = run_dir / f"{cell}.cdl"
        netlist.write_text(deck_netlist(kit, spice.read_text(), layout, cell))

        command = [sys.executable, str(runner), f"--layout={Path(gds).resolve()}", f"--netlist={netlist.resolve()}",
                   f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", *OPTIONS]
        (run_dir / "command").write_text(" ".join(command) + "\n")
        with (run_dir / "run_lvs.out").open("w") as output:
            status = subprocess.run(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise LvsInputError(f"the deck stopped with exit status {status}, see {run_dir / 'run_lvs.out'}")

        # run_lvs.py names the deck's log and database after the layout file
        stem = Path(gds).name.split(".")[0]
        log = run_dir / f"{stem}.log"
        if not log.is_file():
            raise LvsInputError(f"the deck wrote no log {log}")
        result.verdict = verdict_of(log.read_text(errors="replace"))
        result.layout_devices, result.schematic_devices = device_counts(run_dir / f"{stem}.lvsdb", cell)
        result.reason = "netlists match" if result.passed else "netlists don't match"
    except (LvsInputError, KitError) as error:
        result.verdict = "FAIL"
        result.reason = str(error)
    result.seconds = time.monotonic() - start
    return result


def describe(counts):
    return ", ".join(f"{number} {name}" for name, number in sorted(counts.items())) or "no device"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilcap.checks.klayout_lvs")
    parser.add_argument("kit")
    parser.add_argument("views", type=Path, help="folder with gds/ and spice/ of the kit's primitives")
    parser.add_argument("out", type=Path, help="run folders, one a cell")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        deck_runner(kit)
    except (KitError, LvsInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = []
    for cell, _, _ in primitives(kit):
        try:
            result = run_cell(kit, cell, args.views / "gds" / f"{cell}.gds",
                              args.views / "spice" / f"{cell}.spice", args.out / cell)
        # a check that stops on anything else has failed too
        except Exception as error:  # noqa: BLE001
            result = Result(cell, reason=f"the check stopped: {type(error).__name__}: {error}")
        print(f"{result.verdict} {cell}: {result.reason}; layout {describe(result.layout_devices)}; "
              f"schematic {describe(result.schematic_devices)}; {result.seconds:.1f} s")
        if not result.passed:
            failed.append(cell)
    if failed:
        print(f"klayout lvs failed: {' '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
