import os

import klayout.db as db

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


def read_layout(path):
    """A GDS file read by KLayout. A missing, empty or unreadable file is an error."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path}: the file is empty")
    with open(path, "rb") as handle:
        start = handle.read(4)
    if start != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file (no GDSII header record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: not a layout KLayout can read ({str(error).splitlines()[0]})")
    return layout
