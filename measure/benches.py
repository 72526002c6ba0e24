"""Figures of the coopif testbenches, from the raw files each deck writes."""

import math

import numpy as np

from .figures import (
    MeasureError,
    bandwidth,
    common,
    differential,
    hd3_dbc,
    level_db,
    phase_margin,
    settle_time,
    tian_loop_gain,
    tone_amplitude,
    tone_residual,
    worst,
)
from .raw import MissingVariableError, read_raw

NOMINAL_GAIN_DB = 20.0
HD3_TONE_HZ = 500e3
HD3_PERIODS = 8

# slow-range HD3 testbench: each tone and the whole periods sampled at its end
HD3_SLOW_TONES = (("100k", 100e3, 4), ("20k", 20e3, 1))

# function testbench: tones and measurement windows (s)
FAST_TONE_HZ = 200e3
SLOW_TONE_HZ = 20e3
FUNCTION_SEGMENTS = (
    ("fast", FAST_TONE_HZ, 30e-6, 80e-6),
    ("slow", SLOW_TONE_HZ, 120e-6, 220e-6),
    ("fast_again", FAST_TONE_HZ, 250e-6, 300e-6),
)
# Low gain from 300 us. The window holds whole periods of the fast tone only,
# so the slow tone is fitted alongside.
FUNCTION_LOW_GAIN_WINDOW = (310e-6, 330e-6)

# startup testbench: cases, the time the outputs are let go (s), and the band
STARTUP_CASES = ("low", "high", "ramp")
STARTUP_RANGES = ("fast", "slow")
STARTUP_RELEASE_S = 6e-6
STARTUP_BAND_V = 0.03
# The replica's node in the extracted core and in the schematic; a run holds one
REPLICA_VECTORS = ("v(xdut.xcore.xcm_vrep)", "v(xdut.xcore.xcm.vrep)")

# release testbench: the end of power-down and the last stretch of each free
# run, over which the output common mode counts as settled (s)
RELEASE_POWER_DOWN_S = 1e-6
RELEASE_SETTLED_S = 2e-6

# rejection testbench: each range at its IF, and both at a low frequency
REJECTION_RANGES = (("fast", 1.75e6), ("slow", 100e3))
REJECTION_LOW_HZ = 10e3

# range testbench: each change of range, from its edge to the next (s), and the bands
RANGE_CHANGES = (("to_slow", 30e-6, 90e-6), ("to_fast", 90e-6, 150e-6))
RANGE_FINAL_S = 5e-6
RANGE_DIFFERENTIAL_BAND_V = 5e-3
RANGE_COMMON_BAND_V = 0.03

# gain-step testbench: each range's tone, the whole periods of the fit at the
# end of each step, and the edges to low gain, back to full gain, and the end (s)
# Each fit starts 10 us (fast) or 50 us (slow) after its edge, the settling limits.
AGC_STEP_RANGES = (
    ("fast", FAST_TONE_HZ, 2, (12.5e-6, 32.5e-6, 52.5e-6)),
    ("slow", SLOW_TONE_HZ, 1, (25e-6, 125e-6, 225e-6)),
)
AGC_STEP_DIRECTIONS = ("to_low", "to_full")
AGC_STEP_BAND = 0.01
AGC_STEP_COMMON_LEAD_S = 5e-6
# The steady tone is fitted with its second and third harmonics, so the slow
# range's own HD3 (up to 0.56% at its limit) is not taken for settling error.
AGC_STEP_HARMONICS = 3

# range-step testbench: each change of range under the tone, from its edge to
# the next edge or the end (s); the common-mode window opens before the edge
RANGE_STEP_CHANGES = (("to_slow", 12.5e-6, 32.5e-6), ("to_fast", 32.5e-6, 42.5e-6))
RANGE_STEP_COMMON_LEAD_S = 5e-6

# loop testbench: the driven nodes and the probe sources, p side first
LOOP_NODES = ("v(outp)", "v(outn)")
LOOP_PROBES = ("i(vprobe_p)", "i(vprobe_n)")


def only_plot(raw, scale):
    return read_raw(raw).only(scale)


def ac(folder, prefix="", suffix=""):
    fast = only_plot(folder / f"{prefix}ac_fast{suffix}.raw", "frequency")
    slow = only_plot(folder / f"{prefix}ac_slow{suffix}.raw", "frequency")
    return [
        ("bw_fast_mhz", bandwidth(fast.scale.real, fast["out"], FAST_TONE_HZ) * 1e-6),
        ("bw_slow_khz", bandwidth(slow.scale.real, slow["out"], SLOW_TONE_HZ) * 1e-3),
    ]


def spot_noise(plot, frequency):
    """Input-referred noise density of a noise plot at one frequency (log-log interpolation)."""
    freq = plot.scale.real
    density = np.abs(plot["inoise_spectrum"])
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{plot.source}: {frequency:g} Hz lies outside the sweep")
    return 10 ** np.interp(math.log10(frequency), np.log10(freq), np.log10(density))


def noise_top(folder):
    return [("noise_fast_nv", spot_noise(only_plot(folder / "noise_fast.raw", "frequency"), 1e6) * 1e9)]


def noise(folder):
    return noise_top(folder) + [
        ("noise_slow_nv", spot_noise(only_plot(folder / "noise_slow.raw", "frequency"), 1e5) * 1e9),
        ("noise_fast_low_nv",
         spot_noise(only_plot(folder / "noise_fast_low.raw", "frequency"), 1e6) * 1e9),
    ]


def probe_loop_gain(voltage_raw, current_raw, mode, nodes=LOOP_NODES, probes=LOOP_PROBES):
    """Loop gain of one mode from the voltage- and current-injection runs: (frequency, T)."""
    combine = {"dm": differential, "cm": common}[mode]
    voltage = only_plot(voltage_raw, "frequency")
    current = only_plot(current_raw, "frequency")
    if len(voltage.scale) != len(current.scale) or not np.allclose(voltage.scale, current.scale):
        raise MeasureError(f"{voltage_raw} and {current_raw} sweep different frequencies")

    loop_gain = tian_loop_gain(
        combine(voltage[nodes[0]], voltage[nodes[1]]),
        combine(voltage[probes[0]], voltage[probes[1]]),
        combine(current[nodes[0]], current[nodes[1]]),
        combine(current[probes[0]], current[probes[1]]))
    return voltage.scale.real, loop_gain


def loop(folder):
    figures = []
    for tag in ("", "_low"):
        for span in ("fast", "slow"):
            for mode in ("dm", "cm"):
                freq, loop_gain = probe_loop_gain(folder / f"loop_{span}{tag}_{mode}_v.raw",
                                                  folder / f"loop_{span}{tag}_{mode}_i.raw", mode)
                margin, crossover = phase_margin(freq, loop_gain)
                figures.append((f"pm_{mode}_{span}{tag}_deg", margin))
                figures.append((f"fc_{mode}_{span}{tag}_mhz", crossover * 1e-6))
                if mode == "cm" and not tag:
                    lowest = loop_gain[0]
                    figures.append((f"cm_lf_gain_{span}_db", 20 * math.log10(abs(lowest))))
                    figures.append((f"cm_lf_phase_{span}_deg", math.degrees(np.angle(lowest))))
    return figures


def differential_hd3(raw, tone, periods):
    plot = only_plot(raw, "time")
    return hd3_dbc(plot.scale, plot["v(outp)"] - plot["v(outn)"], tone, periods)


def hd3(folder):
    return [("hd3_dbc", differential_hd3(folder / "hd3.raw", HD3_TONE_HZ, HD3_PERIODS))]


def hd3_low(folder):
    return [("hd3_low_dbc", differential_hd3(folder / "hd3_low.raw", HD3_TONE_HZ, HD3_PERIODS))]


def hd3_slow(folder):
    return [(f"hd3_slow_{name}_dbc", differential_hd3(folder / f"hd3_slow_{name}.raw", tone, periods))
            for name, tone, periods in HD3_SLOW_TONES]


def function(folder):
    plot = only_plot(folder / "function.raw", "time")
    output = plot["v(outp)"] - plot["v(outn)"]
    source = plot["v(emf_p)"] - plot["v(emf_n)"]

    figures, errors = [], []
    for name, tone, start, stop in FUNCTION_SEGMENTS:
        gain = (tone_amplitude(plot.scale, output, tone, start, stop)
                / tone_amplitude(plot.scale, source, tone, start, stop))
        gain_db = 20 * math.log10(gain)
        figures.append((f"gain_{name}_db", gain_db))
        errors.append(gain_db - NOMINAL_GAIN_DB)
    figures.append(("gain_error_db", worst(errors, "abs")))

    start, stop = FUNCTION_LOW_GAIN_WINDOW
    gain = (tone_amplitude(plot.scale, output, FAST_TONE_HZ, start, stop, also=(SLOW_TONE_HZ,))
            / tone_amplitude(plot.scale, source, FAST_TONE_HZ, start, stop, also=(SLOW_TONE_HZ,)))
    figures.append(("gain_low_db", 20 * math.log10(gain)))
    return figures


def replica_level(plot):
    for name in REPLICA_VECTORS:
        if name in plot:
            return plot[name]
    raise MissingVariableError(f"{plot.source}: no replica level ({' or '.join(REPLICA_VECTORS)})")


def startup_settle(plot):
    """Time from letting the outputs go until their common mode stays near the replica's final level (s)."""
    vocm = common(plot["v(outp)"], plot["v(outn)"])
    target = replica_level(plot)[-1]
    return settle_time(plot.scale, vocm, target, STARTUP_BAND_V, STARTUP_RELEASE_S)


def startup(folder):
    figures, times = [], []
    for span in STARTUP_RANGES:
        for case in STARTUP_CASES:
            time = startup_settle(only_plot(folder / f"startup_{case}_{span}.raw", "time"))
            figures.append((f"settle_{case}_{span}_us", time * 1e6))
            times.append(time * 1e6)
    figures.append(("settle_us", worst(times, "max")))
    return figures


def release(folder):
    figures = []
    for span in STARTUP_RANGES:
        plot = only_plot(folder / f"release_{span}.raw", "time")
        level = common(plot["v(outp)"], plot["v(outn)"])
        settled_from = plot.scale[-1] - RELEASE_SETTLED_S
        if settled_from <= RELEASE_POWER_DOWN_S:
            raise MeasureError(f"{plot.source}: the record ends {plot.scale[-1]:g} s, too soon "
                               f"for {RELEASE_SETTLED_S:g} s of settled output after the release")
        figures.append((f"vocm_max_{span}_v", worst(level[plot.scale >= RELEASE_POWER_DOWN_S], "max")))
        figures.append((f"vocm_settled_{span}_v", worst(level[plot.scale >= settled_from], "min")))
    held = only_plot(folder / "release_high_slow.raw", "time")
    figures.append(("settle_high_slow_us", startup_settle(held) * 1e6))
    return figures


def rejection(folder):
    figures = []
    for gain, tag in (("full", ""), ("low", "_low")):
        for span, intermediate_hz in REJECTION_RANGES:
            figures += rejection_range(folder, gain, span, intermediate_hz, tag)
    return figures


def rejection_range(folder, gain, span, intermediate_hz, tag):
    figures = []
    dm, cm, supply = (only_plot(folder / f"rejection_{span}_{gain}_{source}.raw", "frequency")
                      for source in ("dm", "cm", "supply"))
    gains = {
        "dm": (dm, (dm["v(outp)"] - dm["v(outn)"]) / (dm["v(emf_p)"] - dm["v(emf_n)"])),
        "cm": (cm, (cm["v(outp)"] - cm["v(outn)"]) / common(cm["v(emf_p)"], cm["v(emf_n)"])),
        "supply": (supply, (supply["v(outp)"] - supply["v(outn)"]) / supply["v(vdd)"]),
        "supply_cm": (supply, common(supply["v(outp)"], supply["v(outn)"]) / supply["v(vdd)"]),
    }
    for frequency, suffix in ((intermediate_hz, ""), (REJECTION_LOW_HZ, "_10k")):
        level = {name: level_db(plot.scale.real, response, frequency)
                 for name, (plot, response) in gains.items()}
        figures.append((f"psrr_{span}{tag}{suffix}_db", level["dm"] - level["supply"]))
        figures.append((f"cmrr_{span}{tag}{suffix}_db", level["dm"] - level["cm"]))
        figures.append((f"supply_cm_gain_{span}{tag}{suffix}_db", level["supply_cm"]))
    return figures


def range_change(folder):
    plot = only_plot(folder / "range.raw", "time")
    output = plot["v(outp)"] - plot["v(outn)"]
    level = common(plot["v(outp)"], plot["v(outn)"])

    figures = []
    for name, edge, end in RANGE_CHANGES:
        segment = slice(np.searchsorted(plot.scale, edge, side="right") - 1,
                        np.searchsorted(plot.scale, end, side="right"))
        time = plot.scale[segment]
        final = time >= end - RANGE_FINAL_S
        output_final = output[segment][final].mean()
        level_final = level[segment][final].mean()
        settle = max(
            settle_time(time, output[segment], output_final, RANGE_DIFFERENTIAL_BAND_V, edge),
            settle_time(time, level[segment], level_final, RANGE_COMMON_BAND_V, edge))
        figures.append((f"settle_{name}_us", settle * 1e6))
        figures.append((f"kick_{name}_mv", np.abs(output[segment] - output_final).max() * 1e3))
    return figures


def ac_bench(folder):
    full = ac(folder)
    low = [(name.replace("_mhz", "_low_mhz").replace("_khz", "_low_khz"), value)
           for name, value in ac(folder, suffix="_low")]
    return full + low


def common_extremes(plot, start, end, tag):
    """Least and greatest output common mode from start to end (s), as figures named by tag."""
    level = common(plot["v(outp)"], plot["v(outn)"])
    window = (plot.scale >= start) & (plot.scale <= end)
    return [(f"vocm_min_{tag}_v", worst(level[window], "min")),
            (f"vocm_max_{tag}_v", worst(level[window], "max"))]


def agc_step(folder):
    figures = []
    for span, tone, periods, edges in AGC_STEP_RANGES:
        plot = only_plot(folder / f"agc_step_{span}.raw", "time")
        output = plot["v(outp)"] - plot["v(outn)"]

        for direction, edge, end in zip(AGC_STEP_DIRECTIONS, edges, edges[1:]):
            # The record stops at the next edge, so that edge's fast kick does
            # not reach the interpolation at the end of the fit window.
            before = plot.scale <= end
            time, residual, amplitude = tone_residual(plot.scale[before], output[before], tone,
                                                      end - periods / tone, end, AGC_STEP_HARMONICS)
            if not amplitude > 0:
                raise MeasureError(f"{plot.source}: no {tone:g} Hz tone before {end:g} s")
            segment = slice(np.searchsorted(time, edge, side="right") - 1, None)
            settle = settle_time(time[segment], residual[segment], 0.0, AGC_STEP_BAND * amplitude, edge)
            figures.append((f"settle_{span}_{direction}_us", settle * 1e6))
            figures.append((f"kick_{span}_{direction}_mv", np.abs(residual[segment]).max() * 1e3))

        figures += common_extremes(plot, edges[0] - AGC_STEP_COMMON_LEAD_S, edges[-1], span)
    return figures


def range_step(folder):
    plot = only_plot(folder / "range_step.raw", "time")
    # ngspice's last point lies a rounding error short of the stop time
    end = RANGE_STEP_CHANGES[-1][2]
    if plot.scale[-1] < end * (1 - 1e-6):
        raise MeasureError(f"{plot.source}: the record ends at {plot.scale[-1]:g} s, before {end:g} s")

    figures = []
    for name, edge, end in RANGE_STEP_CHANGES:
        figures += common_extremes(plot, edge - RANGE_STEP_COMMON_LEAD_S, end, name)
    return figures


BENCHES = {
    "ac": ac_bench,
    "noise": noise,
    "noise_top": noise_top,
    "loop": loop,
    "hd3": hd3,
    "hd3_low": hd3_low,
    "hd3_slow": hd3_slow,
    "function": function,
    "startup": startup,
    "release": release,
    "rejection": rejection,
    "range": range_change,
    "agc_step": agc_step,
    "range_step": range_step,
}
