"""The kit's KLayout LVS deck on every primitive of a kit and on its drawn blocks, with its verdict
read from its own log.

    python -m gilcap.checks.klayout_lvs KIT VIEWS RUN_ROOT [--cells CELL ...]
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


def drawn_region(cell, index, stop=(), pcell=None):
    """Merged shapes of one layer under a cell, leaving out the cells named in `stop` and everything
    under them; with `pcell`, only the shapes that PCells of that name draw."""
    region = db.Region()
    if index is None:
        return region
    shapes = cell.begin_shapes_rec(index)
    stopped = [other.cell_index() for other in cell.layout().each_cell()
               if other.name in stop and other.cell_index() != cell.cell_index()]
    if stopped:
        shapes.unselect_cells(stopped)
    while not shapes.at_end():
        shape = shapes.shape()
        if not shape.is_text() and (pcell is None or shapes.cell().basic_name() == pcell):
            region.insert(shape.polygon.transformed(shapes.trans()))
        shapes.next()
    return region.merged()


def tap_size(layout, cell, kit, kind, stop=()):
    """(area in um2, perimeter in um) of the Activ that the kit's tap PCells of one kind draw in the
    cell, merged across the PCells as the deck merges it. Taps under the cells named in `stop` are
    theirs and are left out."""
    pcell = kit.raw["guard_ring"]["pcell"][kind]
    region = drawn_region(cell, layout.find_layer(*kit.layer("Activ")), stop, pcell)
    return region.area() * layout.dbu ** 2, region.perimeter() * layout.dbu


def placements(cell, kept, trans=None):
    """(cell, transformation) of every instance of a kept cell under `cell`, reached through cells
    that are not kept."""
    trans = trans or db.ICplxTrans()
    for instance in cell.each_inst():
        child = instance.cell
        for member in instance.cell_inst.each_cplx_trans():
            placed = trans * member
            if child.name in kept:
                yield child, placed
            else:
                yield from placements(child, kept, placed)


@dataclass(eq=False)
class Node:
    """One placement of a kept cell under the top, in the top's coordinates."""

    name: str
    trans: db.ICplxTrans
    parent: "Node | None" = None

    def path(self):
        node, nodes = self, []
        while node is not None:
            nodes.append(node)
            node = node.parent
        return nodes


def placement_tree(top, kept):
    """Every placement of a kept cell under the top, the top first and each parent before its children."""
    nodes = [Node(top.name, db.ICplxTrans())]
    for node in nodes:
        for child, trans in placements(top.layout().cell(node.name), kept):
            nodes.append(Node(child.name, node.trans * trans, node))
    return nodes


def lowest_common(nodes):
    """The lowest placement that holds all of `nodes`."""
    paths = [list(reversed(node.path())) for node in nodes]
    common = None
    for level in zip(*paths):
        if any(node is not level[0] for node in level):
            break
        common = level[0]
    return common


def joined(nodes, regions):
    """(merged region, [placement]) for each region that the placements' own shapes form together."""
    whole = db.Region()
    for region in regions:
        whole += region
    found = []
    for polygon in whole.merged().each():
        piece = db.Region(polygon)
        found.append((piece, [node for node, region in zip(nodes, regions)
                              if not region.interacting(piece).is_empty()]))
    return found


@dataclass(frozen=True)
class Site:
    """A cell's part in the deck's form: its n-well as a net of its own ("net"), a pin from above
    ("pin") or neither (""), and the (kind, area, perimeter) of each tap device that the deck puts in it."""

    well: str = ""
    taps: tuple = ()


def sites(layout, kit, kept, top, pmos_cells):
    """The Site of each kept cell, from the wells and tap Activ merged over the whole hierarchy.

    In deep mode the deck merges a layer across cells, and in the runs we read it kept each merged
    shape in the lowest cell that holds all of its parts. An n-well drawn in pieces by a cell and its
    subcells, or by neighbouring subcells, is thus one net of that lowest cell, and each subcell with
    a PMOS in it takes the well through a pin. Every ntap1 in such a well is extracted there as one
    device, and so is a ptap1 whose Activ abuts that of a tap in another cell. `pmos_cells` names the kept cells with a
    PMOS of their own on VDD, directly or through a subcircuit that the deck flattens into them."""
    nodes = placement_tree(top, kept)
    dbu = layout.dbu
    well_index = layout.find_layer(*kit.layer(kit.raw["guard_ring"]["well"]))
    activ_index = layout.find_layer(*kit.layer("Activ"))
    pcells = kit.raw["guard_ring"]["pcell"]

    def own(index, pcell=None):
        return [drawn_region(layout.cell(node.name), index, kept, pcell).transformed(node.trans) for node in nodes]

    wells = joined(nodes, own(well_index))
    ntaps = db.Region()
    for region in own(activ_index, pcells["n"]):
        ntaps += region
    ntaps.merge()

    # wells each placement sees: those of its own, and those of a cell above that its shapes reach into
    owners = [lowest_common(parts) for _, parts in wells]
    seen = {node: [] for node in nodes}
    for number, (_, parts) in enumerate(wells):
        for part in parts:
            for node in part.path():
                if number not in seen[node]:
                    seen[node].append(number)
                if node is owners[number]:
                    break
    for node, numbers in seen.items():
        if len(numbers) > 1:
            raise LvsInputError(f"{node.name} holds parts of {len(numbers)} separate n-wells; the schematic "
                                "does not say which PMOS sits in which")

    # a pin where a PMOS of the cell or of a subcell sits in a well from above, each child before its parent
    taps = {node: [] for node in nodes}
    wired = {node: "" for node in nodes}
    for node in reversed(nodes):
        if not seen[node]:
            continue
        number = seen[node][0]
        piece, _ = wells[number]
        if owners[number] is node:
            tie = ntaps & piece
            if not tie.is_empty():
                wired[node] = "net"
                taps[node].append(("n", tie.area() * dbu ** 2, tie.perimeter() * dbu))
        elif node.name in pmos_cells or any(wired[child] == "pin" for child in nodes if child.parent is node):
            wired[node] = "pin"

    # ptap1 in the lowest cell that holds all of its abutting Activ, all of a cell's summed as the deck
    # combines them
    substrate = {}
    for piece, parts in joined(nodes, own(activ_index, pcells["p"])):
        owner = lowest_common(parts)
        area, perimeter = substrate.get(owner, (0, 0))
        substrate[owner] = (area + piece.area() * dbu ** 2, perimeter + piece.perimeter() * dbu)
    for node, (area, perimeter) in substrate.items():
        taps[node].append(("p", area, perimeter))

    # the deck's form has one subcircuit a cell, so its placements must agree
    found = {}
    for node in nodes:
        site = Site(wired[node], tuple(sorted((kind, round(area, 6), round(perimeter, 6))
                                              for kind, area, perimeter in taps[node])))
        if found.setdefault(node.name, site) != site:
            raise LvsInputError(f"{node.name} is placed more than once, and its n-well or taps join other "
                                "cells' in some placements only")
    return found


def reachable(circuits, top):
    """Circuits that the top calls, itself included, each after the ones it calls."""
    order = []
    path = []

    def visit(name):
        if name in order:
            return
        if name in path:
            raise LvsInputError(f"{name} calls itself through {' '.join(path)}")
        path.append(name)
        for line in circuits[name][1]:
            if line.model in circuits:
                visit(line.model)
        path.pop()
        order.append(name)

    visit(top)
    return order


def deck_netlist(kit, spice_text, layout, cell_name):
    """The deck's form of a netlist rendered from our templates.

    The deck reads kit devices as M and C elements and extracts each tap PCell as a ptap1 or ntap1
    device between its tie and its well, which our templates leave out because signoff's LVS sees
    a tap as a wire. So kit subcircuit calls become elements, and each cell where the deck puts taps
    gets one tap of each kind on its VSS or VDD port. The schematic cannot know how large a drawn tap
    is, so the tap's area and perimeter, which the deck compares, are measured from the layout.

    The deck keeps each n-well and the substrate as nets of their own. An n-well is a net of the lowest
    cell that holds all of its pieces, merged over the hierarchy as the deck merges them (see sites),
    and that cell takes the bulks of its PMOS on VDD to a net NWELL. Each cell below it with a PMOS in
    the well takes NWELL as a port. The ntap1 devices in a well are one device of the well's cell, and
    ptap1 devices move up in the same way where their Activ abuts across cells. The substrate is one
    net of the whole layout, which the deck passes down through a pin of every cell with a device on
    it, so where any cell has a ptap, NMOS bulks on VSS go to SUBSTRATE, which is a port of every cell
    below the top that uses it and a net of the top.
    """
    circuits = parse_spice(spice_text)
    if cell_name not in circuits:
        raise LvsInputError(f"the netlist has no subcircuit {cell_name}")
    if layout.cell(cell_name) is None:
        raise LvsInputError(f"the layout has no cell {cell_name}")

    nmos = {kit.devices["nmos"], kit.switch["nmos"], kit.driver["nmos"]}
    pmos = {kit.devices["pmos"], kit.switch["pmos"], kit.driver["pmos"]}
    used = reachable(circuits, cell_name)
    # the deck flattens the layout's cells that the netlist does not name
    kept = {name: layout.cell(name) for name in used if layout.cell(name) is not None}

    # Circuits that the layout does not draw as cells of their own are flattened into their callers
    # by the deck, so their PMOS take the caller's n-well through a port.
    welled = set()
    for name in used:
        if name not in kept and any((line.model in pmos and line.nodes[3:4] == [SUPPLIES["n"]])
                                    or line.model in welled for line in circuits[name][1]):
            welled.add(name)

    # taps that each cell draws, each with its supply port
    pcells = kit.raw["guard_ring"]["pcell"]
    drawn = {}
    for name in kept:
        ports, lines = circuits[name]
        calls = any(line.model in circuits for line in lines)
        drawn[name] = set()
        for kind, supply in SUPPLIES.items():
            area, _ = tap_size(layout, kept[name], kit, kind, kept)
            # a cell that calls others may pass a supply down to their taps
            if (area > 0 and supply not in ports) or (area == 0 and supply in ports and not calls):
                where = "has a" if supply in ports else "has no"
                raise LvsInputError(f"{name} {where} {supply} port but its layout holds {area:g} um2 of {pcells[kind]}")
            if area > 0:
                drawn[name].add(kind)

    # wells and taps where the deck puts them
    pmos_cells = {name for name in kept if any((line.model in pmos and line.nodes[3:4] == [SUPPLIES["n"]])
                                               or line.model in welled for line in circuits[name][1])}
    placed = sites(layout, kit, kept, layout.cell(cell_name), pmos_cells)
    taps = {name: {} for name in used}
    for name, site in placed.items():
        for kind, area, perimeter in site.taps:
            taps[name][kind] = (pcells[kind], area, perimeter)
    for name, site in placed.items():
        nets = set(circuits[name][0]) | {node for line in circuits[name][1] for node in line.nodes}
        for kind in taps[name]:
            if SUPPLIES[kind] not in nets:
                raise LvsInputError(f"the deck puts a {pcells[kind]} in {name}, which has no net {SUPPLIES[kind]}")
        # a tap that the deck moves up keeps its tie on the supply of the same name
        for kind in drawn[name] - set(taps[name]):
            index = circuits[name][0].index(SUPPLIES[kind])
            for caller, (_, lines) in circuits.items():
                for line in lines:
                    if line.model == name and line.nodes[index:index + 1] != [SUPPLIES[kind]]:
                        raise LvsInputError(f"the deck moves the {pcells[kind]} of {name} up, but X{line.name} in "
                                            f"{caller} does not tie its {SUPPLIES[kind]} to {SUPPLIES[kind]}")
    welled |= {name for name, site in placed.items() if site.well == "pin"}
    wells = {name for name, site in placed.items() if site.well == "net"}

    # cells on the substrate, each after the cells it calls
    substrate = any("p" in found for found in taps.values())
    grounded = set()
    for name in used:
        if substrate and ("p" in taps[name] or any(
                (line.model in nmos and line.nodes[3:4] == [SUPPLIES["p"]]) or line.model in grounded
                for line in circuits[name][1])):
            grounded.add(name)
    extra = {name: [WELLS["p"]] * (name in grounded and name != cell_name) + [WELLS["n"]] * (name in welled)
             for name in used}

    lines = []
    for name, (circuit_ports, instances) in circuits.items():
        nets = set(circuit_ports) | {node for line in instances for node in line.nodes}
        moves = {}
        if name in grounded:
            moves["p"] = WELLS["p"]
        if name in wells or name in welled:
            moves["n"] = WELLS["n"]
        for well in moves.values():
            if well in nets:
                raise LvsInputError(f"{name} already has a net {well}")
        lines.append(f".SUBCKT {name} {' '.join(circuit_ports + extra.get(name, []))}")
        for line in instances:
            lines.append(_element(kit, line, circuits, nmos, pmos, moves, extra))
        for kind, (pcell, area, perimeter) in taps.get(name, {}).items():
            lines.append(f"R{pcell} {SUPPLIES[kind]} {WELLS[kind]} {pcell} A={area:.12g}p P={perimeter:.12g}u")
        lines.append(f".ENDS {name}")
        lines.append("")
    header = f"* {cell_name}: the KLayout LVS deck's form, written by gilcap.checks.klayout_lvs"
    return header + "\n" + "\n".join(lines)


def _element(kit, line, circuits, nmos, pmos, moves, extra):
    if line.model in nmos | pmos:
        if len(line.nodes) != 4:
            raise LvsInputError(f"{line.model} {line.name} has {len(line.nodes)} nodes, not 4")
        nodes = list(line.nodes)
        kind = "p" if line.model in nmos else "n"
        if kind in moves and nodes[3] == SUPPLIES[kind]:
            nodes[3] = moves[kind]
        return f"M{line.name} {' '.join(nodes)} {line.model} {' '.join(line.params)}"
    if line.model == kit.devices["mim"]:
        if len(line.nodes) != 2:
            raise LvsInputError(f"{line.model} {line.name} has {len(line.nodes)} nodes, not 2")
        return f"C{line.name} {' '.join(line.nodes)} {line.model} {' '.join(line.params)}"
    if line.model in circuits:
        if line.params:
            raise LvsInputError(f"parameters on a call of our own subcircuit: X{line.name}")
        # a cell with no n-well of its own passes VDD, where the deck will find the well floating
        added = [moves.get("n", SUPPLIES["n"]) if port == WELLS["n"] else port for port in extra.get(line.model, [])]
        return f"X{line.name} {' '.join(line.nodes + added)} {line.model}"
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


def blocks(kit):
    """The blocks that the kit has a drawing of, which the deck runs on after the primitives: the
    block and the ends of its range."""
    from ..build import BLOCK_ENDS
    from ..layout import dac

    return [dac.CELL] + [f"gilcap_dac{bits}" for bits in BLOCK_ENDS] if kit.tag in dac.DRAWN else []


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilcap.checks.klayout_lvs")
    parser.add_argument("kit")
    parser.add_argument("views", type=Path, help="folder with gds/ and spice/ of the kit's cells")
    parser.add_argument("out", type=Path, help="run folders, one a cell")
    parser.add_argument("--cells", nargs="+", default=[], metavar="CELL",
                        help="further cells in VIEWS, run after the primitives and the kit's drawn blocks")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        deck_runner(kit)
        for cell in args.cells:
            if not re.fullmatch(r"\w+", cell):
                raise LvsInputError(f"{cell!r} is not a cell name")
    except (KitError, LvsInputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    names = [cell for cell, _, _ in primitives(kit)] + blocks(kit) + args.cells
    failed = []
    for cell in dict.fromkeys(names):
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
