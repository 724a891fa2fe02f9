"""Write every primitive of a kit: GDS through klayout.db, SPICE from the templates.

    python -m gilcap.build gds KIT OUT_DIR
    python -m gilcap.build spice KIT OUT_DIR
"""

import argparse
import sys
from pathlib import Path

from .kits import KitError, load_kit
from .layout import (LayoutError, gilcap_cap_array, gilcap_diffpair, gilcap_guard_ring, gilcap_mim_unit,
                     gilcap_mirror, gilcap_switch)
from .layout.placement import proposed_groups
from .netlist import (render_cap_array, render_diffpair, render_guard_ring, render_mim_unit, render_mirror,
                      render_switch)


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
    return [
        ("gilcap_mim_unit", lambda: gilcap_mim_unit(kit, side), lambda: render_mim_unit(kit, side)),
        ("gilcap_switch", lambda: gilcap_switch(kit, *args), lambda: render_switch(kit, *args)),
        ("gilcap_guard_ring", lambda: gilcap_guard_ring(kit, *ring, "p"), lambda: render_guard_ring(kit, "p")),
        ("gilcap_guard_ring_n", lambda: gilcap_guard_ring(kit, *ring, "n"), lambda: render_guard_ring(kit, "n")),
        ("gilcap_cap_array", lambda: gilcap_cap_array(kit, groups, unit=side),
         lambda: render_cap_array(kit, groups, "common_centroid", side)),
        ("gilcap_diffpair", lambda: gilcap_diffpair(kit, *pair), lambda: render_diffpair(kit, *pair)),
        ("gilcap_mirror", lambda: gilcap_mirror(kit, *mirror), lambda: render_mirror(kit, *mirror)),
    ]


def write_gds(kit, out):
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, _ in primitives(kit):
        cell = draw()
        cell.layout().write(str(out / f"{name}.gds"))
        print(f"wrote {out / name}.gds")


def write_spice(kit, out):
    out.mkdir(parents=True, exist_ok=True)
    for name, _, schematic in primitives(kit):
        (out / f"{name}.spice").write_text(schematic())
        print(f"wrote {out / name}.spice")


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
    except (KitError, LayoutError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
