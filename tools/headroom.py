"""Writes the operating-point table of the headroom testbench into the design notes."""

import pathlib
import re
import sys

from notes import list_table, replace_block

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RANGES = ("fast", "slow")
QUANTITIES = (
    ("vocm", "Vocm (V)"),
    ("vrep", "Vrep (V)"),
    ("vsgp", "PMOS Vsg (V)"),
    ("tail_vds", "Tail Vds (V)"),
    ("margin_tail", "Tail margin (V)"),
    ("margin_input_pmos", "Input PMOS margin (V)"),
    ("margin_input_nmos", "Input NMOS margin (V)"),
    ("margin_output_nmos", "Output NMOS margin (V)"),
    ("margin_output_pmos", "Output PMOS margin (V)"),
    ("margin_cmfb_source", "CMFB source margin (V)"),
    ("high_sink", "High sink (uA)"),
    ("low_sink", "Low sink (uA)"),
    ("tail", "Tail (uA)"),
    ("tail_diode", "Tail diode (uA)"),
    ("output_pmos", "Output PMOS, each side (uA)"),
    ("output_nmos", "Output NMOS, each side (uA)"),
    ("cmfb_pair", "Error pair (uA)"),
    ("offset", "Error-pair offset on x (uA)"),
    ("master", "PMOS master (uA)"),
    ("replica", "Replica (uA)"),
    ("bleed", "Bleed (uA)"),
    ("output_bias", "Output-bias diode (uA)"),
    ("supply", "Supply, iref included (uA)"),
)
VOLTAGES = {key for key, title in QUANTITIES if title.endswith("(V)")}
START = ".. headroom table, written by make headroom"
END = ".. end of headroom table"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def figures(log):
    if not log.is_file():
        sys.exit(f"headroom: {log} is missing; did the headroom testbench run?")
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def table(folder):
    values = {corner: figures(folder / "spec" / "headroom" / corner / "run.log") for corner in CORNERS}
    header = ["Quantity"] + [f"{corner} {span}" for corner in CORNERS for span in RANGES]
    rows = []
    for key, title in QUANTITIES:
        cells = [title]
        for corner in CORNERS:
            for span in RANGES:
                name = f"{key}_{span}_{'v' if key in VOLTAGES else 'ua'}"
                if name not in values[corner]:
                    sys.exit(f"headroom: {name} not printed at {corner}")
                cells.append(f"{values[corner][name]:.3f}")
        rows.append(cells)

    return list_table(header, rows)


def main(folder, notes):
    replace_block(notes, START, END, table(pathlib.Path(folder)), "headroom")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: headroom.py RUN_FOLDER NOTES")
    main(*sys.argv[1:])
