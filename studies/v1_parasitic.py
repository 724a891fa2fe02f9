"""Where the wiring capacitance of V1, A (C_A's bottom plate) and BOT_CT lies in gilcap_dac8, from
signoff's extraction of the 8-bit array, of the array cut into pieces, of the array whose floating
plates leave straight north, and of the block.

    python studies/v1_parasitic.py KIT

Run from the project's root. The cells, their schematics, a scratch configuration and summary.md go to
build/study/v1_parasitic/<tag>/, and signoff writes each netlist to build/extracted/.
"""

import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from paper_study import source_state  # noqa: E402
from top_parasitic import (STYLE, StudyError, array_schematic, elements, extract, labelled_pin,  # noqa: E402
                           layout_of, read_cell, replace, sim, start, write_block_views, write_config,
                           write_unit_probe)

from gilcap.dac.schematic import render_dac  # noqa: E402
from gilcap.layout import cap_array  # noqa: E402
from gilcap.layout.cap_array import gilcap_cap_array, ring_box  # noqa: E402
from gilcap.layout.common import port, rect, snap, via_pad  # noqa: E402
from gilcap.layout.dac import gilcap_dac  # noqa: E402
from gilcap.layout.placement import TOP, check_groups, proposed_groups  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/study/v1_parasitic"

# the three nets that Sd and Sd1 join, by their names in the block and in the array
NETS = ("V1", "A", "BOT_CT")
ARRAY_NAME = {"V1": "V1", "A": "BOT_CA", "BOT_CT": "BOT_CT"}
# the plates that the issue takes straight north, and the side of the unit whose gap each runs up
NORTH = {"BOT_CB": -1, "BOT_CC": 1, "BOT_CT": -1, "BOT_CA": 1}
# how far the northward plates reach past the guard ring
NORTH_REACH = 1.0


@dataclass
class Variant:
    name: str
    about: str
    cell: str
    pieces: dict


# pieces of the array's plate wiring

def top_shapes(cell, kit, layer):
    """A layer's shapes in the top cell alone, merged, in dbu."""
    return db.Region(cell.shapes(cell.layout().layer(*kit.layer(layer)))).merged()


def plate_wiring(cell, kit, net):
    """The regions in dbu of a bottom plate's wiring in the array's top cell: its bus with its exit,
    the vias that join the bus to its track, the track, and the vias that join the track to the
    units' tabs."""
    roles = kit.raw["cap_array"]
    exit_box = labelled_pin(cell, kit, roles["tab"], net)[0]
    bus = top_shapes(cell, kit, roles["tab"]).interacting(db.Region(exit_box))
    layout = cell.layout()
    cuts = db.Region(cell.shapes(layout.layer(*kit.layer(roles["track_via"]))))
    bus_cuts = cuts.interacting(bus)
    track = top_shapes(cell, kit, roles["track"]).interacting(bus_cuts)
    unit_cuts = cuts.interacting(track).not_interacting(bus)
    if bus.is_empty() or track.is_empty() or unit_cuts.is_empty():
        raise StudyError(f"{cell.name}: {net} has no bus, track or unit via")
    return {"bus": bus, "bus_cuts": bus_cuts, "track": track, "unit_cuts": unit_cuts}


def small_port(cell, kit, metal, name, point, half):
    x, y = point
    port(cell, kit, metal, name, snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def centre_um(region):
    box = region.bbox()
    return snap(box.center().x / 1000), snap(box.center().y / 1000)


def split_plates(cell, kit):
    """C_T's and C_A's plates parted from their tracks, and the tracks from their buses, by taking
    out the vias between them; each piece gets a port. V1's riser is parted from its strap over
    C_B and C_C. Returns {array net: pieces}."""
    roles = kit.raw["cap_array"]
    layout = cell.layout()
    track_half = via_pad(kit, roles["track_via"], roles["track"])
    tab_half = via_pad(kit, roles["track_via"], roles["tab"])
    cuts = db.Region(cell.shapes(layout.layer(*kit.layer(roles["track_via"]))))
    pieces = {}
    for net in ("BOT_CT", "BOT_CA"):
        wiring = plate_wiring(cell, kit, net)
        cuts -= wiring["bus_cuts"] + wiring["unit_cuts"]
        track = wiring["track"].bbox()
        middle = snap((track.left + track.right) / 2000), snap(track.center().y / 1000)
        small_port(cell, kit, roles["track"], f"{net}_TRACK", middle, track_half)
        small_port(cell, kit, roles["tab"], f"{net}_PLATE", centre_um(wiring["unit_cuts"]), tab_half)
        pieces[net] = (net, f"{net}_TRACK", f"{net}_PLATE")
    replace(cell, kit, roles["track_via"], cuts)

    # V1's riser cut just north of its strap
    strap = roles["strap"]
    half = cap_array._strap_half(kit)
    space = kit.raw["metals"][strap]["space"]
    exit_box = labelled_pin(cell, kit, strap, "V1")[0]
    riser = top_shapes(cell, kit, strap).interacting(db.Region(exit_box)).bbox()
    strap_top = riser.bottom / 1000 + 2 * half
    gap = rect(exit_box.left / 1000, strap_top, exit_box.right / 1000, strap_top + space)
    replace(cell, kit, strap, top_shapes(cell, kit, strap) - db.Region(gap))
    small_port(cell, kit, strap, "V1_STRAP", (snap(exit_box.left / 1000 - 2 * half), snap(strap_top - half)), half)
    pieces["V1"] = ("V1", "V1_STRAP")
    return pieces


def north_plates(cell, kit, side):
    """The four floating-node plates without track or bus: each unit's tab runs on the tab metal into
    the gap beside its unit and straight north between the ring's dummies to just past the ring,
    where it has its port."""
    roles = kit.raw["cap_array"]
    layout = cell.layout()
    groups = check_groups(proposed_groups(8))
    placement, frame = layout_of(kit, groups, side)
    half = via_pad(kit, roles["track_via"], roles["tab"])
    tab_half = via_pad(kit, roles["tab_via"], roles["tab"])
    north = snap(ring_box(cell)[3] + NORTH_REACH)
    sites = {cap_array.bottom_port(group): (row + 1, column + 1)
             for (row, column), group in placement.sites.items() if group}

    tab = top_shapes(cell, kit, roles["tab"])
    track = top_shapes(cell, kit, roles["track"])
    cuts = db.Region(cell.shapes(layout.layer(*kit.layer(roles["track_via"]))))
    routes = db.Region()
    for net, step in NORTH.items():
        wiring = plate_wiring(cell, kit, net)
        stub = tab.interacting(wiring["unit_cuts"]) - wiring["bus"]
        tab -= wiring["bus"] + stub
        track -= wiring["track"]
        cuts -= wiring["bus_cuts"] + wiring["unit_cuts"]
        _, pin, text = labelled_pin(cell, kit, roles["tab"], net)
        pin.delete()
        text.delete()

        # the tab keeps its via pad, and runs from there to the gap and north
        top = stub.bbox().top / 1000
        x = centre_um(wiring["unit_cuts"])[0]
        row, column = sites[net]
        x0 = frame.origin(row, column)[0]
        gap = snap(x0 + side + (frame.pitch_x - side) / 2) if step > 0 else snap(x0 - (frame.pitch_x - side) / 2)
        routes.insert(rect(x - tab_half, top - 2 * tab_half, x + tab_half, top))
        routes.insert(rect(min(x, gap) - half, top - 2 * half, max(x, gap) + half, top))
        routes.insert(rect(gap - half, top - 2 * half, gap + half, north))
        small_port(cell, kit, roles["tab"], net, (gap, snap(north - half)), half)
    replace(cell, kit, roles["tab"], (tab + routes).merged())
    replace(cell, kit, roles["track"], track)
    replace(cell, kit, roles["track_via"], cuts)


# the block

def split_block(drawn, kit):
    """The block with the band over the control cell parted from the stubs where they meet at the
    array's north edge. Both sides get ports, since the array's side of A and of BOT_CT each hold one
    unit to TOP and nothing else, and only their names tell them apart."""
    cell = drawn.cell
    north = drawn.array[3]
    for net in NETS:
        stub = drawn.site.stub(net)
        space = kit.raw["metals"][stub.metal].get("wide_space", kit.raw["metals"][stub.metal]["space"])
        x1, _, x2, _ = stub.box
        gap = rect(x1, north, x2, snap(north + space))
        index = cell.layout().layer(*kit.layer(stub.metal))
        kept = db.Region(cell.shapes(index)) - db.Region(gap)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
        half = snap((x2 - x1) / 2)
        port(cell, kit, stub.metal, net, x1, snap(north + space), x2, snap(north + space + 2 * half))
        port(cell, kit, stub.metal, f"{net}_CTRL", x1, snap(north - 2 * half), x2, north)


def split_block_schematic(kit, name):
    """The block's netlist with the control cell on V1_CTRL, A_CTRL and BOT_CT_CTRL."""
    text = render_dac(kit, 8, name)
    old = f"XCTRL TOP V1 A BOT_CT RST RSTD D0 VDD VSS {name}_ctrl"
    if old not in text:
        raise StudyError(f"the block's schematic has no line {old!r}")
    ports = " ".join(f"{net} {net}_CTRL" for net in NETS)
    head = f".subckt {name} VDD VSS VREF RST D7 D6 D5 D4 D3 D2 D1 D0 TOP\n"
    if head not in text:
        raise StudyError(f"the block's schematic has no line {head.strip()!r}")
    text = text.replace(head, head.strip() + f" {ports}\n")
    return text.replace(old, f"XCTRL TOP V1_CTRL A_CTRL BOT_CT_CTRL RST RSTD D0 VDD VSS {name}_ctrl")


# views

def write_views(kit, folder, side):
    groups = check_groups(proposed_groups(8))
    pieces = {net: (ARRAY_NAME[net],) for net in NETS}
    made = []
    for suffix, about in (("array", "the array as drawn"),
                          ("split", "C_T's and C_A's plates, tracks and buses apart, V1's riser apart from its strap"),
                          ("north", "the four plates of the floating node straight north from the top row, "
                                    "no track and no bus")):
        name = f"v1_{kit.tag}_{suffix}"
        cell = gilcap_cap_array(kit, groups, STYLE, unit=side, name=name)
        rename, extra, found = {}, (), pieces
        if suffix == "split":
            split = split_plates(cell, kit)
            found = {net: split[ARRAY_NAME[net]] for net in NETS}
            rename = {"BOT_CT": "BOT_CT_PLATE", "BOT_CA": "BOT_CA_PLATE", "V1": "V1_STRAP"}
            extra = ("BOT_CT_TRACK", "BOT_CT_PLATE", "BOT_CA_TRACK", "BOT_CA_PLATE", "V1_STRAP")
        elif suffix == "north":
            north_plates(cell, kit, side)
        cell.layout().write(str(folder / f"{name}.gds"))
        (folder / f"{name}.spice").write_text(array_schematic(kit, groups, side, name, (TOP,), lambda row, column: TOP,
                                                              rename, extra))
        made.append(Variant(suffix, about, name, found))

    blocks = write_block_views(kit, folder, prefix="v1")
    made += [Variant("dac8", "the whole block", blocks[0].cell, {net: (net,) for net in NETS}),
             Variant("dac8_ctrl", "its control cell alone", blocks[1].cell, {net: (net,) for net in NETS})]
    name = f"v1_{kit.tag}_dac8_split"
    drawn = gilcap_dac(kit, 8, name=name)
    split_block(drawn, kit)
    drawn.cell.layout().write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(split_block_schematic(kit, f"v1_{kit.tag}_dac8_split"))
    made.append(Variant("dac8_split", "the block with the band parted from the stubs at the array's north edge",
                        name, {net: (net, f"{net}_CTRL") for net in NETS}))
    return made


# netlists

def couplings(path, pieces):
    """{piece: {other net: fF}} over the wiring capacitors of a netlist, for each piece of the nets in
    `pieces` ({net: pieces}). A piece with no capacitor fails, since its name did not come through."""
    capacitors, _ = elements(path)
    found = {piece.upper(): defaultdict(float) for names in pieces.values() for piece in names}
    for first, second, farads in capacitors:
        first, second = first.upper(), second.upper()
        for one, other in ((first, second), (second, first)):
            if one in found:
                found[one][other] += farads * 1e15
    missing = sorted(piece for piece, row in found.items() if not row)
    if missing:
        raise StudyError(f"{path}: no capacitor on {', '.join(missing)}")
    return {piece: dict(row) for piece, row in found.items()}


def classify(found, pieces):
    """Each piece's wiring capacitance to VSS, to TOP, to the other two nets, to the rest, and to
    other pieces of its own net, in fF."""
    owner = {piece.upper(): net for net, names in pieces.items() for piece in names}
    table = {}
    for piece, row in found.items():
        parts = {"vss": 0.0, "top": 0.0, "mutual": 0.0, "rest": 0.0, "inside": 0.0}
        for other, farads in row.items():
            if other == "VSS":
                parts["vss"] += farads
            elif other == TOP:
                parts["top"] += farads
            elif other in owner:
                parts["inside" if owner[other] == owner[piece] else "mutual"] += farads
            else:
                parts["rest"] += farads
        table[piece] = parts
    return table


# the pieces that hold C_B's and C_C's top plates, whose fringe to their own bottom plates is the units'
UNIT_PIECES = {"array": "V1", "split": "V1_STRAP", "north": "V1", "dac8": "V1", "dac8_split": "V1"}


def unit_fringe(raw):
    """C_B's and C_C's fringe from top plate to bottom plate in the array alone, which belongs to their
    weight as TOP's units' fringe belongs to theirs."""
    try:
        return raw["array"]["V1"]["BOT_CB"] + raw["array"]["V1"]["BOT_CC"]
    except KeyError:
        raise StudyError("the array's V1 has no capacitor to BOT_CB or BOT_CC") from None


def to_ground(tables, fringe, variant, piece):
    """A piece's wiring to VSS and to the nets that stay still, less the units' fringe where it holds
    C_B and C_C. This is what the piece adds to p."""
    parts = tables[variant][piece]
    held = fringe if UNIT_PIECES.get(variant) == piece else 0.0
    return parts["vss"] + parts["rest"] - held


def node_to_ground(tables, fringe, variant):
    return sum(to_ground(tables, fringe, variant, piece) for piece in tables[variant])


def attribution(tables, fringe):
    """Each part's wiring to ground and between the three nets, by net, as pieces and differences."""
    def ground(variant, piece):
        return to_ground(tables, fringe, variant, piece)

    def mutual(variant, piece):
        return tables[variant][piece]["mutual"]

    rows = []
    for label, how, pick in (
            ("unit plate and tab; for V1, C_B's and C_C's top plates and strap", "split, the plate's piece",
             lambda f, net: f("split", {"V1": "V1_STRAP"}.get(net, f"{ARRAY_NAME[net]}_PLATE"))),
            ("channel track of the top row", "split, the track's piece",
             lambda f, net: None if net == "V1" else f("split", f"{ARRAY_NAME[net]}_TRACK")),
            ("bus to the array's exit; for V1, its riser", "split, the exit's piece",
             lambda f, net: f("split", ARRAY_NAME[net])),
            ("array", "array", lambda f, net: f("array", ARRAY_NAME[net])),
            ("exit's run and stub above the array", "dac8_split, the array's side, less array",
             lambda f, net: f("dac8_split", net) - f("array", ARRAY_NAME[net])),
            ("band over the control cell", "dac8_split, the control cell's side, less dac8_ctrl",
             lambda f, net: f("dac8_split", f"{net}_CTRL") - f("dac8_ctrl", net)),
            ("control cell", "dac8_ctrl", lambda f, net: f("dac8_ctrl", net)),
            ("block", "dac8", lambda f, net: f("dac8", net)),
            ("array with the plates straight north", "north", lambda f, net: f("north", ARRAY_NAME[net]))):
        rows.append((label, how, {net: pick(ground, net) for net in NETS}, {net: pick(mutual, net) for net in NETS}))
    return rows


def largest(row, count=3):
    """The nets that a piece couples to most, largest first."""
    return sorted(row.items(), key=lambda item: (-item[1], item[0]))[:count]


# hand estimate

# Magic's coefficients, from the nominal section of libs.tech/magic/sky130A.tech and of
# libs.tech/magic/ihp-sg13g2-extract.tech: area in aF/um2 and perimeter in aF/um to the substrate, and the
# sidewall term side / (space + offset) in aF/um to a line of the same metal.
COEFFICIENTS = {"sky130": {"met1": (25.78, 40.57, 44.0, 0.25), "met2": (17.5, 37.76, 50.0, 0.3),
                           "met5": (6.32, 38.85, 155.0, 0.5)},
                "sg13g2": {"Metal3": (11.994, 31.352, 37.679, -0.045), "Metal4": (8.948, 29.083, 49.526, 0.004),
                           "TopMetal2": (3.233, 31.175, 227.323, 1.893)}}
# a line further away than this is taken as not beside the wire
SIDE_REACH = 2.0


def wire_estimate(kit, metal, wire, neighbours):
    """A wire's sidewall capacitance to the neighbours on its own metal where they face it, and its
    area and, on the edges that face nothing, its perimeter to the substrate. Returns fF."""
    area_cap, perimeter_cap, side, offset = COEFFICIENTS[kit.tag][metal]
    pairs = wire.separation_check(neighbours, int(round(SIDE_REACH * 1000)), False, db.Metrics.Projection)
    faced, coupled = 0.0, 0.0
    for pair in pairs.each():
        length = pair.first.length() / 1000
        faced += length
        coupled += length * side / (pair.distance() / 1000 + offset)
    free = max(0.0, wire.perimeter() / 1000 - faced)
    return {"side": coupled / 1000, "substrate": (wire.area() / 1e6 * area_cap + free * perimeter_cap) / 1000,
            "faced": faced, "free": free}


def array_estimates(kit, folder):
    """C_T's and C_A's tracks and buses in the array as drawn: to each other, and C_T's track to the
    VSS lines beside it and to the substrate."""
    roles = kit.raw["cap_array"]
    layout, cell = read_cell(folder, f"v1_{kit.tag}_array")
    wiring = {net: plate_wiring(cell, kit, net) for net in NORTH}
    found = {}
    for part, plural, metal in (("track", "tracks", roles["track"]), ("bus", "buses", roles["tab"])):
        estimate = wire_estimate(kit, metal, wiring["BOT_CT"][part], wiring["BOT_CA"][part])
        found[f"A to BOT_CT along their {plural}"] = estimate["side"]
    plates = db.Region()
    for parts in wiring.values():
        plates += parts["track"]
    vss = top_shapes(cell, kit, roles["track"]) - plates
    estimate = wire_estimate(kit, roles["track"], wiring["BOT_CT"]["track"], vss)
    found["BOT_CT's track to VSS"] = estimate["side"] + estimate["substrate"]
    return found


def route_estimate(kit, folder):
    """V1's route in the split block from the array's exit to the north edge over the control site:
    to the VSS shields beside it and to the substrate."""
    metal = kit.raw["dac"]["top"]
    name = f"v1_{kit.tag}_dac8_split"
    layout, cell = read_cell(folder, name)
    shapes = top_shapes(cell, kit, metal)
    route = shapes.interacting(db.Region(labelled_pin(cell, kit, metal, "V1")[0]))
    top = shapes.interacting(db.Region(labelled_pin(cell, kit, metal, TOP)[0]))
    estimate = wire_estimate(kit, metal, route, shapes - route - top)
    return {"V1's route above the array to VSS": estimate["side"] + estimate["substrate"]}


# summary

def piece_table(variants, tables):
    lines = ["| Variant | Net | Piece | to VSS | to the other two | to TOP | to other nets | total |",
             "|---|---|---|---|---|---|---|---|"]
    for variant in variants:
        for net in NETS:
            for piece in variant.pieces[net]:
                parts = tables[variant.name][piece.upper()]
                total = parts["vss"] + parts["mutual"] + parts["top"] + parts["rest"]
                lines.append(f"| {variant.name} | {net} | {piece} | {parts['vss']:.2f} | {parts['mutual']:.2f} | "
                             f"{parts['top']:.2f} | {parts['rest']:.2f} | {total:.2f} |")
    return lines


def main(argv=None):
    kit, side, folder = start("python studies/v1_parasitic.py", RUNS, argv)

    variants = write_views(kit, folder, side)
    unit = f"v1_{kit.tag}_unit"
    write_unit_probe(kit, side, folder, unit)
    config = write_config(kit, folder, [variant.cell for variant in variants], [unit], study="v1_parasitic",
                          benches=("unitcap",))

    tables, raw = {}, {}
    for variant in variants:
        netlist = extract(config, variant.cell, folder)
        raw[variant.name] = couplings(netlist, variant.pieces)
        tables[variant.name] = classify(raw[variant.name], variant.pieces)
    c0 = sim(config, "unitcap", folder)["c_ff"]
    fringe = unit_fringe(raw)

    lines = [f"v1_parasitic on {kit.name}, {source_state()}, unit {side:g} um, C0 at tt {c0:.2f} fF "
             f"(the unit's model)", "", "Wiring capacitance of each piece, fF", ""]
    lines += piece_table(variants, tables)
    lines += ["", f"C_B's and C_C's fringe to their own bottom plates, left out of what adds to p: {fringe:.2f} fF",
              "", "| Part | How it is measured | V1 | A | BOT_CT | the node | between the three |",
              "|---|---|---|---|---|---|---|"]
    for label, how, grounds, mutuals in attribution(tables, fringe):
        cells = " | ".join("-" if grounds[net] is None else f"{grounds[net]:.2f}" for net in NETS)
        node = sum(value for value in grounds.values() if value is not None)
        between = sum(value for value in mutuals.values() if value is not None) / 2
        lines.append(f"| {label} | {how} | {cells} | {node:.2f} | {between:.2f} |")
    lines += ["", "| Variant | the node to VSS and still nets, fF | C0 at tt |", "|---|---|---|"]
    for variant in variants:
        ground = node_to_ground(tables, fringe, variant.name)
        lines.append(f"| {variant.name} | {ground:.2f} | {ground / c0:.3f} |")

    hand = array_estimates(kit, folder) | route_estimate(kit, folder)
    lines += ["", "Hand estimates with Magic's coefficients, fF"]
    lines += [f"    {label}: {value:.2f}" for label, value in hand.items()]
    lines.append("")
    for variant in variants:
        for net in NETS:
            for piece in variant.pieces[net]:
                named = ", ".join(f"{other} {c:.2f}" for other, c in largest(raw[variant.name][piece.upper()], 5))
                lines.append(f"{variant.name} {piece}: {named}")
    text = "\n".join(lines)
    (folder / "summary.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except StudyError as error:
        sys.exit(f"error: {error}")
