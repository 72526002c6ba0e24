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


def pin(parent, layer, name, x0, y0, x1, y1):
    """A port: the pin shape and its label on the metal's own datatypes.

    Drawn metal must cover the pin shape, so the metal is drawn here too.
    """
    rect(parent, layer, x0, y0, x1, y1)
    number, _ = LAYER[layer]
    parent.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                               layer=number, datatype=PIN_DATATYPE))
    parent.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=LABEL_DATATYPE))
