import math

import numpy as np
import pytest

from conftest import run_measure
from measure import MeasureError, phase_margin, tian_loop_gain
from measure.benches import probe_loop_gain

FREQ = np.logspace(0, 10, 1001)

# Two-pole transconductor, output conductance and feedback divider
GM0, POLE1, POLE2 = 10e-3, 2 * math.pi * 1e4, 2 * math.pi * 5e5
G_OUT, R1, R2 = 1 / 40e3, 30e3, 10e3
BETA = R2 / (R1 + R2)
T0 = GM0 * BETA / (G_OUT + 1 / (R1 + R2))


def transconductance(s):
    return GM0 / ((1 + s / POLE1) * (1 + s / POLE2))


def probe_runs(sign=+1, reverse_cap=0.0):
    """Nodal solution of the loop for both injections at every frequency.

    Unknowns v(d), v(x), v(n), i(vprobe); the amplifier senses n and pulls
    sign * gm * v(n) out of d, so sign = +1 closes a negative feedback loop.
    """
    s = 2j * math.pi * FREQ
    gm = sign * transconductance(s)
    yr = s * reverse_cap
    # Rows: currents leaving d, x and n, then the probe source
    matrix = np.zeros((len(FREQ), 4, 4), dtype=complex)
    matrix[:, 0, 0] = G_OUT + yr
    matrix[:, 0, 2] = gm - yr
    matrix[:, 0, 3] = -1
    matrix[:, 1, 1:] = 1 / R1, -1 / R1, 1
    matrix[:, 2, 0] = -yr
    matrix[:, 2, 1] = -1 / R1
    matrix[:, 2, 2] = 1 / R1 + 1 / R2 + yr
    matrix[:, 3, :2] = -1, 1

    runs = []
    for vac, iac in ((1.0, 0.0), (0.0, 1.0)):
        excitation = np.broadcast_to(np.array([0, iac, 0, vac], dtype=complex), (len(FREQ), 4))
        solution = np.linalg.solve(matrix, excitation[..., None])[..., 0]
        runs += [solution[:, 1], solution[:, 3]]
    return runs


def analytic_margin():
    # |T| = 1 solved as a quadratic in w^2
    a, b = 1 / POLE1 ** 2, 1 / POLE2 ** 2
    w2 = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - T0 ** 2))) / (2 * a * b)
    wc = math.sqrt(w2)
    margin = 180 - math.degrees(math.atan(wc / POLE1) + math.atan(wc / POLE2))
    return margin, wc / (2 * math.pi)


def test_tian_gives_loaded_a_beta():
    loop_gain = tian_loop_gain(*probe_runs())
    s = 2j * math.pi * FREQ
    expected = transconductance(s) * BETA / (G_OUT + 1 / (R1 + R2))
    assert np.allclose(loop_gain, expected, rtol=1e-9)
    assert loop_gain[0].real == pytest.approx(T0, rel=1e-6)
    assert abs(np.angle(loop_gain[0], deg=True)) < 1


def test_phase_margin_of_two_pole_loop():
    margin, crossover = phase_margin(FREQ, tian_loop_gain(*probe_runs()))
    expected_margin, expected_crossover = analytic_margin()
    assert 20 < expected_margin < 70
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)


def test_positive_feedback_starts_near_180():
    loop_gain = tian_loop_gain(*probe_runs(sign=-1))
    assert abs(np.angle(loop_gain[0], deg=True)) > 179
    assert abs(loop_gain[0]) == pytest.approx(T0, rel=1e-6)


def test_reverse_transmission_matches_admittance_form():
    cap = 0.2e-12
    loop_gain = tian_loop_gain(*probe_runs(reverse_cap=cap))

    # Two-port admittances seen from (d, x), the other port grounded
    s = 2j * math.pi * FREQ
    gm, yr = transconductance(s), s * cap
    v_n_from_x = (1 / R1) / (1 / R1 + 1 / R2 + yr)
    v_n_from_d = yr / (1 / R1 + 1 / R2 + yr)
    y11 = G_OUT + yr + (gm - yr) * v_n_from_d
    y12 = (gm - yr) * v_n_from_x
    y21 = -v_n_from_d / R1
    y22 = (1 - v_n_from_x) / R1
    expected = (y12 + y21) / (y11 + y22)
    assert np.allclose(loop_gain, expected, rtol=1e-8)


def test_phase_margin_errors():
    with pytest.raises(MeasureError):
        phase_margin(FREQ, 0.5 / (1 + 1j * FREQ / 1e3))
    with pytest.raises(MeasureError):
        phase_margin(FREQ, 1e3 * np.ones_like(FREQ))


# Fully differential loop simulated by ngspice

FD_NODES = ("v(xp)", "v(xn)")
FD_PROBES = ("i(vprobep)", "i(vproben)")


def expected_fd_loop_gain(freq, mode):
    # Element values of cases/loop_fd.cir, one side of the loop
    s = 2j * math.pi * freq
    stage_one = 1 / 100e3 + s * 20e-12 + (2 / 20e3 if mode == "dm" else 0)
    forward = 1e-3 * 0.5e-3 / stage_one * 10e3 / 40e3
    return forward / (1 / 20e3 + s * 0.6e-12 + 1 / 40e3)


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_probe_loop_gain_on_ngspice_probes(loop_raw, mode):
    freq, loop_gain = probe_loop_gain(loop_raw / f"loop_{mode}_v.raw", loop_raw / f"loop_{mode}_i.raw",
                                      mode, nodes=FD_NODES, probes=FD_PROBES)
    expected = expected_fd_loop_gain(freq, mode)
    assert np.allclose(loop_gain, expected, rtol=1e-4)

    margin, crossover = phase_margin(freq, loop_gain)
    expected_margin, expected_crossover = phase_margin(freq, expected)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert crossover == pytest.approx(expected_crossover, rel=0.002)
    assert abs(np.angle(loop_gain[0], deg=True)) < 0.1


def test_probe_loop_gain_rejects_swapped_mode(loop_raw):
    freq, loop_gain = probe_loop_gain(loop_raw / "loop_dm_v.raw", loop_raw / "loop_dm_i.raw",
                                      "cm", nodes=FD_NODES, probes=FD_PROBES)
    with pytest.raises(MeasureError):
        phase_margin(freq, loop_gain)


def test_loop_bench_on_missing_runs(tmp_path):
    result = run_measure("bench", "loop", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "loop_fast_dm_v.raw" in result.stderr
