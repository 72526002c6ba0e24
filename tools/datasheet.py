"""Tables and plots of doc/datasheet.rst from a sign-off run and the model's sweeps.

usage: python tools/datasheet.py RUN SWEEPS CORE_RUN

RUN is the folder of `signoff run signoff/coopif.toml` (build/signoff/coopif),
SWEEPS the results of `make sweeps` (build/sweeps/sweeps.json) and CORE_RUN
the folder of `signoff run signoff/coopif_core.toml`. The tables replace the
generated blocks of doc/datasheet.rst, and the plots go to doc/.
"""
import json
import math
import pathlib
import re
import statistics
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.raw import read_raw  # noqa: E402
from notes import fill  # noqa: E402

DATASHEET = ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
LOGS = ("run.log", "post.log", "command.log")

# Parameter, bench.figure, unit, limit, digits; the limit is the
# specification's (or the project's row, marked so), or none
CHARACTERISTICS = (
    ("Gain from the EMF, fast range, 200 kHz", "ac.gain_fast_db", "dB", "19.4 to 20.6", 2),
    ("Gain from the EMF, fast range, 1.75 MHz", "ac.gain_if_fast_db", "dB", "", 2),
    ("Gain from the EMF, slow range, 20 kHz", "ac.gain_slow_db", "dB", "19.4 to 20.6", 2),
    ("Gain from the EMF, slow range, 100 kHz", "ac.gain_if_slow_db", "dB", "", 2),
    ("-3 dB bandwidth, fast range", "ac.bw_fast_mhz", "MHz", "2.5 to 8", 2),
    ("-3 dB bandwidth, slow range", "ac.bw_slow_khz", "kHz", "250 to 1000", 0),
    ("Input-referred noise, 1 MHz, fast range", "noise.noise_fast_nv", "nV/rtHz", "16 max", 1),
    ("Input-referred noise, 100 kHz, slow range", "noise.noise_slow_nv", "nV/rtHz",
     "40 max (stretch)", 1),
    ("HD3, 0.8 Vppd output, 500 kHz, fast range", "hd3.hd3_dbc", "dBc", "-45 max", 1),
    ("HD3, 0.8 Vppd output, 20 kHz, slow range", "hd3_slow.hd3_slow_20k_dbc", "dBc",
     "-45 max (project)", 1),
    ("HD3, 40 mV peak EMF (0.73 to 0.78 Vppd output), 100 kHz, slow range",
     "hd3_slow.hd3_slow_100k_dbc", "dBc", "-45 max (project)", 1),
    ("Differential phase margin, fast range", "loop.pm_dm_fast_deg", "deg", "55 min", 1),
    ("Differential phase margin, slow range", "loop.pm_dm_slow_deg", "deg", "55 min", 1),
    ("Common-mode phase margin, fast range", "loop.pm_cm_fast_deg", "deg", "45 min", 1),
    ("Common-mode phase margin, slow range", "loop.pm_cm_slow_deg", "deg", "45 min", 1),
    ("Output common mode, fast range", "op.vocm_fast_v", "V", "0.30 to 0.54 (project)", 3),
    ("Output common mode, slow range", "op.vocm_slow_v", "V", "0.30 to 0.54 (project)", 3),
    ("Supply current, fast range, tt only", "current.idd_fast_ua", "uA", "240 max", 0),
    ("Supply current, slow range, tt only", "current.idd_slow_ua", "uA", "50 max (stretch)", 0),
    ("Supply current in power-down, fast range, reference current excluded", "range.idd_pd_ua",
     "uA", "1 max (project)", 3),
    ("Output common mode settled, from the outputs' release, worst starting state",
     "startup.settle_us", "us", "20 max", 1),
    ("Settling after a change to the slow range", "range.settle_to_slow_us", "us",
     "20 max (project)", 2),
    ("Settling after a change to the fast range", "range.settle_to_fast_us", "us",
     "20 max (project)", 2),
    ("Output common mode, change to the slow range, least", "range_step.vocm_min_to_slow_v", "V",
     "0.30 min (project)", 3),
    ("Output common mode, change to the slow range, most", "range_step.vocm_max_to_slow_v", "V",
     "0.54 max (project)", 3),
    ("Output common mode, change to the fast range, least", "range_step.vocm_min_to_fast_v", "V",
     "0.30 min (project)", 3),
    ("Output common mode, change to the fast range, most", "range_step.vocm_max_to_fast_v", "V",
     "0.54 max (project)", 3),
    ("Output common mode after release, fast range, most", "release.vocm_max_fast_v", "V",
     "0.54 max (project)", 3),
    ("Output common mode after release, slow range, most", "release.vocm_max_slow_v", "V",
     "0.54 max (project)", 3),
    ("Output common mode after release, fast range, settled", "release.vocm_settled_fast_v", "V",
     "0.30 min (project)", 3),
    ("Output common mode after release, slow range, settled", "release.vocm_settled_slow_v", "V",
     "0.30 min (project)", 3),
    ("Whole circuit, worst gain error of the ranges", "function.gain_error_db", "dB", "0.6 max",
     2),
    ("Model fast-range bandwidth against the transistors", "model.bw_error_pct", "%", "10 max",
     1),
)

# The low-gain mode's rows, every one the project's own
CHARACTERISTICS_LOW = (
    ("Gain from the EMF, fast range, 200 kHz", "ac.gain_fast_low_db", "dB", "7.4 to 8.6", 2),
    ("Gain from the EMF, slow range, 20 kHz", "ac.gain_slow_low_db", "dB", "7.4 to 8.6", 2),
    ("-3 dB bandwidth, fast range", "ac.bw_fast_low_mhz", "MHz", "2.5 to 8", 2),
    ("-3 dB bandwidth, slow range", "ac.bw_slow_low_khz", "kHz", "250 to 1000", 0),
    ("Input-referred noise, 1 MHz, fast range", "noise.noise_fast_low_nv", "nV/rtHz", "64 max",
     1),
    ("HD3, 0.8 Vppd output, 500 kHz, fast range", "hd3_low.hd3_low_dbc", "dBc", "-45 max", 1),
    ("Differential phase margin, fast range", "loop.pm_dm_fast_low_deg", "deg", "55 min", 1),
    ("Differential phase margin, slow range", "loop.pm_dm_slow_low_deg", "deg", "55 min", 1),
    ("Common-mode phase margin, fast range", "loop.pm_cm_fast_low_deg", "deg", "45 min", 1),
    ("Common-mode phase margin, slow range", "loop.pm_cm_slow_low_deg", "deg", "45 min", 1),
    ("Output common mode, fast range", "op.vocm_fast_low_v", "V", "0.30 to 0.54", 3),
    ("Output common mode, slow range", "op.vocm_slow_low_v", "V", "0.30 to 0.54", 3),
    ("Supply current above full gain, fast range", "ac.idd_fast_low_excess_ua", "uA",
     "0 max", 3),
    ("Supply current above full gain, slow range", "ac.idd_slow_low_excess_ua", "uA",
     "0 max", 3),
    ("Gain in the function testbench, fast range", "function.gain_low_db", "dB", "7.4 to 8.6",
     2),
    ("Step to low gain, settling to 1%, fast range", "agc_step.settle_fast_to_low_us", "us",
     "10 max", 2),
    ("Step to full gain, settling to 1%, fast range", "agc_step.settle_fast_to_full_us", "us",
     "10 max", 2),
    ("Step to low gain, settling to 1%, slow range", "agc_step.settle_slow_to_low_us", "us",
     "50 max", 2),
    ("Step to full gain, settling to 1%, slow range", "agc_step.settle_slow_to_full_us", "us",
     "50 max", 2),
    ("Step to low gain, differential kick, fast range", "agc_step.kick_fast_to_low_mv", "mV",
     "50 max", 1),
    ("Step to full gain, differential kick, fast range", "agc_step.kick_fast_to_full_mv", "mV",
     "50 max", 1),
    ("Step to low gain, differential kick, slow range", "agc_step.kick_slow_to_low_mv", "mV",
     "50 max", 1),
    ("Step to full gain, differential kick, slow range", "agc_step.kick_slow_to_full_mv", "mV",
     "50 max", 1),
    ("Output common mode during the steps, fast, least", "agc_step.vocm_min_fast_v", "V",
     "0.30 min", 3),
    ("Output common mode during the steps, fast, most", "agc_step.vocm_max_fast_v", "V",
     "0.54 max", 3),
    ("Output common mode during the steps, slow, least", "agc_step.vocm_min_slow_v", "V",
     "0.30 min", 3),
    ("Output common mode during the steps, slow, most", "agc_step.vocm_max_slow_v", "V",
     "0.54 max", 3),
    ("Model fast-range bandwidth against the transistors", "model.bw_low_error_pct", "%",
     "10 max", 1),
)

# Parameter, bench.figure, unit, limit, digits: the mismatch samples at tt
MISMATCH = (
    ("Output offset, fast range", "op.offset_fast_mv", "mV", "-50 to 50 (project)", 1),
    ("Output offset, slow range", "op.offset_slow_mv", "mV", "-50 to 50 (project)", 1),
    ("HD3, 0.8 Vppd output, 500 kHz, fast range", "hd3.hd3_dbc", "dBc", "-45 max", 1),
    ("Supply rejection, fast range, 1.75 MHz", "rejection.psrr_fast_db", "dB",
     "40 min (project)", 1),
    ("Supply rejection, slow range, 100 kHz", "rejection.psrr_slow_db", "dB",
     "40 min (project)", 1),
    ("Common-mode rejection, fast range, 1.75 MHz", "rejection.cmrr_fast_db", "dB",
     "40 min (project)", 1),
    ("Common-mode rejection, slow range, 100 kHz", "rejection.cmrr_slow_db", "dB",
     "40 min (project)", 1),
    ("Output offset, low gain, fast range", "op.offset_fast_low_mv", "mV",
     "-50 to 50 (project)", 1),
    ("Output offset, low gain, slow range", "op.offset_slow_low_mv", "mV",
     "-50 to 50 (project)", 1),
    ("Supply rejection, low gain, fast range, 1.75 MHz", "rejection.psrr_fast_low_db", "dB",
     "40 min (project)", 1),
    ("Supply rejection, low gain, slow range, 100 kHz", "rejection.psrr_slow_low_db", "dB",
     "40 min (project)", 1),
    ("Common-mode rejection, low gain, fast range, 1.75 MHz", "rejection.cmrr_fast_low_db", "dB",
     "40 min (project)", 1),
    ("Common-mode rejection, low gain, slow range, 100 kHz", "rejection.cmrr_slow_low_db", "dB",
     "40 min (project)", 1),
)


def run_figures(run):
    """Every figure printed by each bench run: {bench: {run folder name: {name: value}}}."""
    figures = {}
    for folder in sorted((run / "spec").glob("*/*")):
        if not folder.is_dir():
            continue
        values = {}
        for log in LOGS:
            path = folder / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        values[match.group(1).lower()] = float(match.group(2))
        figures.setdefault(folder.parent.name, {})[folder.name] = values
    return figures


def corner_values(figures, key):
    bench, name = key.split(".")
    runs = figures.get(bench, {})
    return {corner: runs[corner][name] for corner in CORNERS
            if corner in runs and name in runs[corner]}


def sample_values(figures, key):
    bench, name = key.split(".")
    runs = figures.get(bench, {})
    return [values[name] for folder, values in sorted(runs.items())
            if folder.startswith("tt_sample_") and name in values]


def number(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else "n/a"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


def characteristics_table(figures, rows_wanted=CHARACTERISTICS):
    rows = []
    for label, key, unit, limit, digits in rows_wanted:
        values = corner_values(figures, key)
        if not values:
            rows.append((label, "not run", "", "", limit or "none", unit))
            continue
        typical = values.get("tt")
        rows.append((label, number(min(values.values()), digits),
                     number(typical, digits) if typical is not None else "",
                     number(max(values.values()), digits), limit or "none", unit))
    return rst_table(("Parameter", "Min", "Typ", "Max", "Limit", "Unit"), rows)


def mismatch_table(figures):
    rows = []
    for label, key, unit, limit, digits in MISMATCH:
        values = sample_values(figures, key)
        if len(values) < 2:
            rows.append((label, "not run", "", "", "", "", limit, unit))
            continue
        rows.append((label, str(len(values)), number(min(values), digits),
                     number(statistics.fmean(values), digits), number(max(values), digits),
                     number(statistics.stdev(values), digits), limit, unit))
    return rst_table(("Parameter", "Samples", "Min", "Mean", "Max", "Sigma", "Limit", "Unit"),
                     rows)


def model_table(figures, sweeps):
    rows = []
    for corner in CORNERS:
        model = figures.get("model", {}).get(corner, {})
        hd3_model = _hd3_at(sweeps.get(corner, {}), "fast", 0.8)
        hd3_transistors = figures.get("hd3", {}).get(corner, {}).get("hd3_dbc", math.nan)
        noise = figures.get("noise", {}).get(corner, {})
        spot = {span: sweeps.get(corner, {}).get("noise", {}).get(span, {}).get(
            "input_nv_spot", math.nan) for span in ("fast", "slow")}
        rows.append((
            corner,
            number(model.get("transistor_bw_fast_mhz", math.nan), 2),
            number(model.get("bw_fast_mhz", math.nan), 2),
            number(model.get("transistor_bw_slow_khz", math.nan), 0),
            number(model.get("bw_slow_khz", math.nan), 0),
            number(hd3_transistors, 1), number(hd3_model, 1),
            number(noise.get("noise_fast_nv", math.nan), 1), number(spot["fast"], 1),
            number(noise.get("noise_slow_nv", math.nan), 1), number(spot["slow"], 1)))
    return rst_table(("Corner", "BW fast (MHz)", "model", "BW slow (kHz)", "model",
                      "HD3 (dBc)", "model", "Noise fast (nV/rtHz)", "model",
                      "Noise slow (nV/rtHz)", "model"), rows)


def model_card(run):
    """The typical corner's model card as a literal block, one parameter a line."""
    card = (run / "spec" / "model" / "tt" / "model_card.spice").read_text().split()
    lines = [" ".join(card[:3])] + [f"+ {parameter}" for parameter in card[3:]]
    return "::\n\n" + "\n".join(f"    {line}" for line in lines)


def hd3_table(sweeps, span, gain="hd3"):
    amplitudes = [f"{0.1 * step:.1f}" for step in range(1, 13)]
    rows = []
    for corner in CORNERS:
        result = sweeps.get(corner, {})
        if "error" in result or gain not in result:
            rows.append((corner, f"failed: {result.get('error', 'not run')}") + ("",) * 11)
            continue
        rows.append((corner,) + tuple(number(hd3, 1) for _, hd3 in result[gain][span]))
    return rst_table(("Corner",) + tuple(amplitudes), rows)


def noise_table(sweeps):
    rows = []
    for corner in CORNERS:
        result = sweeps.get(corner, {})
        if "error" in result or "noise" not in result:
            rows.append((corner, f"failed: {result.get('error', 'not run')}", "", "", ""))
            continue
        fast, slow = result["noise"]["fast"], result["noise"]["slow"]
        rows.append((corner, number(fast["output_uv"], 0), number(fast["input_uv"], 1),
                     number(slow["output_uv"], 0), number(slow["input_uv"], 1)))
    return rst_table(("Corner", "Fast, output (uVrms)", "Fast, input (uVrms)",
                      "Slow, output (uVrms)", "Slow, input (uVrms)"), rows)


def _hd3_at(result, span, vppd):
    if "hd3" not in result:
        return math.nan
    amplitudes, hd3 = zip(*result["hd3"][span])
    return float(np.interp(vppd, amplitudes, hd3))


def plot_corners(run, bench, vector, ylabel, to_value, panels, log_y=False):
    """Full gain beside low gain: one curve a corner and range from a bench's raw files.

    panels holds each panel's title and the ranges it draws."""
    figure, panes = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100, sharey=True)
    for axes, (title, suffix, spans) in zip(panes, panels):
        draw = axes.loglog if log_y else axes.semilogx
        for index, corner in enumerate(CORNERS):
            for span, style in (("fast", "-"), ("slow", "--")):
                if span not in spans:
                    continue
                raw = run / "spec" / bench / corner / f"{bench}_{span}{suffix}.raw"
                plot = read_raw(raw).only("frequency")
                draw(plot.scale.real, to_value(plot[vector]), style, color=f"C{index}",
                     label=f"{corner} {span}")
        axes.set_title(title, fontsize=9)
        axes.set_xlabel("Frequency (Hz)")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=6, ncol=2)
    panes[0].set_ylabel(ylabel)
    return figure, panes


def plot_gain(run, path):
    panels = (("Full gain", "", ("fast", "slow")), ("Low gain", "_low", ("fast", "slow")))
    figure, panes = plot_corners(run, "ac", "out", "Gain from the EMF (dB)",
                                 lambda gain: 20 * np.log10(np.abs(gain)), panels)
    panes[0].set_ylim(-10, 25)
    save(figure, path)


def plot_noise(run, path):
    panels = (("Full gain", "", ("fast", "slow")), ("Low gain", "_low", ("fast",)))
    figure, _ = plot_corners(run, "noise", "inoise_spectrum", "Input-referred noise (nV/rtHz)",
                             lambda density: np.abs(density) * 1e9, panels, log_y=True)
    save(figure, path)


def plot_agc_step(run, path):
    """The typical corner's gain steps, each range in its own panel."""
    figure, panes = plt.subplots(1, 2, figsize=(9.6, 3.6), dpi=100)
    for axes, span in zip(panes, ("fast", "slow")):
        plot = read_raw(run / "spec" / "agc_step" / "tt" / f"agc_step_{span}.raw").only("time")
        time = plot.scale.real * 1e6
        axes.plot(time, plot["v(outp)"].real - plot["v(outn)"].real, lw=0.8,
                  label="differential")
        axes.plot(time, (plot["v(outp)"].real + plot["v(outn)"].real) / 2, lw=0.8,
                  label="common mode")
        axes.set_title(f"{span} range, tt", fontsize=9)
        axes.set_xlabel("Time (us)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=6)
    panes[0].set_ylabel("Output (V)")
    save(figure, path)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_hd3(sweeps, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for index, corner in enumerate(CORNERS):
        result = sweeps.get(corner, {})
        if "hd3" not in result:
            continue
        for span, style in (("fast", "-"), ("slow", "--")):
            amplitudes, hd3 = zip(*result["hd3"][span])
            axes.plot(amplitudes, hd3, style, marker=".", color=f"C{index}",
                      label=f"{corner} {span}")
    axes.plot([0.8], [-45], "kx", markersize=8, label="limit, 0.8 Vppd fast")
    axes.set_xlabel("Output amplitude (Vppd)")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    save(figure, path)


def replace_block(text, name, body):
    filled = fill(text, f".. begin {name}", f".. end {name}", body.split("\n"))
    if filled is None:
        raise SystemExit(f"{DATASHEET}: no generated block '{name}'")
    return filled


def main(run, sweeps_file, core_run):
    run, core_run = pathlib.Path(run), pathlib.Path(core_run)
    figures = run_figures(run)
    sweeps = json.loads(pathlib.Path(sweeps_file).read_text())
    core = json.loads((core_run / "report.json").read_text())
    area = core["figures"]["coopif_core.area_um2"]

    text = DATASHEET.read_text()
    for name, body in (
            ("characteristics", characteristics_table(figures)),
            ("mismatch", mismatch_table(figures)),
            ("model", model_table(figures, sweeps)),
            ("hd3_fast", hd3_table(sweeps, "fast")),
            ("hd3_slow", hd3_table(sweeps, "slow")),
            ("hd3_low_fast", hd3_table(sweeps, "fast", "hd3_low")),
            ("characteristics_low", characteristics_table(figures, CHARACTERISTICS_LOW)),
            ("noise", noise_table(sweeps)),
            ("model_card", model_card(run)),
            ("area", f"The drawn core is {area:,.0f} um2.")):
        text = replace_block(text, name, body)
    DATASHEET.write_text(text)

    plot_gain(run, ROOT / "doc" / "coopif_gain.png")
    plot_noise(run, ROOT / "doc" / "coopif_noise.png")
    plot_hd3(sweeps, ROOT / "doc" / "coopif_hd3.png")
    plot_agc_step(run, ROOT / "doc" / "coopif_agc_step.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
