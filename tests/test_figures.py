import math

import numpy as np
import pytest

from conftest import irregular_time
from measure import (
    MeasureError,
    bandwidth,
    common,
    differential,
    hd3_dbc,
    settle_time,
    tone_amplitude,
    tone_residual,
    worst,
)

RC_CORNER = 1 / (2 * math.pi * 1e3 * 1e-9)


# Bandwidth

def test_bandwidth_of_rc():
    freq = np.logspace(1, 8, 141)
    response = 1 / (1 + 1j * freq / RC_CORNER)
    assert bandwidth(freq, response, 1e3) == pytest.approx(159.15e3, rel=0.005)
    assert bandwidth(freq, 5 * response, 1234.5) == pytest.approx(RC_CORNER, rel=0.005)


def test_bandwidth_takes_the_edge_above_the_reference():
    freq = np.logspace(1, 9, 161)
    s = 1j * freq
    band_pass = (s / 1e3) / ((1 + s / 1e3) * (1 + s / 1e6))
    assert bandwidth(freq, band_pass, 3e4) == pytest.approx(1e6, rel=0.01)


def test_bandwidth_raises_when_response_never_falls():
    freq = np.logspace(1, 8, 141)
    high_pass = (1j * freq / RC_CORNER) / (1 + 1j * freq / RC_CORNER)
    with pytest.raises(MeasureError):
        bandwidth(freq, high_pass, 1e3)
    with pytest.raises(MeasureError):
        bandwidth(freq, high_pass, 1e9)


# Harmonic distortion

def test_hd3_of_cubic_term():
    f0, amplitude, a3 = 1e6, 0.8, 0.05
    time = irregular_time(12 / f0, 12 * 150, seed=3)
    x = amplitude * np.sin(2 * np.pi * f0 * time + 0.3)
    signal = x + a3 * x ** 3

    # Start-up junk in the first periods must fall outside the window
    signal = signal + 0.3 * np.exp(-time * f0 / 0.5)

    expected = 20 * math.log10((a3 * amplitude ** 3 / 4) / (amplitude + 3 * a3 * amplitude ** 3 / 4))
    assert hd3_dbc(time, signal, f0, 8) == pytest.approx(expected, abs=0.2)


def test_hd3_raises_on_short_record():
    time = irregular_time(3e-6, 300, seed=4)
    with pytest.raises(MeasureError):
        hd3_dbc(time, np.sin(2 * np.pi * 1e6 * time), 1e6, 4)


def test_tone_amplitude():
    f0 = 2e6
    time = irregular_time(10 / f0, 1000, seed=5)
    phase = 2 * np.pi * f0 * time
    signal = 0.5 + 0.37 * np.sin(phase + 1.0) + 0.05 * np.sin(3 * phase)
    assert tone_amplitude(time, signal, f0, 2 / f0, 9.5 / f0) == pytest.approx(0.37, rel=1e-4)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, f0, 2 / f0, 2.5 / f0)


def test_tone_amplitude_with_a_slow_tone_alongside():
    f0, slow = 200e3, 20e3
    time = irregular_time(30e-6, 3000, seed=13)
    signal = 0.1 * np.sin(2 * np.pi * f0 * time + 0.2) + 0.1 * np.sin(2 * np.pi * slow * time + 0.4)

    # Four periods of f0 hold 0.4 of a period of the slow tone
    assert tone_amplitude(time, signal, f0, 10e-6, 30e-6, also=(slow,)) == pytest.approx(0.1, rel=1e-4)
    assert tone_amplitude(time, signal, f0, 10e-6, 30e-6) != pytest.approx(0.1, rel=1e-2)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, f0, 10e-6, 30e-6, also=(f0,))


def test_tone_residual_leaves_the_transient():
    f0 = 1e6
    time = irregular_time(12e-6, 2400, seed=14)
    phase = 2 * np.pi * f0 * time
    transient = 0.05 * np.exp(-time / 1e-6)
    signal = 0.01 + 0.3 * np.cos(phase - 0.7) + 0.004 * np.sin(2 * phase) + 0.006 * np.sin(3 * phase)
    record, residual, amplitude = tone_residual(time, signal + transient, f0, 8e-6, 12e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-5)
    assert np.abs(residual - np.interp(record, time, transient)).max() < 1e-5

    # The third harmonic stays in the residual when only two are fitted
    _, residual, _ = tone_residual(time, signal, f0, 8e-6, 12e-6, harmonics=2)
    assert np.abs(residual).max() == pytest.approx(0.006, rel=0.01)
    with pytest.raises(MeasureError):
        tone_residual(time, signal, f0, 11e-6, 12.5e-6)


# Settling

def test_settle_time_of_exponential():
    tau = 1e-6
    time = irregular_time(20e-6, 4000, seed=6)
    signal = np.where(time < 2e-6, 0.0, 1 - np.exp(-(time - 2e-6) / tau))
    assert settle_time(time, signal, 1.0, 0.01, 2e-6) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settle_time_counts_the_last_entry():
    time = np.linspace(0, 10, 100001)
    signal = 1 - np.exp(-time) * np.cos(2 * np.pi * time)
    band = 0.02
    result = settle_time(time, signal, 1.0, band, 0.0)
    later = time > result + 1e-3
    assert np.all(np.abs(signal[later] - 1) <= band)
    assert abs(signal[np.searchsorted(time, result) - 2] - 1) > band
    with pytest.raises(MeasureError):
        settle_time(time, signal, 1.5, band, 0.0)


# Worst case and mode helpers

def test_worst_in_both_orders():
    assert worst([1, 3], "max") == 3
    assert worst([3, 1], "max") == 3
    assert worst([1, 3], "min") == 1
    assert worst([3, 1], "min") == 1
    assert worst([-2, 1], "abs") == 2
    assert worst([1, -2], "abs") == 2


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "min")


def test_differential_and_common():
    assert differential(3.0, 1.0) == 1.0
    assert common(3.0, 1.0) == 2.0
