"""SG13G2 layers and the drawing helpers that every group of the core uses."""

import hashlib
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "layout" / "devices"

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "Vmim": (129, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
PIN_DATATYPE, LABEL_DATATYPE = 2, 25

_cells = {}


def device(library, pcell, **params):
    """The kit's PCell drawn once for these parameters, as a cell of library.

    Each distinct device is drawn by its own $PYTHON_EXE process, one at a time,
    and kept under build/layout/devices.
    """
    words = [f"{name}={params[name]}" for name in sorted(params)]
    key = pcell + "_" + hashlib.sha1(" ".join(words).encode()).hexdigest()[:10]
    if key in _cells:
        return _cells[key]

    DEVICES.mkdir(parents=True, exist_ok=True)
    path = DEVICES / f"{key}.gds"
    if not path.exists():
        # Written under another name and moved, so that a parallel build never reads half a file
        python = os.environ.get("PYTHON_EXE", "python3")
        partial = path.with_name(f"{key}-{os.getpid()}.gds")
        subprocess.run([python, str(ROOT / "layout" / "pcell.py"), str(partial), pcell, *words], check=True)
        os.replace(partial, path)
    cell = gdstk.read_gds(str(path)).top_level()[0]
    cell.name = key
    library.add(cell)
    _cells[key] = cell
    return cell


def place(parent, cell, x=0.0, y=0.0, rotation=0.0, mirror=False):
    """A reference to cell at (x, y); mirror flips it about the x axis before the rotation."""
    parent.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=mirror))


def rect(parent, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    parent.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                               layer=number, datatype=datatype))


def via(parent, library, x, y, bottom, top, columns=1, rows=1):
    """The kit's via stack from bottom to top, centred on (x, y)."""
    stack = device(library, "via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
    place(parent, stack, x, y)


METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def padded_via(parent, library, x, y, bottom, top, size=1, pad=0.6):
    """The kit's via stack between two metals in either order, with a square pad on
    the Metal3 and Metal4 that it passes, which the stack alone leaves under minimum area."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    via(parent, library, x, y, METALS[low], METALS[high], columns=size, rows=size)
    for layer in METALS[low + 1:high]:
        if layer in ("Metal3", "Metal4"):
            rect(parent, layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def packed(items, width, gap):
    """Near and far edge of each item laid side by side from 0, and the far edge of
    the last; gap(before, item) is the space between two neighbours."""
    edges, position = [], 0.0
    for index, item in enumerate(items):
        if index > 0:
            position += gap(items[index - 1], item)
        edges.append((position, position + width(item)))
        position += width(item)
    return edges, position


def pin(parent, layer, name, x0, y0, x1, y1):
    """A port: the pin shape and its label on the metal's own datatypes.

    Drawn metal must cover the pin shape, so the metal is drawn here too.
    """
    rect(parent, layer, x0, y0, x1, y1)
    number, _ = LAYER[layer]
    parent.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                               layer=number, datatype=PIN_DATATYPE))
    parent.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=LABEL_DATATYPE))
