import itertools
import math

import numpy as np
import pytest

from conftest import irregular_time, run_measure, write_ac_raw, write_raw
from measure import MeasureError, RawFileError
from measure import benches


# Function testbench

def function_record(path, gains_db, common=0.38):
    time = irregular_time(330e-6, 66000, seed=7)
    fast = 0.02 * np.sin(2 * np.pi * benches.FAST_TONE_HZ * time)
    slow = 0.02 * np.sin(2 * np.pi * benches.SLOW_TONE_HZ * time + 0.4)
    gain = {name: 10 ** (value / 20) for name, value in gains_db.items()}

    # Each segment's gain applies from the range change or gain step that starts it
    output = (fast + slow) * np.select(
        [time < 100e-6, time < 230e-6, time < 300e-6],
        [gain["fast"], gain["slow"], gain["fast_again"]], gain["low"])
    write_raw(path / "function.raw", time, {
        "v(outp)": common + output / 2,
        "v(outn)": common - output / 2,
        "v(emf_p)": fast + 0.6,
        "v(emf_n)": 0.6 - slow,
    })


def test_function_gains_and_worst_error(tmp_path):
    function_record(tmp_path, {"fast": 19.8, "slow": 20.45, "fast_again": 19.9, "low": 8.1})
    figures = dict(benches.function(tmp_path))
    assert figures["gain_fast_db"] == pytest.approx(19.8, abs=0.01)
    assert figures["gain_slow_db"] == pytest.approx(20.45, abs=0.01)
    assert figures["gain_fast_again_db"] == pytest.approx(19.9, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.45, abs=0.01)


def test_function_error_takes_a_low_gain_too(tmp_path):
    function_record(tmp_path, {"fast": 20.1, "slow": 20.05, "fast_again": 19.3, "low": 8.0})
    assert dict(benches.function(tmp_path))["gain_error_db"] == pytest.approx(0.7, abs=0.01)


def test_function_low_gain_window(tmp_path):
    # The slow tone runs on through a window of 0.4 of its period
    function_record(tmp_path, {"fast": 20.0, "slow": 20.0, "fast_again": 20.0, "low": 7.55})
    figures = dict(benches.function(tmp_path))
    assert figures["gain_low_db"] == pytest.approx(7.55, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=0.01)


def test_function_missing_record_fails(tmp_path):
    with pytest.raises(RawFileError):
        benches.function(tmp_path)


# Startup testbench

def settling_record(path, case, settle_us, final=0.39, vrep=0.39, stop=40e-6,
                    replica=benches.REPLICA_VECTORS[0]):
    """Outputs that start 0.5 V from the final level and decay to 10 mV off it in settle_us."""
    time = irregular_time(stop, int(stop * 2e8), seed=8)
    tau = settle_us * 1e-6 / math.log(0.5 / 0.01)
    start = final + (0.5 if case == "high" else -0.5)
    decay = np.exp(-np.clip(time - benches.STARTUP_RELEASE_S, 0, None) / tau)
    common = final + (start - final) * decay
    write_raw(path, time, {"v(outp)": common, "v(outn)": common, replica: np.full_like(time, vrep)})


def startup_records(path, settle_us, final=0.39, vrep=0.39):
    for span in benches.STARTUP_RANGES:
        for case in benches.STARTUP_CASES:
            settling_record(path / f"startup_{case}_{span}.raw", case, settle_us[(case, span)], final, vrep)


def test_startup_worst_case(tmp_path):
    settle = {(case, span): 2.0 for case in benches.STARTUP_CASES for span in benches.STARTUP_RANGES}
    settle[("high", "slow")] = 7.0
    startup_records(tmp_path, settle)
    figures = dict(benches.startup(tmp_path))
    expected = 7.0 * math.log(0.5 / 0.03) / math.log(0.5 / 0.01)
    assert figures["settle_high_slow_us"] == pytest.approx(expected, rel=0.02)
    assert figures["settle_us"] == pytest.approx(expected, rel=0.02)


def test_startup_outside_the_band_fails(tmp_path):
    settle = {(case, span): 2.0 for case in benches.STARTUP_CASES for span in benches.STARTUP_RANGES}
    startup_records(tmp_path, settle, final=0.45, vrep=0.39)
    with pytest.raises(MeasureError):
        benches.startup(tmp_path)


def test_startup_reads_the_schematic_replica(tmp_path):
    settle = {(case, span): 2.0 for case in benches.STARTUP_CASES for span in benches.STARTUP_RANGES}
    startup_records(tmp_path, settle)
    settling_record(tmp_path / "startup_low_fast.raw", "low", 3.0, replica="v(xdut.xcore.xcm.vrep)")
    expected = 3.0 * math.log(0.5 / 0.03) / math.log(0.5 / 0.01)
    assert dict(benches.startup(tmp_path))["settle_low_fast_us"] == pytest.approx(expected, rel=0.02)


def test_startup_without_replica_fails(tmp_path):
    settle = {(case, span): 2.0 for case in benches.STARTUP_CASES for span in benches.STARTUP_RANGES}
    startup_records(tmp_path, settle)
    settling_record(tmp_path / "startup_ramp_slow.raw", "ramp", 2.0, replica="v(vrep)")
    with pytest.raises(RawFileError, match="no replica level"):
        benches.startup(tmp_path)


# Release testbench

RELEASE_PEAK_S = 2e-6


def release_records(path, peaks, settled_dips, final=0.38, held_settle_us=1.5):
    """Outputs off until release, then at the final level with a bump at 2 us and a dip in the last us.

    A spike during power-down and a deeper dip before the settled stretch count for neither figure.
    """
    for span, stop in (("fast", 8e-6), ("slow", 10e-6)):
        dip_at = stop - 1e-6
        time = irregular_time(stop, 4000, seed=13)
        time = np.union1d(time, [RELEASE_PEAK_S, dip_at])
        since = np.clip(time - benches.RELEASE_POWER_DOWN_S, 0, None)
        level = final * (1 - np.exp(-since / 0.02e-6))
        level += peaks[span] * np.exp(-((time - RELEASE_PEAK_S) / 0.1e-6) ** 2)
        level -= settled_dips[span] * np.exp(-((time - dip_at) / 0.1e-6) ** 2)
        level -= 0.1 * np.exp(-((time - (stop - 3e-6)) / 0.1e-6) ** 2)
        level += np.where(time < 0.5e-6, 0.7, 0)
        write_raw(path / f"release_{span}.raw", time, {"v(outp)": level + 0.01, "v(outn)": level - 0.01})
    settling_record(path / "release_high_slow.raw", "high", held_settle_us, stop=26e-6,
                    replica="v(xdut.xcore.xcm.vrep)")


def test_release_peak_settled_level_and_held_start(tmp_path):
    release_records(tmp_path, {"fast": 0.14, "slow": 0.05}, {"fast": 0.004, "slow": 0.02})
    figures = dict(benches.release(tmp_path))
    assert figures["vocm_max_fast_v"] == pytest.approx(0.52, abs=1e-6)
    assert figures["vocm_max_slow_v"] == pytest.approx(0.43, abs=1e-6)
    assert figures["vocm_settled_fast_v"] == pytest.approx(0.376, abs=1e-6)
    assert figures["vocm_settled_slow_v"] == pytest.approx(0.36, abs=1e-6)
    expected = 1.5 * math.log(0.5 / 0.03) / math.log(0.5 / 0.01)
    assert figures["settle_high_slow_us"] == pytest.approx(expected, rel=0.02)


def test_release_held_start_as_in_the_startup_bench(tmp_path):
    release_records(tmp_path, {"fast": 0.1, "slow": 0.1}, {"fast": 0.0, "slow": 0.0}, held_settle_us=4.0)
    settle = {(case, span): 2.0 for case in benches.STARTUP_CASES for span in benches.STARTUP_RANGES}
    settle[("high", "slow")] = 4.0
    startup_records(tmp_path, settle)
    assert (dict(benches.release(tmp_path))["settle_high_slow_us"]
            == pytest.approx(dict(benches.startup(tmp_path))["settle_high_slow_us"], rel=1e-3))


def test_release_missing_record_fails(tmp_path):
    release_records(tmp_path, {"fast": 0.1, "slow": 0.1}, {"fast": 0.0, "slow": 0.0})
    (tmp_path / "release_high_slow.raw").unlink()
    result = run_measure("bench", "release", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "release_high_slow.raw" in result.stderr


def test_release_truncated_record_fails(tmp_path):
    release_records(tmp_path, {"fast": 0.1, "slow": 0.1}, {"fast": 0.0, "slow": 0.0})
    content = (tmp_path / "release_slow.raw").read_bytes()
    (tmp_path / "release_slow.raw").write_bytes(content[:len(content) * 2 // 3])
    result = run_measure("bench", "release", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "release_slow.raw" in result.stderr and "truncated" in result.stderr


def test_release_garbled_header_fails(tmp_path):
    release_records(tmp_path, {"fast": 0.1, "slow": 0.1}, {"fast": 0.0, "slow": 0.0})
    content = (tmp_path / "release_fast.raw").read_bytes()
    (tmp_path / "release_fast.raw").write_bytes(content.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawFileError):
        benches.release(tmp_path)


def test_release_record_too_short_to_settle_fails(tmp_path):
    release_records(tmp_path, {"fast": 0.1, "slow": 0.1}, {"fast": 0.0, "slow": 0.0})
    time = irregular_time(2.5e-6, 500, seed=14)
    write_raw(tmp_path / "release_fast.raw", time, {"v(outp)": 0.38 + 0 * time, "v(outn)": 0.38 + 0 * time})
    with pytest.raises(MeasureError, match="too soon"):
        benches.release(tmp_path)


# Rejection testbench

REJECTION_FREQ = np.logspace(3, 7, 161)
REJECTION_POLES_HZ = {"fast": 5e6, "slow": 500e3}


def rejection_responses(span):
    """Gain of 10 with one pole; leaks to the outputs with a zero at 100 kHz or 1 MHz."""
    s = 1j * REJECTION_FREQ
    return {
        "dm": 10 / (1 + s / REJECTION_POLES_HZ[span]),
        "cm": 2e-4 * (1 + s / 1e6),
        "supply": 1e-3 * (1 + s / 1e5),
        "supply_cm": 0.02 * (1 + s / 1e6),
    }


def rejection_records(path, low_hz=1e3):
    """Both gains; the low gain's signal path is a quarter of the full gain's."""
    freq = REJECTION_FREQ[REJECTION_FREQ >= low_hz]
    ones = np.ones(len(freq), dtype=complex)
    for (span, _), gain_name in itertools.product(benches.REJECTION_RANGES, ("full", "low")):
        gain = {name: response[-len(freq):] for name, response in rejection_responses(span).items()}
        if gain_name == "low":
            gain["dm"] = gain["dm"] / 4
        runs = {
            "dm": (gain["dm"], 0 * ones, ones / 2, -ones / 2, 0 * ones),
            "cm": (gain["cm"], 0.3 * ones, ones, ones, 0 * ones),
            "supply": (gain["supply"], gain["supply_cm"], 0 * ones, 0 * ones, ones),
        }
        for source, (output, level, emf_p, emf_n, supply) in runs.items():
            write_ac_raw(path / f"rejection_{span}_{gain_name}_{source}.raw", freq, {
                "v(outp)": level + output / 2,
                "v(outn)": level - output / 2,
                "v(emf_p)": emf_p,
                "v(emf_n)": emf_n,
                "v(vdd)": supply,
            })


def test_rejection_of_known_leaks(tmp_path):
    rejection_records(tmp_path)
    figures = dict(benches.rejection(tmp_path))

    def gain_db(span, name, frequency):
        index = np.argmin(np.abs(REJECTION_FREQ - frequency))
        assert REJECTION_FREQ[index] == pytest.approx(frequency)
        return 20 * math.log10(abs(rejection_responses(span)[name][index]))

    assert figures["psrr_slow_db"] == pytest.approx(
        gain_db("slow", "dm", 1e5) - gain_db("slow", "supply", 1e5), abs=0.01)
    assert figures["cmrr_fast_10k_db"] == pytest.approx(
        gain_db("fast", "dm", 1e4) - gain_db("fast", "cm", 1e4), abs=0.01)
    assert figures["supply_cm_gain_slow_10k_db"] == pytest.approx(
        gain_db("slow", "supply_cm", 1e4), abs=0.01)
    assert figures["psrr_slow_low_db"] == pytest.approx(figures["psrr_slow_db"] - 20 * math.log10(4), abs=0.01)
    assert figures["supply_cm_gain_fast_low_db"] == pytest.approx(figures["supply_cm_gain_fast_db"], abs=0.01)

    # 1.75 MHz lies between sweep points
    dm = 10 / abs(1 + 1.75e6j / 5e6)
    assert figures["psrr_fast_db"] == pytest.approx(
        20 * math.log10(dm / abs(1e-3 * (1 + 1.75e6j / 1e5))), abs=0.01)
    assert figures["cmrr_fast_db"] == pytest.approx(
        20 * math.log10(dm / abs(2e-4 * (1 + 1.75e6j / 1e6))), abs=0.01)


def test_rejection_outside_the_sweep_fails(tmp_path):
    rejection_records(tmp_path, low_hz=20e3)
    with pytest.raises(MeasureError, match="outside the sweep"):
        benches.rejection(tmp_path)


# Range testbench

def range_record(path):
    """Offsets of +3 mV fast and -4 mV slow, a step and a decay of both outputs at each change."""
    time = irregular_time(150e-6, 30000, seed=10)
    (_, to_slow, _), (_, to_fast, _) = benches.RANGE_CHANGES
    since_slow = np.clip(time - to_slow, 0, None) * 1e6
    since_fast = np.clip(time - to_fast, 0, None) * 1e6
    slow = (time > to_slow) & (time <= to_fast)
    fast_again = time > to_fast

    output = np.where(slow, -4e-3 + 27e-3 * np.exp(-since_slow / 2.0),
                      np.where(fast_again, 3e-3 - 19e-3 * np.exp(-since_fast / 1.0), 3e-3))
    level = np.where(slow, 0.38 + 0.05 * np.exp(-since_slow / 1.0),
                     np.where(fast_again, 0.38 - 0.1 * np.exp(-since_fast / 3.0), 0.38))
    write_raw(path / "range.raw", time, {"v(outp)": level + output / 2, "v(outn)": level - output / 2})


def test_range_change_settles_to_each_offset(tmp_path):
    range_record(tmp_path)
    figures = dict(benches.range_change(tmp_path))

    # The differential output sets the time to slow, the common mode the time to fast
    assert figures["settle_to_slow_us"] == pytest.approx(2.0 * math.log(27 / 5), rel=0.01)
    assert figures["kick_to_slow_mv"] == pytest.approx(27, rel=0.02)
    assert figures["settle_to_fast_us"] == pytest.approx(3.0 * math.log(100 / 30), rel=0.01)
    assert figures["kick_to_fast_mv"] == pytest.approx(19, rel=0.02)


# Gain-step testbench

# Per range and direction: the kick and its time constant (s)
AGC_KICKS = {
    ("fast", "to_low"): (20e-3, 1e-6),
    ("fast", "to_full"): (-30e-3, 0.5e-6),
    ("slow", "to_low"): (25e-3, 5e-6),
    ("slow", "to_full"): (-40e-3, 8e-6),
}
AGC_AMPLITUDES = {"to_low": 0.1, "to_full": 0.4}


def agc_step_records(path, ringing=0.0):
    """A tone with 0.8% HD3 and a 2 mV offset, a decaying kick and a common-mode dip or bump at each edge.

    ringing adds a tone at 1.3 times the frequency after the second edge, which never dies away.
    """
    for span, tone, _, edges in benches.AGC_STEP_RANGES:
        # Points at each edge and 1 ns after it, where the kick has started
        time = irregular_time(edges[-1], int(edges[-1] * tone * 200), seed=12)
        time = np.union1d(time, np.concatenate((edges, np.add(edges, 1e-9))))
        phase = 2 * np.pi * tone * time
        low = (time > edges[0]) & (time <= edges[1])
        amplitude = np.where(low, AGC_AMPLITUDES["to_low"], AGC_AMPLITUDES["to_full"])
        output = 2e-3 + amplitude * (np.sin(phase) + 0.008 * np.sin(3 * phase))
        level = np.where(time < edges[0] - benches.AGC_STEP_COMMON_LEAD_S - 1e-6, 0.1, 0.38)

        for (direction, edge, end), bump in zip(
                zip(benches.AGC_STEP_DIRECTIONS, edges, edges[1:]), (-0.05, 0.06)):
            kick, tau = AGC_KICKS[(span, direction)]
            after = (time > edge) & (time <= end)
            since = np.clip(time - edge, 0, None)
            output += np.where(after, kick * np.exp(-since / tau), 0)
            level += np.where(after, bump * np.exp(-since / 0.3e-6), 0)
        output += np.where(time > edges[1], ringing * np.sin(1.3 * phase), 0)

        write_raw(path / f"agc_step_{span}.raw", time,
                  {"v(outp)": level + output / 2, "v(outn)": level - output / 2})


def test_agc_step_settling_kick_and_common_mode(tmp_path):
    agc_step_records(tmp_path)
    figures = dict(benches.agc_step(tmp_path))
    for (span, direction), (kick, tau) in AGC_KICKS.items():
        band = benches.AGC_STEP_BAND * AGC_AMPLITUDES[direction]
        assert figures[f"settle_{span}_{direction}_us"] == pytest.approx(
            tau * math.log(abs(kick) / band) * 1e6, rel=0.02)
        assert figures[f"kick_{span}_{direction}_mv"] == pytest.approx(abs(kick) * 1e3, rel=2e-3)
    for span in ("fast", "slow"):
        assert figures[f"vocm_min_{span}_v"] == pytest.approx(0.33, abs=1e-3)
        assert figures[f"vocm_max_{span}_v"] == pytest.approx(0.44, abs=1e-3)


def test_agc_step_that_never_settles_fails(tmp_path):
    agc_step_records(tmp_path, ringing=0.01)
    result = run_measure("bench", "agc_step", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "outside the band" in result.stderr


def test_agc_step_missing_range_fails(tmp_path):
    agc_step_records(tmp_path)
    (tmp_path / "agc_step_slow.raw").unlink()
    with pytest.raises(RawFileError):
        benches.agc_step(tmp_path)



# Range-step testbench

def range_step_record(path, excursions, stop=None):
    """A 0.4 Vppd tone on a 0.38 V common mode, with two decaying common-mode steps after each change.

    excursions gives each change's two steps (V), 10 ns and 1 us after its edge. Before
    the first change's window the common mode sits at 0.1 V, as in a start-up.
    """
    stop = stop or benches.RANGE_STEP_CHANGES[-1][2]
    starts = [edge + delay for _, edge, _ in benches.RANGE_STEP_CHANGES for delay in (10e-9, 1e-6)]
    time = irregular_time(stop, 20000, seed=13)
    time = np.union1d(time, [start for start in starts if start < stop])
    first_edge = benches.RANGE_STEP_CHANGES[0][1]
    level = np.where(time < first_edge - benches.RANGE_STEP_COMMON_LEAD_S - 1e-6, 0.1, 0.38)
    for start, step in zip(starts, itertools.chain(*excursions)):
        since = time - start
        level += np.where(since >= 0, step * np.exp(-np.clip(since, 0, None) / 0.1e-6), 0)
    output = 0.2 * np.sin(2 * np.pi * benches.FAST_TONE_HZ * time)
    write_raw(path / "range_step.raw", time,
              {"v(outp)": level + output / 2, "v(outn)": level - output / 2})


def test_range_step_common_mode_extremes(tmp_path):
    range_step_record(tmp_path, ((0.05, -0.03), (-0.07, 0.09)))
    figures = dict(benches.range_step(tmp_path))
    assert figures["vocm_min_to_slow_v"] == pytest.approx(0.35, abs=1e-4)
    assert figures["vocm_max_to_slow_v"] == pytest.approx(0.43, abs=1e-4)
    assert figures["vocm_min_to_fast_v"] == pytest.approx(0.31, abs=1e-4)
    assert figures["vocm_max_to_fast_v"] == pytest.approx(0.47, abs=1e-4)


@pytest.mark.parametrize("swap", [False, True])
def test_range_step_keeps_each_change_apart(tmp_path, swap):
    # Unequal dips and bumps, in both orders within a change and between the changes
    deep, shallow = (-0.06, 0.02), (0.04, -0.01)
    if swap:
        deep, shallow = shallow[::-1], deep[::-1]
    range_step_record(tmp_path, (deep, shallow))
    figures = dict(benches.range_step(tmp_path))
    for name, steps in (("to_slow", deep), ("to_fast", shallow)):
        assert figures[f"vocm_min_{name}_v"] == pytest.approx(0.38 + min(steps), abs=1e-4)
        assert figures[f"vocm_max_{name}_v"] == pytest.approx(0.38 + max(steps), abs=1e-4)


def test_range_step_missing_record_fails(tmp_path):
    with pytest.raises(RawFileError, match="range_step.raw"):
        benches.range_step(tmp_path)


@pytest.mark.parametrize("damage, message", [
    (lambda content: content[:len(content) * 3 // 4], "truncated"),
    (lambda content: content.replace(b"No. Points:", b"No. Points", 1), "garbled header line"),
])
def test_range_step_garbled_record_fails(tmp_path, damage, message):
    range_step_record(tmp_path, ((0.05, -0.03), (-0.07, 0.09)))
    path = tmp_path / "range_step.raw"
    path.write_bytes(damage(path.read_bytes()))
    result = run_measure("bench", "range_step", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "range_step.raw" in result.stderr and message in result.stderr


def test_range_step_record_that_stops_early_fails(tmp_path):
    range_step_record(tmp_path, ((0.05, -0.03), (-0.07, 0.09)), stop=36e-6)
    with pytest.raises(MeasureError, match="ends at"):
        benches.range_step(tmp_path)


# HD3 testbench

def hd3_record(path, a3, name="hd3"):
    """Eight periods after four of settling, with a cubic term on the differential output."""
    periods = benches.HD3_PERIODS + 4
    time = irregular_time(periods / benches.HD3_TONE_HZ, periods * 200, seed=9)
    x = 0.4 * np.sin(2 * np.pi * benches.HD3_TONE_HZ * time + 0.2)
    output = x + a3 * x ** 3
    write_raw(path / f"{name}.raw", time, {"v(outp)": 0.38 + output / 2, "v(outn)": 0.38 - output / 2})


def test_hd3_bench_of_known_cubic(tmp_path):
    hd3_record(tmp_path, 0.1)
    hd3_record(tmp_path, 0.01, "hd3_low")
    figures = dict(benches.hd3(tmp_path)) | dict(benches.hd3_low(tmp_path))
    for name, a3 in (("hd3_dbc", 0.1), ("hd3_low_dbc", 0.01)):
        expected = 20 * math.log10((a3 * 0.4 ** 3 / 4) / (0.4 + 3 * a3 * 0.4 ** 3 / 4))
        assert figures[name] == pytest.approx(expected, abs=0.2)


def test_hd3_bench_on_truncated_record(tmp_path):
    hd3_record(tmp_path, 0.1)
    content = (tmp_path / "hd3.raw").read_bytes()
    (tmp_path / "hd3.raw").write_bytes(content[:len(content) * 3 // 4])
    result = run_measure("bench", "hd3", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "hd3.raw" in result.stderr and "truncated" in result.stderr


# Slow-range HD3 testbench

def hd3_slow_records(path, cubics):
    """Each tone's record with its own cubic term, tones in the bench's order."""
    for (name, tone, periods), a3 in zip(benches.HD3_SLOW_TONES, cubics):
        span = (periods + 1) / tone
        time = irregular_time(span, (periods + 1) * 400, seed=11)
        x = 0.4 * np.sin(2 * np.pi * tone * time + 0.3)
        output = x + a3 * x ** 3
        write_raw(path / f"hd3_slow_{name}.raw", time,
                  {"v(outp)": 0.38 + output / 2, "v(outn)": 0.38 - output / 2})


def test_hd3_slow_bench_tells_the_tones_apart(tmp_path):
    cubics = (0.1, 0.01)
    hd3_slow_records(tmp_path, cubics)
    figures = dict(benches.hd3_slow(tmp_path))
    for (name, _, _), a3 in zip(benches.HD3_SLOW_TONES, cubics):
        expected = 20 * math.log10((a3 * 0.4 ** 3 / 4) / (0.4 + 3 * a3 * 0.4 ** 3 / 4))
        assert figures[f"hd3_slow_{name}_dbc"] == pytest.approx(expected, abs=0.2)


def test_hd3_slow_bench_missing_tone_fails(tmp_path):
    hd3_slow_records(tmp_path, (0.1, 0.1))
    (tmp_path / f"hd3_slow_{benches.HD3_SLOW_TONES[-1][0]}.raw").unlink()
    result = run_measure("bench", "hd3_slow", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
