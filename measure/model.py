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
from .fit import (core_noise, fit_cubic, fit_gain_step, fit_network, fit_noise, fit_open_loop,
                  fit_series_rc, loop_crossover)
from .raw import read_raw

RANGES = ("fast", "slow")
GAINS = ("", "_low")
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

# Agreement of the network's parts between the runs of each range and gain
NETWORK_TOLERANCE = 0.01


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
    parameters = fit_network_runs(folder)
    rf = parameters["rf"]
    for suffix in GAINS:
        # Each input node sees the input path and, in differential mode, half the pad
        source = 1 / parameters["rin"]
        if suffix:
            source = 1 / (parameters["rin"] + parameters["rser"]) + 2 / parameters["rpad"]
        for span in RANGES:
            parameters.update(fit_core(folder, span + suffix, source, rf,
                                       parameters[f"cf_{span}"], NOISE_BAND_HZ[span]))
    return parameters


def fit_network_runs(folder):
    """The network's parameters from its admittances in each range and gain."""
    parameters = {}
    full, low = [], []
    for span in RANGES:
        freq, feedback, inputs = network_admittances(folder, span)
        rin, rf, capacitance = fit_network(freq, feedback, inputs, NETWORK_BAND_HZ[span])
        parameters[f"cf_{span}"] = capacitance
        full.append((rin, rf))

        freq, feedback, inputs = network_admittances(folder, f"{span}_low")
        pad = current(read_raw(folder / f"pad_{span}_low.raw").only("frequency"), "admittance")
        _, rf_low, capacitance_low = fit_network(freq, feedback, inputs, NETWORK_BAND_HZ[span])
        agree("feedback resistor", rf, rf_low, f"the {span} range's two gains")
        agree("band-limit capacitance", capacitance, capacitance_low,
              f"the {span} range's two gains")
        low.append(fit_gain_step(freq, inputs, pad, rin))

    for name, index, runs in (("input resistor", 0, full), ("feedback resistor", 1, full),
                              ("low-gain series resistor", 0, low), ("low-gain pad", 1, low)):
        agree(name, runs[0][index], runs[1][index], "the two ranges")
    parameters["rin"], parameters["rf"] = np.mean(full, axis=0).tolist()
    parameters["rser"], parameters["rpad"] = np.mean(low, axis=0).tolist()
    return parameters


def network_admittances(folder, key):
    feedback = read_raw(folder / f"feedback_{key}.raw").only("frequency")
    inputs = read_raw(folder / f"input_{key}.raw").only("frequency")
    return (feedback.scale.real, current(feedback, "admittance"),
            current(inputs, "admittance"))


def agree(name, first, second, runs):
    if abs(first - second) > NETWORK_TOLERANCE * abs(first):
        raise MeasureError(f"the {name} reads {first:.4g} and {second:.4g} in {runs}")


def fit_core(folder, key, source, rf, capacitance, noise_band):
    """Core parameters of one range and gain; source is the conductance at each input."""
    parameters = {}
    op = read_raw(folder / f"op_{key}.raw")[0]
    parameters[f"vocm_{key}"] = float(op["vocm"].real[0])
    parameters[f"idd_{key}"] = float(current(op, "idd").real[0])

    ac = read_raw(folder / f"ac_{key}.raw").only("frequency")
    freq, gain = ac.scale.real, ac["out"] / ac["core"]
    input_admittance = current(ac, "input") / (ac["core"] / 2)
    crossover = loop_crossover(freq, gain, (1 / rf) / (source + 1 / rf))
    rcin, cin = fit_series_rc(freq, input_admittance, crossover)
    parameters.update({f"rcin_{key}": rcin, f"cin_{key}": cin})

    feedback_admittance = 1 / rf + 2j * math.pi * freq * capacitance
    loop_gain = gain * feedback_admittance / (source + feedback_admittance + input_admittance)
    a0, f1, f2, fz = fit_open_loop(freq, gain, 1 / np.abs(1 + loop_gain),
                                  GAIN_FIT_TOP * crossover)
    parameters.update({f"a0_{key}": a0, f"f1_{key}": f1, f"f2_{key}": f2, f"fz_{key}": fz})

    halves = [read_raw(folder / f"swing_{key}_{half}.raw").only("v(v-sweep)") for half in ("down", "up")]
    _, c3 = fit_cubic(np.concatenate([half["out"].real for half in halves]),
                      np.concatenate([half["core"].real for half in halves]), SWING_FIT_V)
    parameters[f"c3_{key}"] = c3

    noise = read_raw(folder / f"noise_{key}.raw").only("frequency")
    freq, density = core_noise(noise)
    white, flicker = fit_noise(freq, density, *noise_band)
    parameters.update({f"sw_{key}": white, f"kf_{key}": flicker})
    return parameters


def current(plot, name):
    """A vector made from branch currents, which ngspice may write as i(NAME)."""
    return plot[name] if name in plot else plot[f"i({name})"]


def error_pct(model, transistors):
    return 100 * abs(model - transistors) / transistors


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

    # The transistors' closed loop from core.sp, the model's from behaviour.sp, each gain
    transistors = dict(benches.ac(folder))
    model = dict(benches.ac(folder, "model_"))
    transistors_low = dict(benches.ac(folder, suffix="_low"))
    model_low = dict(benches.ac(folder, "model_", "_low"))
    fast, slow = "bw_fast_mhz", "bw_slow_khz"
    return [
        ("bw_error_pct", error_pct(model[fast], transistors[fast])),
        (fast, model[fast]),
        (slow, model[slow]),
        ("transistor_bw_fast_mhz", transistors[fast]),
        ("transistor_bw_slow_khz", transistors[slow]),
        ("bw_slow_error_pct", error_pct(model[slow], transistors[slow])),
        ("bw_low_error_pct", error_pct(model_low[fast], transistors_low[fast])),
        ("bw_fast_low_mhz", model_low[fast]),
        ("bw_slow_low_khz", model_low[slow]),
        ("transistor_bw_fast_low_mhz", transistors_low[fast]),
        ("transistor_bw_slow_low_khz", transistors_low[slow]),
        ("bw_slow_low_error_pct", error_pct(model_low[slow], transistors_low[slow])),
        ("a0_fast_db", 20 * math.log10(parameters["a0_fast"])),
        ("f1_fast_khz", parameters["f1_fast"] * 1e-3),
        ("f2_fast_mhz", parameters["f2_fast"] * 1e-6),
        ("a0_slow_db", 20 * math.log10(parameters["a0_slow"])),
        ("f1_slow_khz", parameters["f1_slow"] * 1e-3),
        ("f2_slow_mhz", parameters["f2_slow"] * 1e-6),
    ]
