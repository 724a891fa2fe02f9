"""Write every primitive of a kit, at its default sizes and at the ends of its sizes: GDS through klayout.db,
SPICE from the templates.

    python -m gilcap.build gds KIT OUT_DIR
    python -m gilcap.build spice KIT OUT_DIR
"""

import argparse
import sys
from pathlib import Path

from .dac.schematic import SchematicError, render_dac
from .folders import FolderError, output_folder, writing
from .kits import KitError, load_kit
from .layout import (LayoutError, gilcap_cap_array, gilcap_diffpair, gilcap_driver, gilcap_guard_ring,
                     gilcap_mim_unit, gilcap_mirror, gilcap_switch)
from .layout.cap_array import array_minimum_side
from .layout.dac import gilcap_dac
from .layout.mim import minimum_side
from .layout.placement import proposed_groups
from .netlist import (render_cap_array, render_diffpair, render_driver, render_guard_ring, render_mim_unit,
                      render_mirror, render_switch)


# the ends of the block's range, besides gilcap_dac8 in its own configuration
BLOCK_ENDS = (4, 10)


def primitives(kit):
    """The primitive library of a kit at its default sizes: (cell, layout maker, schematic maker)."""
    side = kit.primitives["mim_side_um"]
    switch = kit.primitives["switch"]
    args = (switch["wn"], switch["wp"], switch["l"], switch["fingers"])
    ring = (kit.primitives["guard_ring"]["width"], kit.primitives["guard_ring"]["height"])
    groups = proposed_groups(kit.primitives["cap_array"]["bits"])
    pair = kit.primitives["diffpair"]
    pair = (pair["w"], pair["l"], pair["fingers"])
    mirror = kit.primitives["mirror"]
    mirror = (mirror["w"], mirror["l"], mirror["ratio"], mirror["fingers"])
    driver = kit.primitives["driver"]
    driver = (driver["wn"], driver["wp"], driver["wl"], driver["l"], driver["fingers"])
    return [
        ("gilcap_mim_unit", lambda: gilcap_mim_unit(kit, side), lambda: render_mim_unit(kit, side)),
        ("gilcap_switch", lambda: gilcap_switch(kit, *args), lambda: render_switch(kit, *args)),
        ("gilcap_guard_ring", lambda: gilcap_guard_ring(kit, *ring, "p"), lambda: render_guard_ring(kit, "p")),
        ("gilcap_guard_ring_n", lambda: gilcap_guard_ring(kit, *ring, "n"), lambda: render_guard_ring(kit, "n")),
        ("gilcap_cap_array", lambda: gilcap_cap_array(kit, groups, unit=side),
         lambda: render_cap_array(kit, groups, "common_centroid", side)),
        ("gilcap_diffpair", lambda: gilcap_diffpair(kit, *pair), lambda: render_diffpair(kit, *pair)),
        ("gilcap_mirror", lambda: gilcap_mirror(kit, *mirror), lambda: render_mirror(kit, *mirror)),
        ("gilcap_driver", lambda: gilcap_driver(kit, *driver), lambda: render_driver(kit, *driver)),
    ]


def sizes(kit):
    """The primitives at the ends of the sizes that the DAC and the sizing may use, each under a name
    of its own: (cell, layout maker, schematic maker)."""
    least = minimum_side(kit)
    switch = kit.switch
    small = (switch["w_min"], switch["w_min"], switch["l_min"], 1)
    large = (16.0, 32.0, kit.primitives["switch"]["l"], 8)
    nmos = kit.raw["nmos"]
    pair_small = (4 * nmos["w_min"], nmos["l_min"], 4)
    pair_large = (128.0, 4.0, 16)
    mirror_small = (4 * nmos["w_min"], nmos["l_min"], 1, 4)
    mirror_large = (8.0, nmos["l_max"], 4, 4)
    groups = proposed_groups(kit.primitives["cap_array"]["bits"])
    unit = array_minimum_side(kit)

    # the driver of the 256-unit group of a 10-bit array carries four times the 64-unit group's load
    driver = kit.primitives["driver"]
    driver_small = (switch["w_min"], switch["w_min"], switch["inverter_wn"], switch["l_min"], 1)
    driver_large = (4 * driver["wn"], 4 * driver["wp"], 4 * driver["wl"], driver["l"], 4 * driver["fingers"])

    # the widest finger that each generator accepts, on two fingers
    finger = switch["w_max"]
    switch_widest = (2 * finger, 2 * finger, kit.primitives["switch"]["l"], 2)
    driver_widest = (2 * finger, 2 * finger, 2 * finger, driver["l"], 2)
    pair_widest = (4 * nmos["w_max"], kit.primitives["diffpair"]["l"], 4)
    mirror_widest = (2 * nmos["w_max"], kit.primitives["mirror"]["l"], 2, 2)

    def named(maker, render, args, name):
        return name, lambda: maker(kit, *args, name=name), lambda: render(kit, *args, name=name)

    return [
        named(gilcap_mim_unit, render_mim_unit, (least,), "gilcap_mim_unit_min"),
        named(gilcap_mim_unit, render_mim_unit, (12.0,), "gilcap_mim_unit_12"),
        named(gilcap_switch, render_switch, small, "gilcap_switch_min"),
        named(gilcap_switch, render_switch, large, "gilcap_switch_16_32"),
        named(gilcap_switch, render_switch, switch_widest, "gilcap_switch_widest"),
        named(gilcap_diffpair, render_diffpair, pair_small, "gilcap_diffpair_min"),
        named(gilcap_diffpair, render_diffpair, pair_large, "gilcap_diffpair_128"),
        named(gilcap_diffpair, render_diffpair, pair_widest, "gilcap_diffpair_widest"),
        named(gilcap_mirror, render_mirror, mirror_small, "gilcap_mirror_min"),
        named(gilcap_mirror, render_mirror, mirror_large, "gilcap_mirror_ratio_4"),
        named(gilcap_mirror, render_mirror, mirror_widest, "gilcap_mirror_widest"),
        named(gilcap_driver, render_driver, driver_small, "gilcap_driver_min"),
        named(gilcap_driver, render_driver, driver_large, "gilcap_driver_256"),
        named(gilcap_driver, render_driver, driver_widest, "gilcap_driver_widest"),
        ("gilcap_cap_array_min", lambda: gilcap_cap_array(kit, groups, unit=unit, name="gilcap_cap_array_min"),
         lambda: render_cap_array(kit, groups, "common_centroid", unit, name="gilcap_cap_array_min")),
    ] + [block(kit, bits) for bits in BLOCK_ENDS]


def block(kit, bits):
    """The whole DAC at a resolution of its range, with its sub-cells."""
    name = f"gilcap_dac{bits}"
    return name, lambda: gilcap_dac(kit, bits, name=name).cell, lambda: render_dac(kit, bits, name)


def cells(kit):
    return primitives(kit) + sizes(kit)


def write_gds(kit, out):
    out = output_folder(out)
    for name, draw, _ in cells(kit):
        cell = draw()
        with writing(out / f"{name}.gds") as path:
            cell.layout().write(str(path))
        print(f"wrote {path}")


def write_spice(kit, out):
    out = output_folder(out)
    for name, _, schematic in cells(kit):
        with writing(out / f"{name}.spice") as path:
            path.write_text(schematic())
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilcap.build")
    parser.add_argument("view", choices=("gds", "spice"))
    parser.add_argument("kit")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        if args.view == "gds":
            write_gds(kit, args.out)
        else:
            write_spice(kit, args.out)
    except (KitError, LayoutError, SchematicError, FolderError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
