"""Views of gilcap_dac8: python -m gilcap.dac.block KIT OUT writes OUT/spice and, where drawn, OUT/gds."""

import argparse
import sys
from pathlib import Path

from ..folders import FolderError, output_folder, writing
from ..kits import KitError, load_kit
from ..layout.common import LayoutError
from ..layout.dac import CELL, DRAWN, gilcap_dac
from .schematic import SchematicError, render_dac


def write_views(kit, out):
    """The netlist and, for a kit with a drawing of the block, the GDS with every sub-cell. Returns
    a line for each view: the file written, or why none was."""
    try:
        text = render_dac(kit, 8, CELL)
    except SchematicError as error:
        return [f"{CELL} on {kit.name}: {error}, so neither its netlist nor its GDS is written"]
    out = output_folder(out)
    lines = []
    spice = output_folder(out / "spice") / f"{CELL}.spice"
    with writing(spice):
        spice.write_text(text)
    lines.append(f"wrote {spice}")

    if kit.tag not in DRAWN:
        lines.append(f"{CELL} on {kit.name}: the block has no layout on this kit yet, so no GDS is written")
        return lines
    drawn = gilcap_dac(kit, 8, name=CELL)
    gds = output_folder(out / "gds") / f"{CELL}.gds"
    with writing(gds):
        drawn.cell.layout().write(str(gds))
    lines.append(f"wrote {gds}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gilcap.dac.block")
    parser.add_argument("kit")
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)
    try:
        lines = write_views(load_kit(args.kit), args.out)
    except (KitError, LayoutError, FolderError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
