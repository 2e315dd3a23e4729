"""Flat layers of a GDS top cell for the project's own rule scripts."""

import os
import re
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class LayoutError(RuntimeError):
    pass


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def netlist_cells(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayoutError(f"{path}: unreadable netlist ({error})") from None
    names = {name.lower() for name in SUBCKT.findall(text)}
    if not names:
        raise LayoutError(f"{path}: no subcircuit in the netlist")
    return names


def load(path, required, optional=(), netlist=None):
    """Merged regions of the top cell by layer name; every required layer must hold a shape.

    Under the sign-off, the top cell must be a subcircuit of $SIGNOFF_NETLIST, so a stale or
    foreign GDS is refused.
    """
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, one expected")
    if netlist and tops[0].name.lower() not in netlist_cells(netlist):
        raise LayoutError(f"{path}: top cell {tops[0].name} is not a subcircuit of {netlist}")
    regions = {}
    for name in list(required) + list(optional):
        index = layout.find_layer(*LAYERS[name])
        region = db.Region() if index is None else db.Region(tops[0].begin_shapes_rec(index))
        if name in required and region.is_empty():
            raise LayoutError(f"{path}: layer {name} {LAYERS[name][0]}/{LAYERS[name][1]} is missing")
        regions[name] = region.merged()
    return layout.dbu, regions
