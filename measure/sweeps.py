"""The model's sweeps at each corner: HD3 against output amplitude in each gain, and noise."""

import json
import math
import pathlib

import numpy as np

from .benches import spot_noise
from .figures import MeasureError, hd3_dbc, tone_amplitude
from .model import DECKS, OSDI, run_deck
from .raw import RawFileError, read_raw

OUTPUT_VPPD = tuple(round(0.1 * step, 1) for step in range(1, 13))
NOMINAL_GAIN = 10.0
LOW_GAIN = 2.5
TONE_HZ = {"fast": 500e3, "slow": 50e3}
SETTLE_PERIODS = 4
HD3_PERIODS = 8
STEPS_PER_PERIOD = 256

# Spot noise (Hz), at the frequencies of the noise rows
SPOT_NOISE_HZ = {"fast": 1e6, "slow": 100e3}

# Integration bands (Hz), each up to the specification's least bandwidth of the range
NOISE_BAND_HZ = {"fast": (10e3, 2.5e6), "slow": (1e3, 250e3)}


def integrated(freq, density, band):
    """RMS of a noise density (per rtHz) over band, by the trapezoid rule on the power."""
    freq = np.real(np.asarray(freq))
    power = np.abs(np.asarray(density)) ** 2
    if not freq[0] <= band[0] < band[1] <= freq[-1]:
        raise MeasureError(f"the band {band[0]:g} to {band[1]:g} Hz exceeds the noise sweep")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(power)))
    return float(math.sqrt(np.trapezoid(values, grid)))


def corner_sweeps(root, folder):
    """HD3 and noise of the model fitted in one corner's run folder."""
    card = folder / "model_card.spice"
    header = folder / "header.spice"
    if not card.is_file() or not header.is_file():
        raise MeasureError(f"{folder} holds no fitted model: run the model testbench first")

    results = {"hd3": {}, "noise": {}, "hd3_low": {}}
    for fastsel, span in ((1, "fast"), (0, "slow")):
        results["hd3"][span] = hd3_sweep(root, folder, header, card, span, fastsel, 0)
        results["hd3_low"][span] = hd3_sweep(root, folder, header, card, span, fastsel, 1)

        noise = read_raw(folder / f"model_noise_{span}.raw").only("frequency")
        band = NOISE_BAND_HZ[span]
        results["noise"][span] = {
            "output_uv": integrated(noise.scale, noise["onoise_spectrum"], band) * 1e6,
            "input_uv": integrated(noise.scale, noise["inoise_spectrum"], band) * 1e6,
            "input_nv_spot": float(spot_noise(noise, SPOT_NOISE_HZ[span])) * 1e9,
        }
    return results


def hd3_sweep(root, folder, header, card, span, fastsel, agcsel):
    """HD3 of one range and gain at each output amplitude: [(Vppd, dBc), ...]."""
    tone = TONE_HZ[span]
    period = 1 / tone
    name = f"{span}_low" if agcsel else span
    gain = LOW_GAIN if agcsel else NOMINAL_GAIN
    peaks = [f"{vppd / 2 / gain:.4g}" for vppd in OUTPUT_VPPD]
    run_deck(root / DECKS / "hd3.sp", folder, {
        "OSDI": str(root / OSDI), "SIGNOFF_HEADER": str(header), "MODEL_CARD": str(card),
        "FASTSEL": str(fastsel), "AGCSEL": str(agcsel), "TONE": f"{tone:g}", "RANGE": name,
        "EMF_PEAKS": " ".join(peaks), "STEP": f"{period / STEPS_PER_PERIOD:.4g}",
        "STOP": f"{(SETTLE_PERIODS + HD3_PERIODS) * period:.4g}"})
    rows = []
    for peak in peaks:
        plot = read_raw(folder / f"hd3_{name}_{peak}.raw").only("time")
        output = plot["v(outp)"] - plot["v(outn)"]
        stop = plot.scale[-1]
        amplitude = tone_amplitude(plot.scale, output, tone, stop - HD3_PERIODS * period, stop)
        rows.append((2 * amplitude, hd3_dbc(plot.scale, output, tone, HD3_PERIODS)))
    return rows


def run(root, runs):
    """Sweeps of every corner under runs (the model testbench's folders)."""
    folders = sorted(path.parent for path in runs.glob("*/model_card.spice"))
    if not folders:
        raise MeasureError(f"no fitted model under {runs}")
    results = {}
    for folder in folders:
        try:
            results[folder.name] = corner_sweeps(root, folder)
        except (MeasureError, RawFileError) as error:
            results[folder.name] = {"error": str(error)}
    return results


def write(results, path):
    pathlib.Path(path).write_text(json.dumps(results, indent=1) + "\n")
