"""Parameters of the Verilog-A model from block simulations, and the model against the transistors."""

import json
import math
import os
import pathlib
import string
import subprocess

import numpy as np

from . import benches
from .figures import MeasureError
from .fit import (core_noise, fit_series_rc, fit_cubic, fit_network, fit_noise,
                  fit_open_loop, loop_crossover)
from .raw import read_raw

RANGES = ("fast", "slow")
OSDI = "build/model/coopif.osdi"
DECKS = "benches/model"

# Fit windows: the core's poles up to three times the loop's crossover, the noise
# over each range's band (Hz), the band-limit capacitance about each band
# edge (Hz)
GAIN_FIT_TOP = 3.0
NOISE_BAND_HZ = {"fast": (1e3, 3e6), "slow": (1e3, 1e6)}
NETWORK_BAND_HZ = {"fast": (1e6, 10e6), "slow": (100e3, 1e6)}

# The cubic term is fitted over this differential output swing (V peak)
SWING_FIT_V = 0.5

# Agreement of the network's resistors between the two range runs
RESISTOR_TOLERANCE = 0.01


def run_deck(template, folder, values):
    """Fill a deck template, run it in ngspice (one thread), fail on an error."""
    text = string.Template(pathlib.Path(template).read_text()).safe_substitute(values)
    deck = folder / pathlib.Path(template).name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                stdout=stream, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines()
              if line.lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{deck.name}: ngspice failed ({reason}); see {log}")


def fit_parameters(folder):
    """Model parameters from the core and network runs in folder."""
    parameters = {}
    resistors = []
    for span in RANGES:
        feedback = read_raw(folder / f"feedback_{span}.raw").only("frequency")
        inputs = read_raw(folder / f"input_{span}.raw").only("frequency")
        rin, rf, capacitance = fit_network(feedback.scale.real, current(feedback, "admittance"),
                                           current(inputs, "admittance"), NETWORK_BAND_HZ[span])
        parameters[f"cf_{span}"] = capacitance
        resistors.append((rin, rf))

        op = read_raw(folder / f"op_{span}.raw")[0]
        parameters[f"vocm_{span}"] = float(op["vocm"].real[0])
        parameters[f"idd_{span}"] = float(current(op, "idd").real[0])

        ac = read_raw(folder / f"ac_{span}.raw").only("frequency")
        freq, gain = ac.scale.real, ac["out"] / ac["core"]
        input_admittance = current(ac, "input") / (ac["core"] / 2)
        crossover = loop_crossover(freq, gain, rin / (rin + rf))
        rcin, cin = fit_series_rc(freq, input_admittance, crossover)
        parameters.update({f"rcin_{span}": rcin, f"cin_{span}": cin})

        feedback_admittance = 1 / rf + 2j * math.pi * freq * capacitance
        loop_gain = gain * feedback_admittance / (1 / rin + feedback_admittance + input_admittance)
        a0, f1, f2, fz = fit_open_loop(freq, gain, 1 / np.abs(1 + loop_gain),
                                      GAIN_FIT_TOP * crossover)
        parameters.update({f"a0_{span}": a0, f"f1_{span}": f1, f"f2_{span}": f2, f"fz_{span}": fz})

        swing = read_raw(folder / f"swing_{span}.raw").only("v(v-sweep)")
        _, c3 = fit_cubic(swing["out"].real, swing["core"].real, SWING_FIT_V)
        parameters[f"c3_{span}"] = c3

        noise = read_raw(folder / f"noise_{span}.raw").only("frequency")
        freq, density = core_noise(noise)
        white, flicker = fit_noise(freq, density, *NOISE_BAND_HZ[span])
        parameters.update({f"sw_{span}": white, f"kf_{span}": flicker})

    (rin_fast, rf_fast), (rin_slow, rf_slow) = resistors
    for name, fast, slow in (("input", rin_fast, rin_slow), ("feedback", rf_fast, rf_slow)):
        if abs(fast - slow) > RESISTOR_TOLERANCE * fast:
            raise MeasureError(f"the {name} resistor reads {fast:.4g} and {slow:.4g} ohm "
                               "in the two ranges")
    parameters["rin"] = (rin_fast + rin_slow) / 2
    parameters["rf"] = (rf_fast + rf_slow) / 2
    return parameters


def current(plot, name):
    """A vector made from branch currents, which ngspice may write as i(NAME)."""
    return plot[name] if name in plot else plot[f"i({name})"]


def model_card(parameters):
    values = " ".join(f"{name}={value:.6g}" for name, value in sorted(parameters.items()))
    return f".model coopif_model coopif {values}\n"


def characterise(root, folder, header, netlist):
    """Block runs, fit and model run at one corner; the figures as (name, value)."""
    osdi = root / OSDI
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing: run make model")
    values = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": str(root)}
    run_deck(root / DECKS / "core.sp", folder, values)
    run_deck(root / DECKS / "network.sp", folder, values)

    parameters = fit_parameters(folder)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    card = folder / "model_card.spice"
    card.write_text(model_card(parameters))

    run_deck(root / DECKS / "behaviour.sp", folder,
             dict(values, OSDI=str(osdi), MODEL_CARD=str(card)))

    # The transistors' closed loop from core.sp, the model's from behaviour.sp
    transistors = dict(benches.ac(folder))
    model = dict(benches.ac(folder, "model_"))
    fast, slow = "bw_fast_mhz", "bw_slow_khz"
    return [
        ("bw_error_pct", 100 * abs(model[fast] - transistors[fast]) / transistors[fast]),
        (fast, model[fast]),
        (slow, model[slow]),
        ("transistor_bw_fast_mhz", transistors[fast]),
        ("transistor_bw_slow_khz", transistors[slow]),
        ("bw_slow_error_pct", 100 * abs(model[slow] - transistors[slow]) / transistors[slow]),
        ("a0_fast_db", 20 * math.log10(parameters["a0_fast"])),
        ("f1_fast_khz", parameters["f1_fast"] * 1e-3),
        ("f2_fast_mhz", parameters["f2_fast"] * 1e-6),
        ("a0_slow_db", 20 * math.log10(parameters["a0_slow"])),
        ("f1_slow_khz", parameters["f1_slow"] * 1e-3),
        ("f2_slow_mhz", parameters["f2_slow"] * 1e-6),
    ]
