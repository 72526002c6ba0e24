"""Command line front end: python3 -m measure bench BENCH | model | sweeps RUNS RESULTS"""

import argparse
import os
import pathlib
import sys

from .benches import BENCHES
from .figures import MeasureError
from .model import characterise
from . import sweeps
from .raw import RawFileError


def main(argv=None):
    args = _parser().parse_args(argv)
    if args.command == "sweeps":
        return _sweeps(args)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        if args.command == "bench":
            figures = BENCHES[args.bench](pathlib.Path(folder))
        else:
            figures = characterise(pathlib.Path.cwd(), pathlib.Path(folder).resolve(),
                                   _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"))
    except (RawFileError, MeasureError) as error:
        print(f"measure {args.command}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m measure",
        description="Figures of one coopif testbench from the raw files of its run, "
                    "printed as 'name = value'.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("bench", help="every figure of one testbench")
    command.add_argument("bench", choices=sorted(BENCHES))
    command.add_argument("--dir", metavar="FOLDER", help="run folder (default: $SIGNOFF_DIR)")
    command = commands.add_parser(
        "model", help="fit the Verilog-A model to the block runs of one corner and compare it "
                      "with the transistors (a signoff command testbench)")
    command.add_argument("--dir", metavar="FOLDER", help="run folder (default: $SIGNOFF_DIR)")
    command = commands.add_parser(
        "sweeps", help="HD3 against amplitude and integrated noise from the fitted model of "
                       "each corner")
    command.add_argument("runs", help="folder of the model testbench's corner runs")
    command.add_argument("results", help="JSON file for the results")
    return parser


def _sweeps(args):
    try:
        results = sweeps.run(pathlib.Path.cwd(), pathlib.Path(args.runs).resolve())
    except (RawFileError, MeasureError) as error:
        print(f"measure sweeps: {error}", file=sys.stderr)
        return 1
    sweeps.write(results, args.results)
    failed = [corner for corner, result in results.items() if "error" in result]
    for corner in failed:
        print(f"measure sweeps: {corner}: {results[corner]['error']}", file=sys.stderr)
    print(f"sweeps of {len(results)} corners written to {args.results}"
          + (f", {len(failed)} failed" if failed else ""))
    return 1 if failed else 0


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: the model runs as a signoff command testbench")
    return value


if __name__ == "__main__":
    sys.exit(main())
