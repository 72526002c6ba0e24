import math
import re
import shutil

import numpy as np
import pytest

from conftest import figures, run_measure, run_measure_process
from measure import MissingVariableError, RawFileError, read_raw

R, C = 1e3, 1e-9
RC_CORNER = 1 / (2 * math.pi * R * C)
RAW_FILES = ["rc_bin.raw", "rc_ascii.raw"]


def corrupt(source, target, edit):
    content = source.read_bytes()
    target.write_bytes(edit(content))
    return target


def data_start(content, plot):
    markers = [match.end() for match in re.finditer(rb"\n(Binary|Values):\n", content)]
    return markers[plot]


# Round trip

@pytest.mark.parametrize("name", RAW_FILES)
def test_round_trip(rc_raw, name):
    raw = read_raw(rc_raw / name)
    assert [plot.name for plot in raw] == ["AC Analysis", "Transient Analysis"]
    ac, tran = raw
    assert ac.flags == ("complex",) and tran.flags == ("real",)
    assert ac.variables == ["frequency", "v(in)", "v(out)", "i(vin)"]
    assert tran.variables == ["time", "v(in)", "v(out)", "i(vin)"]

    freq = ac["frequency"]
    assert freq.dtype == float and len(freq) == 251
    assert freq[0] == pytest.approx(1e3) and freq[-1] == pytest.approx(1e8)
    s = 2j * math.pi * freq
    assert np.iscomplexobj(ac["v(out)"])
    assert np.allclose(ac["V(OUT)"], 1 / (1 + s * R * C), rtol=1e-9)
    assert np.allclose(ac["i(vin)"], -(ac["v(in)"] - ac["v(out)"]) / R, rtol=1e-9)

    time = tran.scale
    assert time[0] == 0 and time[-1] == pytest.approx(50e-6)
    assert np.allclose(tran["v(in)"], np.sin(2 * math.pi * 1e5 * time), atol=1e-9)


def test_binary_and_ascii_agree(rc_raw):
    binary, text = read_raw(rc_raw / "rc_bin.raw"), read_raw(rc_raw / "rc_ascii.raw")
    for plot_binary, plot_text in zip(binary, text):
        for name in plot_binary.variables:
            assert np.allclose(plot_binary[name], plot_text[name], rtol=1e-13, atol=1e-300)


def test_missing_variable(rc_raw):
    with pytest.raises(MissingVariableError, match="v\\(nope\\)"):
        read_raw(rc_raw / "rc_bin.raw")[0]["v(nope)"]


def test_frequency_scale_is_real(rc_raw, tmp_path):
    # ngspice -r leaves garbage in the imaginary part of the frequency
    def edit(content):
        start = data_start(content, 0)
        return content[:start + 8] + np.array([4.6e-310]).tobytes() + content[start + 16:]

    raw = read_raw(corrupt(rc_raw / "rc_bin.raw", tmp_path / "imag.raw", edit))
    assert raw[0].scale.dtype == float and raw[0].scale[0] == pytest.approx(1e3)


# Damaged files

def cut_data(plot):
    def edit(content):
        start = data_start(content, plot)
        end = data_start(content, 1) if plot == 0 else len(content)
        return content[:(start + end) // 2]
    return edit


def cut_header(content):
    return content[:content.index(b"No. Points") + 5]


def cut_second_header(content):
    return content[:content.index(b"Plotname: Transient") + 10]


def drop_last_line(content):
    return content.rstrip()[:content.rstrip().rindex(b"\n")] + b"\n"


def letters_for_count(content):
    return re.sub(rb"No\. Points: *\d+", b"No. Points: abc", content, count=1)


def swapped_keywords(content):
    return content.replace(b"Plotname: AC Analysis\nFlags: complex",
                           b"Flags: complex\nPlotname: AC Analysis", 1)


def overwritten_keyword(content):
    position = content.index(b"Variables:\n")
    return content[:position] + b"Vxxxxbles:\n" + content[position + 11:]


def short_variable_list(content):
    return content.replace(b"No. Variables: 4", b"No. Variables: 5", 1)


def garbled_variable_line(content):
    return content.replace(b"\t2\tv(out)", b"\t#\tv(out)", 1)


def non_numeric_value(content):
    start = data_start(content, 1) + 100
    return content[:start] + content[start:].replace(b"e-", b"x-", 1)


DAMAGE = {
    "cut_first_data": (["rc_bin.raw", "rc_ascii.raw"], cut_data(0)),
    "cut_last_data": (["rc_bin.raw", "rc_ascii.raw"], cut_data(1)),
    "cut_header": (["rc_bin.raw", "rc_ascii.raw"], cut_header),
    "cut_second_header": (["rc_bin.raw", "rc_ascii.raw"], cut_second_header),
    "drop_last_line": (["rc_ascii.raw"], drop_last_line),
    "letters_for_count": (["rc_bin.raw", "rc_ascii.raw"], letters_for_count),
    "swapped_keywords": (["rc_bin.raw", "rc_ascii.raw"], swapped_keywords),
    "overwritten_keyword": (["rc_bin.raw", "rc_ascii.raw"], overwritten_keyword),
    "short_variable_list": (["rc_bin.raw", "rc_ascii.raw"], short_variable_list),
    "garbled_variable_line": (["rc_bin.raw", "rc_ascii.raw"], garbled_variable_line),
    "non_numeric_value": (["rc_ascii.raw"], non_numeric_value),
}
DAMAGED = [(damage, name) for damage, (names, _) in DAMAGE.items() for name in names]


@pytest.mark.parametrize("damage, name", DAMAGED)
def test_damaged_file_raises(rc_raw, tmp_path, damage, name):
    path = corrupt(rc_raw / name, tmp_path / f"{damage}_{name}", DAMAGE[damage][1])
    assert path.read_bytes() != (rc_raw / name).read_bytes()
    with pytest.raises(RawFileError) as error:
        read_raw(path)
    assert str(path) in str(error.value)


def test_missing_and_empty_files(tmp_path):
    with pytest.raises(RawFileError, match="nothere.raw"):
        read_raw(tmp_path / "nothere.raw")
    (tmp_path / "empty.raw").write_bytes(b"\n\n")
    with pytest.raises(RawFileError, match="empty.raw"):
        read_raw(tmp_path / "empty.raw")


# Command line

def rc_edge(capacitance, reference):
    """-3 dB edge of the RC of cases/ac_rc.cir, taken from its level at the reference."""
    corner = 1 / (2 * math.pi * R * capacitance)
    return corner * math.sqrt(2 * (1 + (reference / corner) ** 2) - 1)


def test_ac_bench_on_known_rc(ac_raw):
    result = run_measure_process("bench", "ac", "--dir", ac_raw)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bw_fast_mhz"] == pytest.approx(rc_edge(50e-12, 200e3) * 1e-6, rel=0.005)
    assert values["bw_slow_khz"] == pytest.approx(rc_edge(400e-12, 20e3) * 1e-3, rel=0.005)
    assert values["bw_fast_low_mhz"] == pytest.approx(rc_edge(60e-12, 200e3) * 1e-6, rel=0.005)
    assert values["bw_slow_low_khz"] == pytest.approx(rc_edge(480e-12, 20e3) * 1e-3, rel=0.005)


def test_ac_bench_in_signoff_dir(ac_raw):
    result = run_measure("bench", "ac", signoff_dir=ac_raw)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["bw_fast_mhz"] == pytest.approx(rc_edge(50e-12, 200e3) * 1e-6, rel=0.005)

    result = run_measure("bench", "ac")
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


def cut_two_thirds(content):
    return content[:2 * len(content) // 3]


def renamed_vector(content):
    return content.replace(b"\tout\t", b"\tnot\t", 1)


@pytest.mark.parametrize("edit", [cut_two_thirds, letters_for_count, overwritten_keyword, renamed_vector])
def test_ac_bench_on_damaged_run(ac_raw, tmp_path, edit):
    shutil.copy(ac_raw / "ac_slow.raw", tmp_path)
    path = corrupt(ac_raw / "ac_fast.raw", tmp_path / "ac_fast.raw", edit)
    assert path.read_bytes() != (ac_raw / "ac_fast.raw").read_bytes()
    result = run_measure("bench", "ac", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "ac_fast.raw" in result.stderr


@pytest.mark.parametrize("bench, first", [("ac", "ac_fast.raw"), ("hd3", "hd3.raw"),
                                          ("noise", "noise_fast.raw"), ("startup", "startup_low_fast.raw"),
                                          ("rejection", "rejection_fast_full_dm.raw"), ("range", "range.raw")])
def test_bench_on_missing_run(tmp_path, bench, first):
    result = run_measure_process("bench", bench, "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert first in result.stderr
