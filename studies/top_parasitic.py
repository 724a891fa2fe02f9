"""Where TOP's capacitance to VSS lies in gilcap_dac8, from signoff's extraction of the 8-bit array,
of variants of it, and of the whole block.

    python studies/top_parasitic.py KIT

Run from the project's root. The cells, their schematics, a scratch configuration and summary.md go to
build/study/top_parasitic/<tag>/, and signoff writes each netlist to build/extracted/.
"""

import argparse
import contextlib
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gilcap.dac.schematic import render_ctrl, render_dac, sizes
from gilcap.kits import load_kit
from gilcap.layout import cap_array
from gilcap.layout.cap_array import array_ports, array_units, gilcap_cap_array, ring_box
from gilcap.layout.common import port, rect, snap
from gilcap.layout.dac import ARRAY, gilcap_dac
from gilcap.layout.dac_ctrl import gilcap_dac_ctrl
from gilcap.layout.placement import TOP, check_groups, place, proposed_groups
from gilcap.netlist import render, render_mim_unit

sys.path.insert(0, str(Path(__file__).parent))
from paper_study import source_state  # noqa: E402

STYLE = "common_centroid"
ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/study/top_parasitic"
EXTRACTED = ROOT / "build/extracted"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# the configuration's kit name and its typical corner
CONFIG_KIT = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}
TT_VDD = {"sky130": 1.8, "sg13g2": 1.2}

# Magic's coefficients in aF/um2 and aF/um of edge, for the hand estimates. The strap metal over the
# top plates' metal and over bare substrate, and the sidewall of the top plates' metal, which adds
# side_cap / (space + side_offset) per um of edge. On sky130A they come from the nominal section of
# libs.tech/magic/sky130A.tech (met5, met4), on SG13G2 from the nominal section of
# libs.tech/magic/ihp-sg13g2-extract.tech, where metal7 is TopMetal2 and metal6 is TopMetal1.
MAGIC = {"sky130": {"plate_area": 68.33, "plate_edge": 82.82, "field_area": 6.32, "field_edge": 38.85,
                    "side_cap": 94.0, "side_offset": 0.57},
         "sg13g2": {"plate_area": 12.965, "plate_edge": 44.735, "field_area": 3.233, "field_edge": 31.175,
                    "side_cap": 162.172, "side_offset": 0.343}}

UNIT_DECK = """* unit capacitance from the kit's model, BOT grounded
xdut top 0 {cell}
vtop top 0 dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_ff = imag(-i(vtop)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
"""

# The reset device off, as in conversion, with its drain at 0 V and at VDD/2. Gate and source have
# sources of their own, so that each current gives its share.
RESET_DECK = """* capacitance of TOP's reset device from its model, gate off
xdut top rst vss {cell}
vtop top 0 dc 0 ac 1
vrst rst 0 dc 0
vvss vss 0 dc 0
.control
ac lin 1 1meg 1meg
let c_rst_ff = imag(i(vrst)) / (2 * pi * 1e6) * 1e15
let c_vss_ff = imag(i(vvss)) / (2 * pi * 1e6) * 1e15
print c_rst_ff c_vss_ff
alter vtop dc = {half_vdd}
ac lin 1 1meg 1meg
let c_rst_half_ff = imag(i(vrst)) / (2 * pi * 1e6) * 1e15
let c_vss_half_ff = imag(i(vvss)) / (2 * pi * 1e6) * 1e15
print c_rst_half_ff c_vss_half_ff
.endc
.end
"""


class StudyError(RuntimeError):
    pass


@dataclass
class Variant:
    name: str
    about: str
    cell: str
    top_nets: tuple = (TOP,)


# the array's grid

def layout_of(kit, groups, side):
    """The placement and frame that the generator builds."""
    placement = place(groups, STYLE)
    frame = cap_array._frame(kit, side, cap_array._channels(placement), placement)
    return placement, frame


def top_rows(groups, placement):
    """{frame row: [frame columns]} of the units on TOP."""
    tops = {group.name: group.top for group in groups}
    rows = defaultdict(list)
    for (row, column), group in placement.sites.items():
        if group and tops[group] == TOP:
            rows[row + 1].append(column + 1)
    return {row: sorted(columns) for row, columns in sorted(rows.items())}


def strap_reach(kit, frame):
    """How far a strap runs onto the site beyond its end unit, as cap_array._straps draws it."""
    space = kit.raw["metals"][kit.raw["cap_array"]["strap"]]["space"]
    return max(0.0, snap(min(1.0, (frame.side - space) / 2)))


def row_east(frame, reach, row, columns):
    """Where a strap ends when it stops one reach past its last unit."""
    return snap(frame.origin(row, columns[-1])[0] + frame.pitch_x + reach)


def row_west(frame, reach, row, columns):
    return snap(frame.origin(row, columns[0])[0] - (frame.pitch_x - frame.side) - reach)


# editing a drawn array

@contextlib.contextmanager
def patched(module, **names):
    saved = {name: getattr(module, name) for name in names}
    for name, value in names.items():
        setattr(module, name, value)
    try:
        yield
    finally:
        for name, value in saved.items():
            setattr(module, name, value)


def labelled_pin(cell, kit, metal, name):
    """The box in dbu, pin shape and label of the port `name` on `metal` in the top cell."""
    layout = cell.layout()
    labels = layout.layer(*kit.labels[metal])
    pins = layout.layer(*kit.pins[metal])
    for text in cell.shapes(labels).each():
        if text.is_text() and text.text.string == name:
            point = text.text.trans.disp
            for shape in cell.shapes(pins).each_overlapping(db.Box(point, point)):
                return shape.bbox(), shape, text
    raise StudyError(f"{cell.name} has no {name} pin on {metal}")


def replace(cell, kit, layer, region):
    index = cell.layout().layer(*kit.layer(layer))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def cut(cell, kit, layer, boxes):
    """The layer's shapes in the top cell less the boxes (dbu)."""
    if not boxes:
        return
    index = cell.layout().layer(*kit.layer(layer))
    replace(cell, kit, layer, db.Region(cell.shapes(index)) - db.Region(boxes))


def strap_band(kit, frame, row, x1, x2):
    half = cap_array._strap_half(kit)
    y = frame.centre(row, 0)[1]
    return rect(x1, y - half, x2, y + half)


def row_port(cell, kit, frame, row, east):
    """A port TOP_R<row> on the row's strap, ending at `east`."""
    half = cap_array._strap_half(kit)
    y = frame.centre(row, 0)[1]
    port(cell, kit, kit.raw["cap_array"]["strap"], f"TOP_R{row}", snap(east - 2 * half), y - half, east, y + half)


def riser(cell, kit, frame, row, columns):
    """The row's strap carried north from the middle of its units to the ring's outer edge, with a
    port TOP_R<row> at its end, as the array's other top nets leave."""
    strap = kit.raw["cap_array"]["strap"]
    half = cap_array._strap_half(kit)
    centres = [frame.centre(row, column)[0] for column in columns]
    x = snap((centres[0] + centres[-1]) / 2)
    y = frame.centre(row, 0)[1]
    north = ring_box(cell)[3]
    cell.shapes(cell.layout().layer(*kit.layer(strap))).insert(rect(x - half, y - half, x + half, north))
    port(cell, kit, strap, f"TOP_R{row}", x - half, snap(north - 2 * half), x + half, north)


# variants of the array

def draw_array(kit, groups, side, name, dummy_straps=True, spine=True, half=None, west_reach=True,
               top_riser=False):
    """The 8-bit array, drawn by the generator and then cut where a variant asks. A piece of TOP
    that the cuts part from the spine gets a port of its own, TOP_R<row>, so that the extraction
    keeps it. Returns the cell, its top nets and the net of the unit at each site."""
    patches = {} if half is None else {"_strap_half": lambda kit: half}
    with patched(cap_array, **patches):
        cell = gilcap_cap_array(kit, groups, STYLE, unit=side, name=name)
        placement, frame = layout_of(kit, groups, side)
        rows = top_rows(groups, placement)
        top_row = max(rows)
        strap = kit.raw["cap_array"]["strap"]
        reach = strap_reach(kit, frame)
        spine_box, pin, text = labelled_pin(cell, kit, strap, TOP)
        spine_west = spine_box.left / 1000

        # west ends at the edge of the neighbouring site's plate, not one reach onto it
        if not west_reach:
            cut(cell, kit, strap, [strap_band(kit, frame, row, row_west(frame, reach, row, columns),
                                              row_west(frame, reach, row, columns) + reach)
                                   for row, columns in rows.items()])

        # east ends one reach past the last unit, as the straps of other top nets end
        apart = set(rows) if not dummy_straps else {top_row} if top_riser else set()
        ends = {row: row_east(frame, reach, row, rows[row]) if row in apart else spine_west for row in rows}
        cut(cell, kit, strap, [strap_band(kit, frame, row, ends[row], spine_west) for row in apart])
        if top_riser:
            riser(cell, kit, frame, top_row, rows[top_row])

        # the spine's column over the whole height of the cell
        nets = [TOP]
        if not spine:
            extent = cell.bbox()
            cut(cell, kit, strap, [db.Box(spine_box.left, extent.bottom, spine_box.right, extent.top)])
            pin.delete()
            text.delete()
            apart = set(rows)
            nets = []

        for row in sorted(apart):
            if not (top_riser and row == top_row):
                row_port(cell, kit, frame, row, ends[row])
            nets.append(f"TOP_R{row}")
    return cell, tuple(nets), lambda row, column: f"TOP_R{row}" if row in apart else TOP


def draw_bare_units(kit, groups, side, name):
    """The array without TOP's strap metal and strap vias, each unit's top plate a port of its own,
    TOP_U<row>_<column>. The cell is flat, so that each label lies on the plate that it names."""
    roles = kit.raw["cap_array"]
    cell = gilcap_cap_array(kit, groups, STYLE, unit=side, name=name)
    cell.flatten(-1, True)
    layout = cell.layout()
    strap = db.Region(cell.shapes(layout.layer(*kit.layer(roles["strap"])))).merged()
    cuts = db.Region(cell.shapes(layout.layer(*kit.layer(roles["strap_via"]))))

    # the other top nets keep their straps and risers, and the vias under them
    keep = db.Region()
    for net in {group.top for group in groups} - {TOP}:
        keep += strap.interacting(db.Region(labelled_pin(cell, kit, roles["strap"], net)[0]))
    replace(cell, kit, roles["strap"], keep)
    replace(cell, kit, roles["strap_via"], cuts & keep)
    _, pin, text = labelled_pin(cell, kit, roles["strap"], TOP)
    pin.delete()
    text.delete()

    placement, frame = layout_of(kit, groups, side)
    nets = []
    for row, columns in top_rows(groups, placement).items():
        for column in columns:
            x, y = frame.centre(row, column)
            port(cell, kit, roles["top"], f"TOP_U{row}_{column}", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
            nets.append(f"TOP_U{row}_{column}")
    return cell, tuple(nets), lambda row, column: f"TOP_U{row}_{column}"


def array_schematic(kit, groups, side, name, top_nets, piece, rename=None, extra=()):
    """The array's netlist, each unit on the piece of TOP that holds it. `rename` moves other plates
    onto nets of their own, and `extra` adds ports after the array's own."""
    placement, _ = layout_of(kit, groups, side)
    sites = defaultdict(list)
    for (row, column), group in sorted(placement.sites.items()):
        if group:
            sites[group].append(piece(row + 1, column + 1))
    units, dummies = array_units(groups, STYLE)
    taken = defaultdict(int)
    rename = rename or {}
    placed = []
    for unit in units:
        group = unit.name.rsplit("_", 1)[0]
        top = unit.top
        if top == TOP:
            top = sites[group][taken[group]]
            taken[group] += 1
        placed.append(cap_array.Unit(unit.name, rename.get(top, top), rename.get(unit.bottom, unit.bottom)))
    ports = list(top_nets) + [net for net in array_ports(groups) if net != TOP] + list(extra)
    text = render("gilcap_cap_array", kit, name=name, style=STYLE, side=side, units=placed, dummies=dummies,
                  ports=ports)
    return text + "\n" + render_mim_unit(kit, side)


def array_variants(kit):
    """(suffix, what is drawn, drawing options) of each variant of the array on this kit."""
    half = cap_array._strap_half(kit)
    least = snap(kit.raw["metals"][kit.raw["cap_array"]["strap"]]["width"] / 2)
    variants = [("array", "the array as drawn", {}),
                ("bare_units", "no strap metal on TOP, each unit's top plate a net of its own", {"bare": True}),
                ("bare_rows", "straps end one reach past their last unit, no spine",
                 {"dummy_straps": False, "spine": False}),
                ("no_dummy_straps", "straps end one reach past their last unit, the spine apart",
                 {"dummy_straps": False}),
                ("no_spine", "no spine, each strap runs on to its place", {"spine": False}),
                ("no_west_reach", "straps start at the west neighbour's plate, not one reach onto it",
                 {"west_reach": False}),
                ("top_row_riser", "the top row's strap ends past C_A and leaves north on a riser",
                 {"top_riser": True})]
    if least < half:
        variants.append(("least_straps", f"straps and spine {2 * least:g} um wide, the metal's least",
                         {"half": least}))
    variants.append(("half_straps", f"straps and spine {2 * snap(half / 2):g} um wide, under the width rule",
                     {"half": snap(half / 2)}))
    return variants


# views and configuration

def write_array_views(kit, folder, side):
    groups = check_groups(proposed_groups(8))
    made = []
    for suffix, about, options in array_variants(kit):
        name = f"top_{kit.tag}_{suffix}"
        options = dict(options)
        if options.pop("bare", False):
            cell, nets, piece = draw_bare_units(kit, groups, side, name)
        else:
            cell, nets, piece = draw_array(kit, groups, side, name, **options)
        cell.layout().write(str(folder / f"{name}.gds"))
        (folder / f"{name}.spice").write_text(array_schematic(kit, groups, side, name, nets, piece))
        made.append(Variant(suffix, about, name, nets))
    return made


def write_block_views(kit, folder, prefix="top"):
    name = f"{prefix}_{kit.tag}_dac8"
    drawn = gilcap_dac(kit, 8, name=name)
    drawn.cell.layout().write(str(folder / f"{name}.gds"))
    (folder / f"{name}.spice").write_text(render_dac(kit, 8, name))
    control = gilcap_dac_ctrl(kit, name=f"{name}_ctrl")
    control.layout().write(str(folder / f"{name}_ctrl.gds"))
    (folder / f"{name}_ctrl.spice").write_text(render_ctrl(kit, name))
    return [Variant("dac8", "the whole block", name), Variant("dac8_ctrl", "its control cell alone", f"{name}_ctrl")]


def write_config(kit, folder, cells, probes, study="top_parasitic", benches=("unitcap", "resetcap")):
    """A scratch configuration: one typical corner, the cells by absolute path, and the probes'
    schematics for `signoff sim`."""
    lines = [f'name = "{study}_{kit.tag}"', 'kind = "analog"', f'kit = "{CONFIG_KIT[kit.tag]}"', "",
             "[[corner]]", 'name = "tt"', 'process = "tt"', f"vdd = {TT_VDD[kit.tag]}", "temp = 27", "",
             "[library]", "cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]",
             f'layout = "{folder}/{{cell}}.gds"', f'schematic = "{folder}/{{cell}}.spice"']
    for cell in probes:
        lines += ["", "[[cell]]", f'name = "{cell}"', 'layout = ""']
    for bench in benches:
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "{folder}/{bench}.sp"']
    config = folder / f"{study}_{kit.tag}.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


# signoff

def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"{' '.join(command)} failed ({result.returncode}), see {log}")
    return result.stdout


def extract(config, cell, folder):
    """The flat netlist of one cell, once netgen has matched its layout to its schematic, so that
    the pieces of TOP carry the schematic's names."""
    netlist = EXTRACTED / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    run(["signoff", "extract", str(config), cell], folder / f"extract_{cell}.log")
    if not netlist.is_file():
        raise StudyError(f"signoff extract wrote no {netlist}")
    match = ROOT / "build/signoff" / f"{config.stem}.extract.{cell}" / "cells" / cell / "netgen.out"
    if not match.is_file() or "Netlists match uniquely" not in match.read_text():
        raise StudyError(f"netgen did not match {cell} uniquely, see {match}")
    return netlist


def sim(config, bench, folder):
    """{figure: value} that a bench prints at tt on the schematic."""
    log = folder / f"sim_{bench}.log"
    out = run(["signoff", "sim", str(config), bench, "--schematic", "--corner", "tt"], log)
    for line in out.splitlines():
        if line.startswith(f"{bench} tt:"):
            return {key: float(number) for key, number in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
    raise StudyError(f"signoff sim {bench} printed no figures, see {log}")


# netlists

def value(text):
    """A SPICE value in farads, with or without a scale suffix and an F after it."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)f?", text.lower())
    if not match:
        raise StudyError(f"unreadable value {text!r}")
    number, suffix = match.groups()
    try:
        return float(number) * SUFFIX.get(suffix, 1.0)
    except ValueError:
        raise StudyError(f"unreadable value {text!r}") from None


def elements(path):
    """The wiring capacitors as (net, net, farads), and the devices by model."""
    if not path.is_file():
        raise StudyError(f"no netlist {path}")
    capacitors, devices = [], defaultdict(list)
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Cc" and len(words) == 4:
            capacitors.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "Xx" and len(words) >= 4:
            devices[next(word for word in reversed(words) if "=" not in word)].append(words)
        else:
            raise StudyError(f"{path}: unexpected element {line!r}")
    return capacitors, devices


def top_figures(path, top_nets):
    """fF from the top nets to VSS (in all and from each), to each other net, and between top nets.
    Magic writes the block's inner nets in lower case, so names are compared in upper case."""
    capacitors, devices = elements(path)
    tops = {net.upper() for net in top_nets}
    to_vss, others, inside = defaultdict(float), defaultdict(float), 0.0
    for first, second, farads in capacitors:
        first, second = first.upper(), second.upper()
        if first in tops and second in tops:
            inside += farads * 1e15
        elif first in tops or second in tops:
            top, other = (first, second) if first in tops else (second, first)
            if other == "VSS":
                to_vss[top] += farads * 1e15
            else:
                others[other] += farads * 1e15
    # every piece of TOP is in the netlist, or the names did not come through and the sum means nothing
    seen = {net.upper() for first, second, _ in capacitors for net in (first, second)}
    missing = sorted(tops - seen)
    if missing:
        raise StudyError(f"{path}: no capacitor on {', '.join(missing[:5])}")
    return {"vss": sum(to_vss.values()), "by_net": dict(to_vss), "others": dict(others), "inside": inside,
            "capacitors": len(capacitors), "devices": devices, "tops": tops}


def piece_vss(figures, variant, net):
    """TOP to VSS of one piece of TOP in a variant."""
    try:
        return figures[variant]["by_net"][net]
    except KeyError:
        raise StudyError(f"{variant} has no capacitance from {net} to VSS") from None


def mim_on_top(kit, figures):
    """The MIM devices with a plate on TOP, and those of them whose other plate is VSS."""
    plates = [(words[1].upper(), words[2].upper()) for words in figures["devices"].get(kit.devices["mim"], [])]
    on_top = [pair for pair in plates if figures["tops"] & set(pair)]
    return len(on_top), sum(1 for pair in on_top if "VSS" in pair)


def reset_device(figures):
    """The extracted MOS device between TOP and VSS whose gate is RST."""
    for model, found in figures["devices"].items():
        for words in found:
            if words[2].upper() == "RST" and {words[1].upper(), words[3].upper()} == {TOP, "VSS"}:
                return words
    raise StudyError(f"the extracted block has no device from {TOP} to VSS gated by RST")


def reset_schematic(words, name):
    drain, source = ("TOP", "VSS") if words[1].upper() == TOP else ("VSS", "TOP")
    line = " ".join(["XR", drain, "RST", source, "VSS"] + words[5:])
    return f"* TOP's reset device with the sizes that Magic extracted\n.subckt {name} TOP RST VSS\n{line}\n.ends {name}\n"


# hand estimate

def read_cell(folder, name):
    """The layout and top cell of a GDS that the study wrote, refused when the file or the cell is missing."""
    path = folder / f"{name}.gds"
    if not path.is_file():
        raise StudyError(f"no layout {path}")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(name)
    if cell is None:
        raise StudyError(f"{path} holds no cell {name}")
    return layout, cell


def flat_region(layout, cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(layer)))).merged()


def strap_estimate(kit, side, folder):
    """Magic's area and fringe coefficients applied by hand to TOP's strap metal in the array as
    drawn, split into the parts over the dummies' and spares' top plates and over bare field, for
    the straps east of each row's last unit, the spine, and the straps over the rows."""
    roles = kit.raw["cap_array"]
    coefficients = MAGIC[kit.tag]
    groups = check_groups(proposed_groups(8))
    layout, cell = read_cell(folder, f"top_{kit.tag}_array")
    placement, frame = layout_of(kit, groups, side)
    rows = top_rows(groups, placement)
    reach = strap_reach(kit, frame)

    # TOP's strap metal, the VSS top plates under it, and every lower metal
    strap = flat_region(layout, cell, kit, roles["strap"])
    top_pin = labelled_pin(cell, kit, roles["strap"], TOP)[0]
    strap = strap.interacting(db.Region(top_pin))
    plates = flat_region(layout, cell, kit, roles["top"])
    occupied = {(row + 1, column + 1) for (row, column), group in placement.sites.items() if group}
    dummies = [frame.centre(row, column) for row in range(frame.rows) for column in range(frame.columns)
               if (row, column) not in occupied]
    vss_plates = plates.interacting(db.Region([rect(x - 0.01, y - 0.01, x + 0.01, y + 0.01) for x, y in dummies]))
    lower = db.Region()
    for layer in kit.raw["stack"]["layers"]:
        if layer in kit.raw["metals"] and layer != roles["strap"]:
            lower += flat_region(layout, cell, kit, layer)
    lower.merge()
    field = strap - lower

    # The parts of the drawing, by where they lie. Each part reaches a little past the strap's
    # edges, because an edge on a region's boundary counts as outside it.
    margin = 50
    spine = db.Region(db.Box(top_pin.left - margin, cell.bbox().bottom, top_pin.right + margin, cell.bbox().top))
    east = {row: db.Region(strap_band(kit, frame, row, row_east(frame, reach, row, columns), top_pin.left / 1000)
                           .enlarged(0, margin)) - spine for row, columns in rows.items()}
    top_row = max(rows)
    others = db.Region()
    for row in rows:
        if row != top_row:
            others += east[row]
    parts = {"top row's strap east of its last unit": east[top_row],
             "other rows' straps east of their last unit": others, "spine": spine,
             "straps over the rows": db.Region(cell.bbox()) - others - east[top_row] - spine}
    estimates = {}
    edges = strap.edges()
    for label, region in parts.items():
        over_plates = strap & vss_plates & region
        over_field = field & region
        plate_edge = (edges & (vss_plates & region)).length() / 1000
        field_edge = (edges & over_field.sized(1)).length() / 1000
        area_plates, area_field = over_plates.area() / 1e6, over_field.area() / 1e6
        estimate = (area_plates * coefficients["plate_area"] + plate_edge * coefficients["plate_edge"]
                    + area_field * coefficients["field_area"] + field_edge * coefficients["field_edge"]) / 1000
        estimates[label] = {"plate_area": area_plates, "plate_edge": plate_edge, "field_area": area_field,
                            "field_edge": field_edge, "fF": estimate}
    return estimates


def plate_estimate(kit, side, folder):
    """The sidewall coupling of each unit's top plate to the dummy or spare plate beside it, from the
    plates' size and spacing in the array as drawn."""
    roles = kit.raw["cap_array"]
    coefficients = MAGIC[kit.tag]
    groups = check_groups(proposed_groups(8))
    layout, cell = read_cell(folder, f"top_{kit.tag}_bare_units")
    placement, frame = layout_of(kit, groups, side)
    plates = flat_region(layout, cell, kit, roles["top"])
    x, y = frame.centre(frame.rows // 2, frame.columns // 2)
    plate = plates.interacting(db.Region(rect(x - 0.01, y - 0.01, x + 0.01, y + 0.01))).bbox()
    width, height = plate.width() / 1000, plate.height() / 1000
    gaps = {"x": snap(frame.pitch_x - width), "y": snap(frame.pitch_y - height)}

    occupied = {(row + 1, column + 1) for (row, column), group in placement.sites.items() if group}
    facing = {"x": 0, "y": 0}
    for row, columns in top_rows(groups, placement).items():
        for column in columns:
            facing["x"] += sum((row, column + step) not in occupied for step in (-1, 1))
            facing["y"] += sum((row + step, column) not in occupied for step in (-1, 1))
    per_um = {axis: coefficients["side_cap"] / (gap + coefficients["side_offset"]) for axis, gap in gaps.items()}
    estimate = (facing["x"] * height * per_um["x"] + facing["y"] * width * per_um["y"]) / 1000
    return {"width": width, "height": height, "gaps": gaps, "facing": facing, "per_um": per_um, "fF": estimate}


def route_estimate(kit, folder):
    """TOP's top-metal route in the block outside the array, taken as over bare field: its area and
    outline west of the spine's exit, towards the control cell, and east of it, to the block's edge."""
    layout, cell = read_cell(folder, f"top_{kit.tag}_dac8")
    metal = kit.raw["dac"]["top"]
    shapes = db.Region(cell.shapes(layout.layer(*kit.layer(metal)))).merged()
    route = shapes.interacting(db.Region(labelled_pin(cell, kit, metal, TOP)[0]))
    instance = next(instance for instance in cell.each_inst() if instance.cell.name == ARRAY)
    route -= db.Region(instance.bbox())
    exit_box = labelled_pin(instance.cell, kit, kit.raw["cap_array"]["strap"], TOP)[0].transformed(instance.trans)
    extent = cell.bbox()
    coefficients = MAGIC[kit.tag]
    parts = {}
    for label, box in (("west of the spine's exit", db.Box(extent.left, extent.bottom, exit_box.left, extent.top)),
                       ("the exit and east of it", db.Box(exit_box.left, extent.bottom, extent.right, extent.top))):
        part = route & db.Region(box)
        area, outline = part.area() / 1e6, part.perimeter() / 1000
        parts[label] = {"area": area, "outline": outline,
                        "fF": (area * coefficients["field_area"] + outline * coefficients["field_edge"]) / 1000}
    return parts


# summary

def variant_table(variants, figures, c0):
    lines = ["| Variant | What is drawn | TOP to VSS, fF | TOP to VSS, C0 | TOP to bottom plates, fF | "
             "TOP to other nets, fF | between TOP's pieces, fF |",
             "|---|---|---|---|---|---|---|"]
    for variant in variants:
        found = figures[variant.name]
        plates = sum(c for net, c in found["others"].items() if net.startswith("BOT_"))
        rest = sorted(((net, c) for net, c in found["others"].items() if not net.startswith("BOT_") and c >= 0.01),
                      key=lambda item: -item[1])
        named = ", ".join(f"{net} {c:.2f}" for net, c in rest) or "-"
        lines.append(f"| {variant.name} | {variant.about} | {found['vss']:.2f} | {found['vss'] / c0:.3f} | "
                     f"{plates:.2f} | {named} | {found['inside']:.2f} |")
    return lines


def pieces(variants, figures):
    """TOP to VSS of each piece in the variants that split TOP, and a grid of the bare units."""
    lines = []
    for variant in variants:
        found = figures[variant.name]
        if variant.name == "bare_units":
            grid = {tuple(int(part) for part in net[5:].split("_")): c for net, c in found["by_net"].items()}
            lines += ["", f"{variant.cell}: TOP to VSS of each unit's top plate, fF, north row first"]
            top = max(row for row, _ in grid)
            width = max(column for _, column in grid)
            for row in range(top, 0, -1):
                lines.append("    " + " ".join(f"{grid[(row, column)]:5.2f}" if (row, column) in grid else "   --"
                                               for column in range(1, width + 1)))
        elif len(variant.top_nets) > 1:
            listed = ", ".join(f"{net} {c:.2f}" for net, c in sorted(found["by_net"].items(), key=_row_order))
            lines += ["", f"{variant.cell}: TOP to VSS of each piece, fF: {listed}"]
    return lines


def _row_order(item):
    net = item[0]
    return (0, 0) if net == TOP else (1, int(net.removeprefix("TOP_R")))


def attribution(figures, straps, routes, plates):
    """TOP to VSS of each part of the layout, as differences between variants, beside the hand figures."""
    top_row = max(int(net.removeprefix("TOP_R")) for net in figures["bare_rows"]["by_net"])
    row_net = f"TOP_R{top_row}"
    vss = {name: found["vss"] for name, found in figures.items()}
    units = vss["bare_units"]
    rows = vss["bare_rows"] - units
    top_east = piece_vss(figures, "no_spine", row_net) - piece_vss(figures, "bare_rows", row_net)
    other_east = vss["no_spine"] - vss["bare_rows"] - top_east
    spine = vss["array"] - vss["no_spine"]
    route = vss["dac8"] - vss["array"] - vss["dac8_ctrl"]
    parts = [
        ("unit top plates", "bare_units", units, None),
        ("the same, units beside a dummy or spare, less an inner unit's figure each",
         "bare_units, less its median unit for every unit", units - len(figures["bare_units"]["by_net"])
         * _median(figures["bare_units"]["by_net"].values()), plates["fF"]),
        ("straps over the rows", "bare_rows - bare_units", rows, straps["straps over the rows"]["fF"]),
        ("top row's strap east of its last unit", f"{row_net} of no_spine - bare_rows", top_east,
         straps["top row's strap east of its last unit"]["fF"]),
        ("other rows' straps east of their last unit", "no_spine - bare_rows, less the top row", other_east,
         straps["other rows' straps east of their last unit"]["fF"]),
        ("spine", "array - no_spine", spine, straps["spine"]["fF"]),
        ("all straps east of their last unit, the other way round", "array - no_dummy_straps",
         vss["array"] - vss["no_dummy_straps"], None),
        ("spine, the other way round", "TOP of no_dummy_straps", piece_vss(figures, "no_dummy_straps", TOP), None),
        ("array", "array", vss["array"], None),
        ("route from the spine to the control cell and the east edge", "dac8 - array - dac8_ctrl", route,
         sum(found["fF"] for found in routes.values())),
        ("control cell", "dac8_ctrl", vss["dac8_ctrl"], None),
        ("block", "dac8", vss["dac8"], None)]
    return parts


def _median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def start(prog, runs, argv):
    """The kit of a study run, the block's unit side and the run folder."""
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("kit", help="sky130A or ihp-sg13g2")
    args = parser.parse_args(argv)
    kit = load_kit(args.kit)
    folder = runs / kit.tag
    folder.mkdir(parents=True, exist_ok=True)
    return kit, sizes(kit)["unit_side_um"], folder


def write_unit_probe(kit, side, folder, unit):
    """The unit alone and the deck that measures its capacitance, for C0."""
    (folder / f"{unit}.spice").write_text(render_mim_unit(kit, side, name=unit))
    (folder / "unitcap.sp").write_text(UNIT_DECK.format(cell=unit))


def main(argv=None):
    kit, side, folder = start("python studies/top_parasitic.py", RUNS, argv)

    # views of the variants, the block and the two probes
    arrays = write_array_views(kit, folder, side)
    blocks = write_block_views(kit, folder)
    unit, reset = f"top_{kit.tag}_unit", f"top_{kit.tag}_reset"
    write_unit_probe(kit, side, folder, unit)
    (folder / "resetcap.sp").write_text(RESET_DECK.format(cell=reset, half_vdd=TT_VDD[kit.tag] / 2))
    config = write_config(kit, folder, [variant.cell for variant in arrays + blocks], [unit, reset])

    # extraction, one cell at a time
    figures = {}
    for variant in arrays + blocks:
        figures[variant.name] = top_figures(extract(config, variant.cell, folder), variant.top_nets)

    # the unit and TOP's reset device from their models
    words = reset_device(figures["dac8"])
    (folder / f"{reset}.spice").write_text(reset_schematic(words, reset))
    c0 = sim(config, "unitcap", folder)["c_ff"]
    device = sim(config, "resetcap", folder)

    array, block, control = (figures[name]["vss"] for name in ("array", "dac8", "dac8_ctrl"))
    lines = [f"top_parasitic on {kit.name}, {source_state()}, unit {side:g} um, C0 at tt {c0:.2f} fF "
             f"(the unit's model)", ""]
    lines += variant_table(arrays + blocks, figures, c0)
    lines += pieces(arrays, figures)
    lines += ["", "The block's TOP to VSS in wiring capacitors, fF",
              f"    array cell alone {array:.2f}",
              f"    control cell alone {control:.2f}",
              f"    the rest, the route from the spine to the control cell and the east edge {block - array - control:.2f}",
              f"    block {block:.2f}",
              "TOP's reset device from its model, gate off, fF at TOP = 0 V and at VDD/2",
              f"    to VSS {device['c_vss_ff']:.3f} and {device['c_vss_half_ff']:.3f}, to RST {device['c_rst_ff']:.3f} "
              f"and {device['c_rst_half_ff']:.3f}",
              f"    extracted as {' '.join(words)}"]

    straps = strap_estimate(kit, side, folder)
    routes = route_estimate(kit, folder)
    plates = plate_estimate(kit, side, folder)
    lines += ["", "Hand estimate with Magic's coefficients " + ", ".join(f"{key} {number}" for key, number in
                                                                       MAGIC[kit.tag].items())]
    for label, found in straps.items():
        lines.append(f"    {label}: {found['plate_area']:.1f} um2 and {found['plate_edge']:.1f} um of edge over VSS "
                     f"top plates, {found['field_area']:.1f} um2 and {found['field_edge']:.1f} um of edge over field, "
                     f"{found['fF']:.2f} fF")
    for label, found in routes.items():
        lines.append(f"    the block's route outside the array, {label}: {found['area']:.1f} um2 and "
                     f"{found['outline']:.1f} um of outline over field, {found['fF']:.2f} fF")

    lines.append(f"    unit top plates beside a dummy or spare: plates {plates['width']:g} x {plates['height']:g} um, "
                 f"{plates['facing']['x']} sides across {plates['gaps']['x']:g} um and {plates['facing']['y']} across "
                 f"{plates['gaps']['y']:g} um at {plates['per_um']['x']:.1f} and {plates['per_um']['y']:.1f} aF/um, "
                 f"{plates['fF']:.2f} fF")

    lines += ["", "| Part | How it is measured | Extracted, fF | Hand estimate, fF |", "|---|---|---|---|"]
    for label, how, extracted, hand in attribution(figures, straps, routes, plates):
        lines.append(f"| {label} | {how} | {extracted:.2f} | {'-' if hand is None else f'{hand:.2f}'} |")

    lines.append("")
    for variant in arrays + blocks:
        found = figures[variant.name]
        devices = ", ".join(f"{len(each)} {model}" for model, each in sorted(found["devices"].items()))
        on_top, to_vss = mim_on_top(kit, found)
        lines.append(f"{variant.cell}: {found['capacitors']} wiring capacitors, devices {devices}; "
                     f"{on_top} MIM devices on TOP, {to_vss} of them to VSS")
    text = "\n".join(lines)
    (folder / "summary.md").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    try:
        raise SystemExit(main())
    except StudyError as error:
        sys.exit(f"error: {error}")
