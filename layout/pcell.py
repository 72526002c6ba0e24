"""Draws one device from the SG13G2 KLayout PCells into a GDS file of its own.

usage: $PYTHON_EXE layout/pcell.py OUT.gds PCELL NAME=VALUE ...
"""
import os
import shutil
import sys
import tempfile

import klayout.db

# The kit's PCell code imports pya, which the standalone module stands in for
sys.modules["pya"] = klayout.db

# The kit writes preprocessed modules under fixed names in the temporary folder
# and deletes them after import, so two of these processes at once (two builds
# on one machine) broke each other. Each process gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="pcell-")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev


def value(text):
    return int(text) if text.isdigit() else text


def main(out, pcell, *pairs):
    params = {name: value(text) for name, text in (pair.split("=", 1) for pair in pairs)}
    layout = klayout.db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", params)
    if device is None:
        sys.exit(f"pcell: the kit has no PCell {pcell}")
    top = layout.create_cell(os.path.splitext(os.path.basename(out))[0])
    top.insert(klayout.db.CellInstArray(device.cell_index(), klayout.db.Trans()))
    top.flatten(True)
    layout.write(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip())
    try:
        main(*sys.argv[1:])
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
