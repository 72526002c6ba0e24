"""Figures of merit from AC sweeps and transient records."""

import math

import numpy as np


class MeasureError(Exception):
    pass


HALF_POWER_DB = 10 * math.log10(2)


def differential(p, n):
    return (np.asarray(p) - np.asarray(n)) / 2


def common(p, n):
    return (np.asarray(p) + np.asarray(n)) / 2


def bandwidth(freq, response, ref_freq):
    freq, response = _sweep(freq, response)
    if not freq[0] <= ref_freq < freq[-1]:
        raise MeasureError(
            f"reference {ref_freq:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    log_freq = np.log10(freq)
    level = _db(response)
    log_ref = math.log10(ref_freq)
    ref_level = _level_at(log_freq, level, ref_freq)
    target = ref_level - HALF_POWER_DB

    # Search from the reference point up
    above = freq > ref_freq
    x = np.concatenate(([log_ref], log_freq[above]))
    y = np.concatenate(([ref_level], level[above]))
    crossings = np.nonzero(y <= target)[0]
    if len(crossings) == 0:
        raise MeasureError(
            f"response stays within 3 dB of its level at {ref_freq:g} Hz up to {freq[-1]:g} Hz")
    k = crossings[0]
    fraction = (y[k - 1] - target) / (y[k - 1] - y[k])
    return float(10 ** (x[k - 1] + fraction * (x[k] - x[k - 1])))


def level_db(freq, response, frequency):
    """Level of a swept response at one frequency, interpolated in dB over log frequency."""
    freq, response = _sweep(freq, response)
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(f"{frequency:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return _level_at(np.log10(freq), _db(response), frequency)


def _db(response):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(response))


def _level_at(log_freq, level, frequency):
    value = np.interp(math.log10(frequency), log_freq, level)
    if not np.isfinite(value):
        raise MeasureError(f"response is zero or not finite at {frequency:g} Hz")
    return float(value)


def tian_loop_gain(av, bv, ai, bi):
    """Loop gain T from the two probe runs, T > 0 at low frequency for negative feedback.

    Probe: vprobe x d dc 0 ac {vac} and iprobe 0 x dc 0 ac {iac}, with d the
    driving side of the break and x the side it drives. av, bv are v(x) and
    i(vprobe) with vac=1, iac=0; ai, bi the same with vac=0, iac=1.

    With Y the admittance matrix of the circuit seen from (d, x), currents
    taken into the circuit,

        av = (y11 + y21)/S    bv = -det(Y)/S    ai = 1/S    bi = (y11 + y12)/S
        S = y11 + y12 + y21 + y22,

    so E = 2(bv ai - av bi) + av + bi = (y12 + y21)/S and

        T = E/(1 - E) = (y12 + y21)/(y11 + y22),    1 + T = S/(y11 + y22).

    S vanishes at the closed-loop poles. The reference y11 + y22 adds the
    admittances of the two sides, each with the other side grounded, so T is
    zero when nothing crosses the break. For a unilateral loop (y21 = 0) T
    is A*beta with the loading of both sides included; positive feedback
    gives T near -|T| at low frequency.
    """
    av, bv, ai, bi = (np.asarray(value, dtype=complex) for value in (av, bv, ai, bi))
    if not av.shape == bv.shape == ai.shape == bi.shape:
        raise MeasureError("probe vectors differ in length")
    e = 2 * (bv * ai - av * bi) + av + bi
    with np.errstate(divide="ignore", invalid="ignore"):
        return e / (1 - e)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and crossover frequency in Hz of T."""
    freq, loop_gain = _sweep(freq, loop_gain)
    magnitude = np.abs(loop_gain)
    if not magnitude[0] >= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.4g} is below 1 at the lowest frequency {freq[0]:g} Hz")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise MeasureError(f"|T| does not fall below 1 up to {freq[-1]:g} Hz")
    k = crossings[0]

    log_freq = np.log10(freq[k:k + 2])
    with np.errstate(divide="ignore"):
        log_level = np.log10(magnitude[k:k + 2])
    fraction = log_level[0] / (log_level[0] - log_level[1])
    crossover = 10 ** (log_freq[0] + fraction * (log_freq[1] - log_freq[0]))

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_at_crossover = phase[k] + fraction * (phase[k + 1] - phase[k])
    return float(180 + phase_at_crossover), float(crossover)


def hd3_dbc(time, signal, f0, periods, points_per_period=512):
    """HD3 in dBc over the last whole periods of the record, without a window."""
    time, signal = _record(time, signal)
    periods = int(periods)
    if periods < 1 or f0 <= 0:
        raise MeasureError(f"need f0 > 0 and at least one period, got f0={f0:g}, periods={periods}")
    window = periods / f0
    start = time[-1] - window
    if start < time[0] - 1e-9 * window:
        raise MeasureError(
            f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods of {f0:g} Hz")

    count = periods * points_per_period
    grid = start + np.arange(count) * (window / count)
    spectrum = np.abs(np.fft.rfft(_resample(time, signal, grid)))
    fundamental, third = spectrum[periods], spectrum[3 * periods]
    if fundamental == 0:
        raise MeasureError(f"no tone at {f0:g} Hz in the last {periods} periods")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(third / fundamental))


def tone_amplitude(time, signal, f0, t_start, t_stop, points_per_period=64, also=()):
    """Amplitude of the f0 component over the whole periods ending at t_stop.

    Tones at the frequencies in also are fitted alongside, so the window need
    not hold whole periods of them.
    """
    time, signal = _record(time, signal)
    if any(frequency <= 0 or frequency == f0 for frequency in also):
        raise MeasureError(f"tones fitted alongside {f0:g} Hz must be positive and differ from it: {also}")
    frequencies = (f0, *also)
    coefficients, _ = _tone_fit(time, signal, f0, t_start, t_stop, frequencies, points_per_period)
    return float(math.hypot(coefficients[0], coefficients[1]))


def tone_residual(time, signal, f0, t_start, t_stop, harmonics=3, points_per_period=64):
    """The record less its steady tone: (time, residual, amplitude of f0).

    The offset, f0 and its harmonics up to the given order are fitted over the
    whole periods ending at t_stop and subtracted over the whole record.
    """
    time, signal = _record(time, signal)
    frequencies = tuple(f0 * order for order in range(1, int(harmonics) + 1))
    if not frequencies:
        raise MeasureError(f"need at least the fundamental, got harmonics={harmonics}")
    coefficients, origin = _tone_fit(time, signal, f0, t_start, t_stop, frequencies,
                                     points_per_period * len(frequencies))
    steady = _tone_basis(time - origin, frequencies) @ coefficients
    return time, signal - steady, float(math.hypot(coefficients[0], coefficients[1]))


def _tone_fit(time, signal, f0, t_start, t_stop, frequencies, points_per_period):
    """Least-squares cosine, sine and offset terms over the whole periods of f0 ending at t_stop."""
    periods = math.floor((t_stop - t_start) * f0 + 1e-9)
    if periods < 1 or f0 <= 0:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s holds no whole period of {f0:g} Hz")
    span = (time[-1] - time[0]) * 1e-9
    if t_start < time[0] - span or t_stop > time[-1] + span:
        raise MeasureError(
            f"window {t_start:g} to {t_stop:g} s exceeds the record {time[0]:g} to {time[-1]:g} s")

    window = periods / f0
    count = periods * points_per_period
    offset = np.arange(count) * (window / count)
    origin = t_stop - window
    samples = _resample(time, signal, origin + offset)
    coefficients = np.linalg.lstsq(_tone_basis(offset, frequencies), samples, rcond=None)[0]
    return coefficients, origin


def _tone_basis(time, frequencies):
    columns = []
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * time
        columns += [np.cos(angle), np.sin(angle)]
    columns.append(np.ones_like(time))
    return np.column_stack(columns)


def settle_time(time, signal, target, band, t_from):
    """Time after t_from at which the signal enters target +- band for good."""
    time, signal = _record(time, signal)
    if not time[0] <= t_from < time[-1]:
        raise MeasureError(f"t_from = {t_from:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    error = signal - target
    if abs(error[-1]) > band:
        raise MeasureError(
            f"signal ends {error[-1]:+.4g} from target {target:g}, outside the band +-{band:g}")

    # Record from t_from on
    later = time > t_from
    first = np.interp(t_from, time, error)
    time = np.concatenate(([t_from], time[later]))
    error = np.concatenate(([first], error[later]))

    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    edge = band if error[k] > 0 else -band
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - t_from)


def worst(values, sense):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if np.isnan(values).any():
        raise MeasureError(f"NaN among the values: {values.tolist()}")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    if sense == "abs":
        return float(np.abs(values).max())
    raise ValueError(f"sense must be 'max', 'min' or 'abs', not {sense!r}")


# Input checks

def _sweep(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    if freq.ndim != 1 or freq.shape != response.shape or freq.size < 2:
        raise MeasureError("frequency and response must be 1-D, of equal length, with 2 points or more")
    if not (freq > 0).all() or not (np.diff(freq) > 0).all():
        raise MeasureError("frequencies must be positive and increasing")
    return freq, response


def _record(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if np.iscomplexobj(signal):
        raise MeasureError("transient signal is complex")
    signal = signal.astype(float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be 1-D, of equal length, with 2 points or more")
    step = np.diff(time)
    if not np.isfinite(time).all() or (step < 0).any():
        raise MeasureError("time is not increasing")

    # ngspice repeats a time point at breakpoints; the later value is kept
    keep = np.append(step > 0, True)
    return time[keep], signal[keep]


def _resample(time, signal, grid):
    """Cubic Hermite interpolation on a non-uniform grid.

    On an irregular grid of 100 points a period, linear interpolation adds
    harmonics near -75 dBc; the three-point slopes used here bring that to
    about -110 dBc, which HD3 figures of a linear amplifier need.
    """
    step = np.diff(time)
    slope = np.diff(signal) / step
    derivative = np.empty_like(signal)
    if len(step) == 1:
        derivative[:] = slope[0]
    else:
        derivative[1:-1] = (step[1:] * slope[:-1] + step[:-1] * slope[1:]) / (step[:-1] + step[1:])
        derivative[0] = ((2 * step[0] + step[1]) * slope[0] - step[0] * slope[1]) / (step[0] + step[1])
        derivative[-1] = ((2 * step[-1] + step[-2]) * slope[-1] - step[-1] * slope[-2]) / (step[-1] + step[-2])

    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(step) - 1)
    h = step[index]
    u = np.clip((grid - time[index]) / h, 0.0, 1.0)
    u2, u3 = u * u, u * u * u
    return ((2 * u3 - 3 * u2 + 1) * signal[index]
            + (u3 - 2 * u2 + u) * h * derivative[index]
            + (-2 * u3 + 3 * u2) * signal[index + 1]
            + (u3 - u2) * h * derivative[index + 1])
