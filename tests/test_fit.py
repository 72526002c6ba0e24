import math

import numpy as np
import pytest

from conftest import run_measure, write_ac_raw
from measure.figures import MeasureError
from measure.fit import (fit_cubic, fit_gain_step, fit_network, fit_noise, fit_series_rc,
                         fit_open_loop, loop_crossover, open_loop)
from measure.model import fit_network_runs, fit_parameters
from measure.raw import RawFileError

FREQ = np.logspace(3, 8, 201)


@pytest.mark.parametrize("a0, f1, f2", [(2000, 30e3, 40e6), (400, 150e3, 8e6)])
def test_two_pole_fitted_back(a0, f1, f2):
    gain = open_loop(FREQ, a0, f1, f2)
    fitted = fit_open_loop(FREQ, gain, np.ones_like(FREQ), 20e6)
    assert fitted[0] == pytest.approx(a0, rel=1e-3)
    assert fitted[1] == pytest.approx(f1, rel=1e-3)
    assert fitted[2] == pytest.approx(f2, rel=1e-3)
    assert fitted[3] > 1e3 * 20e6


def test_two_pole_and_zero_fitted_back():
    gain = open_loop(FREQ, 400, 130e3, 1.5e6, 3e6)
    _, f1, f2, fz = fit_open_loop(FREQ, gain, np.ones_like(FREQ), 20e6)
    assert (f1, f2, fz) == pytest.approx((130e3, 1.5e6, 3e6), rel=1e-3)


def test_first_pole_near_sweep_start_fails():
    gain = open_loop(FREQ, 2000, 3e3, 40e6)
    with pytest.raises(MeasureError):
        fit_open_loop(FREQ, gain, np.ones_like(FREQ), 20e6)


def test_weight_limits_the_fit():
    # A third pole above the weighted band leaves the two poles in place
    gain = open_loop(FREQ, 1000, 30e3, 5e6) / (1 + 1j * FREQ / 60e6)
    weight = np.where(FREQ < 3e6, 1.0, 1e-6)
    _, f1, f2, _ = fit_open_loop(FREQ, gain, weight, 20e6)
    assert f1 == pytest.approx(30e3, rel=0.01)
    assert f2 == pytest.approx(5e6, rel=0.1)


def test_loop_crossover_of_single_pole():
    gain = open_loop(FREQ, 1000, 10e3, 1e12)
    assert loop_crossover(FREQ, gain, 0.1) == pytest.approx(1e6, rel=0.01)


def test_known_cubic():
    output = np.linspace(-0.65, 0.65, 53)
    core = 1e-4 + (output + 2.5 * output ** 3) / 400 + 3e-5 * output ** 2
    a0, c3 = fit_cubic(output, core, 0.5)
    assert a0 == pytest.approx(400, rel=1e-9)
    assert c3 == pytest.approx(2.5 / 400, rel=1e-9)


def test_known_noise():
    density = np.sqrt(2e-17 + 4e-12 / FREQ)
    white, flicker = fit_noise(FREQ, density, 1e3, 3e6)
    assert white == pytest.approx(2e-17, rel=1e-6)
    assert flicker == pytest.approx(4e-12, rel=1e-6)


def test_known_network_and_series_rc():
    feedback = 1 / 34.8e3 + 2j * math.pi * FREQ * 150e-15
    inputs = np.full_like(feedback, 1 / 2.9e3)
    rin, rf, capacitance = fit_network(FREQ, feedback, inputs, (1e6, 10e6))
    assert (rin, rf, capacitance) == pytest.approx((2.9e3, 34.8e3, 150e-15), rel=1e-9)

    admittance = 1 / (5e3 + 1 / (2j * math.pi * FREQ * 2e-12))
    assert fit_series_rc(FREQ, admittance, 4e6) == pytest.approx((5e3, 2e-12), rel=1e-3)


def test_known_gain_step():
    # A little capacitance on the series section leaves the lowest frequency's reading
    inputs = 1 / (2.858e3 + 10.15e3) + 2j * math.pi * FREQ * 20e-15
    pad = np.full_like(inputs, 1 / 8.7e3)
    rser, rpad = fit_gain_step(FREQ, inputs, pad, 2.858e3)
    assert rser == pytest.approx(10.15e3, rel=1e-6)
    assert rpad == pytest.approx(8.7e3, rel=1e-9)


@pytest.mark.parametrize("damage", ["no_series", "open_pad", "nan"])
def test_broken_gain_step_fails(damage):
    inputs = np.full(len(FREQ), 1 / 13e3, dtype=complex)
    pad = np.full(len(FREQ), 1 / 8.7e3, dtype=complex)
    if damage == "no_series":
        inputs[:] = 1 / 2.85e3
    elif damage == "open_pad":
        pad[:] = 0
    else:
        pad[7] = np.nan
    with pytest.raises(MeasureError):
        fit_gain_step(FREQ, inputs, pad, 2.858e3)


def write_network_runs(folder, rf_low=34.8e3):
    """Admittances of a network with the values of tt, as network.sp writes them."""
    for span, capacitance in (("fast", 150e-15), ("slow", 5e-12)):
        feedback = 1 / 34.8e3 + 2j * math.pi * FREQ * capacitance
        feedback_low = 1 / rf_low + 2j * math.pi * FREQ * capacitance
        runs = {
            f"feedback_{span}": feedback,
            f"input_{span}": np.full_like(feedback, 1 / 2.9e3),
            f"feedback_{span}_low": feedback_low,
            f"input_{span}_low": np.full_like(feedback, 1 / 13.05e3),
            f"pad_{span}_low": np.full_like(feedback, 1 / 8.7e3),
        }
        for name, admittance in runs.items():
            write_ac_raw(folder / f"{name}.raw", FREQ, {"admittance": admittance})


def test_network_in_both_gains(tmp_path):
    write_network_runs(tmp_path)
    parameters = fit_network_runs(tmp_path)
    expected = {"rin": 2.9e3, "rf": 34.8e3, "rser": 10.15e3, "rpad": 8.7e3,
                "cf_fast": 150e-15, "cf_slow": 5e-12}
    assert parameters == pytest.approx(expected, rel=1e-6)


def test_feedback_resistor_that_moves_with_gain_fails(tmp_path):
    write_network_runs(tmp_path, rf_low=36e3)
    with pytest.raises(MeasureError, match="feedback resistor"):
        fit_network_runs(tmp_path)


def test_missing_pad_run_fails(tmp_path):
    write_network_runs(tmp_path)
    (tmp_path / "pad_slow_low.raw").unlink()
    with pytest.raises(RawFileError):
        fit_network_runs(tmp_path)


@pytest.mark.parametrize("damage", ["nan", "short", "negative"])
def test_garbled_sweeps_fail(damage):
    gain = open_loop(FREQ, 400, 150e3, 8e6)
    output = np.linspace(-0.6, 0.6, 41)
    core = output / 400
    if damage == "nan":
        gain[50] = np.nan
        core[10] = np.nan
    elif damage == "short":
        gain, output, core = gain[:5], output[:5], core[:5]
    else:
        gain, core = -gain, -core
    with pytest.raises(MeasureError):
        fit_open_loop(FREQ[:len(gain)], gain, np.ones(len(gain)), 20e6)
    with pytest.raises(MeasureError):
        fit_cubic(output, core, 0.5)


def test_cubic_needs_the_whole_swing():
    output = np.linspace(-0.3, 0.3, 41)
    with pytest.raises(MeasureError):
        fit_cubic(output, output / 400, 0.5)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(RawFileError):
        fit_parameters(tmp_path)


def test_garbled_run_fails(rc_raw, tmp_path):
    for name in ("feedback_fast.raw", "input_fast.raw"):
        (tmp_path / name).write_bytes((rc_raw / "rc_ascii.raw").read_bytes()[:300])
    with pytest.raises(RawFileError):
        fit_parameters(tmp_path)


def test_command_needs_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    result = run_measure("model", "--dir", tmp_path)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def test_integrated_white_noise():
    from measure.sweeps import integrated
    density = np.full_like(FREQ, 10e-9)
    assert integrated(FREQ, density, (1e4, 1e6)) == pytest.approx(10e-9 * math.sqrt(0.99e6),
                                                                   rel=1e-4)
    with pytest.raises(MeasureError):
        integrated(FREQ, density, (1e2, 1e6))
