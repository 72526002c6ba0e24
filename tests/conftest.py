import io
import os
import shutil
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def run_ngspice(deck, directory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=directory,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory


def irregular_time(stop, count, seed):
    """A transient's time axis: count steps of uneven length up to stop."""
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, count)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


@dataclass
class Result:
    returncode: int
    stdout: str
    stderr: str


def run_measure(*args, signoff_dir=None):
    """The command line run in this process, which saves a numpy import per call."""
    from measure.__main__ import main

    saved = os.environ.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        os.environ["SIGNOFF_DIR"] = str(signoff_dir)
    stdout, stderr = io.StringIO(), io.StringIO()
    try:
        with redirect_stdout(stdout), redirect_stderr(stderr):
            try:
                code = main([str(arg) for arg in args])
            except SystemExit as error:
                code = error.code
    finally:
        os.environ.pop("SIGNOFF_DIR", None)
        if saved is not None:
            os.environ["SIGNOFF_DIR"] = saved
    return Result(code, stdout.getvalue(), stderr.getvalue())


def run_measure_process(*args):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "measure", *map(str, args)], cwd=ROOT,
                            capture_output=True, text=True, env=environment, timeout=60)
    return Result(result.returncode, result.stdout, result.stderr)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    return run_ngspice("rc_ac.cir", tmp_path_factory.mktemp("rc"))


@pytest.fixture(scope="session")
def loop_raw(tmp_path_factory):
    return run_ngspice("loop_fd.cir", tmp_path_factory.mktemp("loop"))


@pytest.fixture(scope="session")
def ac_raw(tmp_path_factory):
    return run_ngspice("ac_rc.cir", tmp_path_factory.mktemp("ac"))


def write_raw(path, time, vectors):
    """An ngspice binary raw file with one real transient plot."""
    write_plot(path, "Transient Analysis", "time", time, vectors)


def write_ac_raw(path, freq, vectors):
    """An ngspice binary raw file with one complex AC plot."""
    write_plot(path, "AC Analysis", "frequency", freq, vectors)


def write_plot(path, plotname, scale, values, vectors):
    names = [scale] + list(vectors)
    complex_data = scale == "frequency"
    header = [
        "Title: test case",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(values)}",
        "Variables:",
    ]
    header += [f"\t{number}\t{name}\t{scale if number == 0 else 'voltage'}"
               for number, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([values] + [vectors[name] for name in vectors])
    data = data.astype("<c16" if complex_data else "<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())
