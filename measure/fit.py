"""Fits that turn block simulations into the Verilog-A model's parameters."""

import math

import numpy as np

from .figures import MeasureError, _sweep


def fit_open_loop(freq, gain, weight, f_max):
    """Open-loop gain, two poles and a zero from a complex response: (a0, f1, f2, fz).

    a0 is the gain at the lowest frequency, a decade or more below the first
    pole. The poles and the zero minimise
    the weighted complex log error (magnitude in nepers and phase in radians
    alike) up to f_max. With the weight 1/|1 + T| of a loop gain T, this is,
    to first order, the error of the closed loop that the gain serves. A zero
    or pole that the response does not need goes to 1e4 f_max. The search
    starts from a fixed grid and keeps the best result.
    """
    freq, gain = _complex_sweep(freq, gain)
    _, weight = _real_sweep(freq, weight)
    if gain[0].real <= 0:
        raise MeasureError("the open-loop gain is not positive at the lowest frequency")
    keep = freq <= f_max
    if np.count_nonzero(keep) < 8:
        raise MeasureError(f"fewer than eight points below {f_max:g} Hz for the pole fit")
    a0 = abs(gain[0])
    phase = np.unwrap(np.angle(gain))[keep]
    log_gain = np.log(np.abs(gain[keep])) + 1j * phase
    freq, weight = freq[keep], weight[keep]
    floor, ceiling = math.log(1e-4 * freq[0]), math.log(1e4 * f_max)

    def residual(parameters):
        f1, f2, fz = np.exp(np.clip(parameters, floor, ceiling))
        model = (math.log(a0) - np.log1p(1j * freq / f1) - np.log1p(1j * freq / f2)
                 + np.log1p(1j * freq / fz))
        difference = (model - log_gain) * weight
        return np.concatenate((difference.real, difference.imag))

    # First pole from the gain-bandwidth at the top of the fit
    first = a0 * f_max / abs(gain[keep][-1])
    best, best_cost = None, math.inf
    for f1 in (first, first / 3):
        for f2 in (f_max / 10, f_max / 3, f_max, 3 * f_max):
            for fz in (f_max / 3, f_max, 3 * f_max, 1e4 * f_max):
                parameters = _levenberg_marquardt(residual, np.log([f1, f2, fz]), 100)
                error = residual(parameters)
                cost = float(error @ error)
                if cost < best_cost:
                    best, best_cost = parameters, cost
    f1, f2, fz = np.exp(np.clip(best, floor, ceiling))
    f1, f2 = sorted((f1, f2))
    if f1 < 10 * freq[0]:
        raise MeasureError(f"the first pole ({f1:.3g} Hz) lies too near the sweep's start, "
                           "where the gain is taken as the DC gain")
    return float(a0), float(f1), float(f2), float(fz)


def open_loop(freq, a0, f1, f2, fz=math.inf):
    freq = np.asarray(freq, dtype=float)
    return a0 * (1 + 1j * freq / fz) / ((1 + 1j * freq / f1) * (1 + 1j * freq / f2))


def loop_crossover(freq, gain, feedback_factor):
    """Frequency at which |gain| times the feedback factor falls through one."""
    freq, gain = _complex_sweep(freq, gain)
    crossing = _rise_through(freq, -np.abs(gain) * feedback_factor, -1.0)
    if crossing is None:
        raise MeasureError("the loop gain does not fall through one within the sweep")
    return crossing


def fit_series_rc(freq, admittance, frequency):
    """Series R and C with the admittance's value at one frequency: (r, c)."""
    freq, admittance = _complex_sweep(freq, admittance)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep")
    log_freq = np.log(freq)
    value = complex(np.interp(math.log(frequency), log_freq, admittance.real),
                    np.interp(math.log(frequency), log_freq, admittance.imag))
    impedance = 1 / value
    if impedance.real < 0 or impedance.imag >= 0:
        raise MeasureError(f"the admittance at {frequency:g} Hz is not that of a series R and C")
    return float(impedance.real), float(-1 / (2 * math.pi * frequency * impedance.imag))


def fit_cubic(output, core, swing):
    """Cubic term of the core from a DC swing sweep, over |v| <= swing: (a0, c3).

    The voltage across the core's inputs is taken as c0 + c1 v + c2 v^2 + c3 v^3
    of the output v, so the core's DC gain is 1/c1 and c3 (1/V^2) is the extra
    input that the output's swing asks for.
    """
    output = np.asarray(output, dtype=float)
    core = np.asarray(core, dtype=float)
    if output.shape != core.shape or output.ndim != 1:
        raise MeasureError("the swing sweep needs output and input points alike")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(core))):
        raise MeasureError("the swing sweep holds values that are not finite")
    keep = np.abs(output) <= swing
    if np.count_nonzero(keep) < 8 or np.max(output) < 0.9 * swing or np.min(output) > -0.9 * swing:
        raise MeasureError(f"the swing sweep does not span +-{swing:g} V with eight points")
    output, core = output[keep], core[keep]

    c3, c2, c1, c0 = np.polyfit(output, core, 3)
    if c1 <= 0:
        raise MeasureError("the core's DC gain is not positive in the swing sweep")
    if c1 + 3 * c3 * swing ** 2 <= 0:
        raise MeasureError("the fitted cubic term folds back within the sweep")
    return float(1 / c1), float(c3)


def fit_noise(freq, density, f_min, f_max):
    """White and flicker parts of a noise density in V/rtHz: (S_white, K_flicker).

    The power density is taken as S_white + K_flicker / f. Each point weighs by
    its own level, so the fit holds in relative terms across the band.
    """
    freq, density = _real_sweep(freq, density)
    keep = (freq >= f_min) & (freq <= f_max)
    if np.count_nonzero(keep) < 4:
        raise MeasureError(f"fewer than four noise points from {f_min:g} to {f_max:g} Hz")
    freq, power = freq[keep], density[keep] ** 2
    if np.any(power <= 0):
        raise MeasureError("the noise density is not positive across the band")

    basis = np.column_stack((1 / power, 1 / (freq * power)))
    white, flicker = np.linalg.lstsq(basis, np.ones_like(power), rcond=None)[0]
    if flicker < 0:
        white, flicker = 1 / np.mean(1 / power), 0.0
    elif white < 0:
        white, flicker = 0.0, 1 / np.mean(1 / (power * freq))
    return float(white), float(flicker)


def core_noise(noise_plot, blocks=("xcore", "xbias")):
    """Noise density of the devices in blocks, referred to the noise run's input.

    ngspice lists each noise generator's output density (onoise_DEVICE) and its
    parts (onoise_DEVICE_PART). Each device of the blocks is counted once, and
    the sum is referred to the input through the ratio of output to input density.
    """
    names = [name for name in noise_plot.variables if name.startswith("onoise_")]
    if "onoise_spectrum" not in names or "inoise_spectrum" not in noise_plot.variables:
        raise MeasureError("the noise run holds no output or input spectrum")
    devices = [name for name in names if name != "onoise_spectrum"]
    totals = [name for name in devices
              if not any(name.startswith(other + "_") for other in devices if other != name)]
    core = [name for name in totals if any(f".{block}." in name for block in blocks)]
    if not core:
        raise MeasureError(f"the noise run lists no generator in {', '.join(blocks)}")

    power = sum(np.abs(noise_plot[name]) ** 2 for name in core)
    gain = np.abs(noise_plot["onoise_spectrum"]) / np.abs(noise_plot["inoise_spectrum"])
    return noise_plot.scale.real, np.sqrt(power) / gain


def fit_network(freq, feedback, inputs, band):
    """Feedback network of one range from its admittances: (rin, rf, c).

    rin and rf come from the real parts at the lowest frequency, and c, the
    capacitance across rf, from the imaginary part over the band (f_lo, f_hi).
    """
    freq, feedback = _complex_sweep(freq, feedback)
    _, inputs = _complex_sweep(freq, inputs)
    if feedback[0].real <= 0 or inputs[0].real <= 0:
        raise MeasureError("a resistor of the feedback network conducts no current")
    keep = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(keep) < 3:
        raise MeasureError(f"fewer than three network points from {band[0]:g} to {band[1]:g} Hz")
    capacitance = feedback[keep].imag / (2 * math.pi * freq[keep])
    if np.any(capacitance <= 0):
        raise MeasureError("the feedback network is not capacitive across the band")
    return float(1 / inputs[0].real), float(1 / feedback[0].real), float(np.median(capacitance))


def fit_gain_step(freq, inputs, pad, rin):
    """Low-gain additions to the network from its admittances in low gain: (rser, rpad).

    rser is the input path's resistance at the lowest frequency less the full-gain
    input resistor rin, and rpad the resistance between the amplifier-input nodes.
    """
    freq, inputs = _complex_sweep(freq, inputs)
    _, pad = _complex_sweep(freq, pad)
    if inputs[0].real <= 0 or pad[0].real <= 0:
        raise MeasureError("a resistor of the low-gain network conducts no current")
    rser = 1 / inputs[0].real - rin
    if rser <= 0:
        raise MeasureError(f"the input path reads {1 / inputs[0].real:.4g} ohm in low gain, "
                           f"no more than the {rin:.4g} ohm of full gain")
    return float(rser), float(1 / pad[0].real)


def _levenberg_marquardt(residual, start, iterations):
    parameters = np.array(start, dtype=float)
    error = residual(parameters)
    cost = float(error @ error)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(parameters)))
        for index in range(len(parameters)):
            step = np.zeros_like(parameters)
            step[index] = 1e-6
            jacobian[:, index] = (residual(parameters + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            scaling = np.diag(np.diag(normal)) + 1e-12 * np.eye(len(parameters))
            update = np.linalg.lstsq(normal + damping * scaling, -gradient, rcond=None)[0]
            trial = parameters + update
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error)
            if trial_cost < cost:
                parameters, error, cost = trial, trial_error, trial_cost
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                return parameters
        if np.max(np.abs(update)) < 1e-10:
            break
    return parameters


def _rise_through(freq, values, level):
    """First frequency at which rising values pass level (log interpolation), or None."""
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    index = above[0]
    x0, x1 = math.log(freq[index - 1]), math.log(freq[index])
    y0, y1 = values[index - 1], values[index]
    return math.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def _complex_sweep(freq, response):
    freq, response = _sweep(np.real(np.asarray(freq)), np.asarray(response, dtype=complex))
    if not np.all(np.isfinite(response)):
        raise MeasureError("a sweep holds values that are not finite")
    return freq, response


def _real_sweep(freq, values):
    freq, values = _complex_sweep(freq, values)
    return freq, np.abs(values)
