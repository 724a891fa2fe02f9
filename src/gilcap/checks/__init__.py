"""Checks that judge the views the project writes."""

from pathlib import Path

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


def read_gds(path, error):
    """The layout of a GDS file; a missing, headerless or unreadable file raises `error`."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise error(f"{path}: not a GDS file (no GDSII header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as message:
        raise error(f"{path}: unreadable GDS ({message})") from None
    return layout
