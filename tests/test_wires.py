import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("wires", ROOT / "tools" / "wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)

FOLDER = CASES / "wires"


def test_added_loads_of_a_known_layout():
    added = wires.added_loads(FOLDER)
    # gp: 23 fF in the whole amplifier, 12 in the core and 5 in the feedback network
    assert added["gp"] == pytest.approx(6e-15)
    # outp: 51 fF against 30 + 4 on the core's outp and senp and 8 on the network's;
    # the 3 fF between outp and senp, one net at the top level, counts in neither
    assert added["outp"] == pytest.approx(9e-15)
    assert added["gn"] == pytest.approx(0.0)


def test_generated_include(tmp_path):
    out = tmp_path / "wires.inc"
    wires.main([str(FOLDER), str(out)])
    lines = out.read_text().splitlines()
    assert "Xgp gp vss cparasitic c=6f" in lines
    assert "Xoutp outp vss cparasitic c=9f" in lines
    assert lines[-1] == ".ends coopif_wires"


def test_missing_block_fails(tmp_path):
    for name in ("coopif", "coopif_core", "coopif_feedback"):
        shutil.copy(FOLDER / f"{name}.spice", tmp_path)
    with pytest.raises(SystemExit, match="missing"):
        wires.added_loads(tmp_path)


def test_netlist_without_capacitors_fails(tmp_path):
    for name in ("coopif", "coopif_core", "coopif_feedback", "coopif_bias"):
        shutil.copy(FOLDER / f"{name}.spice", tmp_path)
    (tmp_path / "coopif_bias.spice").write_text(".subckt coopif_bias vdd vss\n.ends coopif_bias\n")
    with pytest.raises(SystemExit, match="no capacitors"):
        wires.added_loads(tmp_path)


def test_whole_with_less_than_its_blocks_fails(tmp_path):
    for name in ("coopif_core", "coopif_feedback", "coopif_bias"):
        shutil.copy(FOLDER / f"{name}.spice", tmp_path)
    (tmp_path / "coopif.spice").write_text(".subckt coopif vdd vss\nCw0 gp vss 1e-15\n.ends coopif\n")
    with pytest.raises(SystemExit, match="less on gp"):
        wires.added_loads(tmp_path)


def test_garbled_capacitor_fails(tmp_path):
    for name in ("coopif", "coopif_core", "coopif_feedback", "coopif_bias"):
        shutil.copy(FOLDER / f"{name}.spice", tmp_path)
    (tmp_path / "coopif_bias.spice").write_text(".subckt coopif_bias vdd vss\nCw0 iref vss 1f\n.ends coopif_bias\n")
    with pytest.raises(SystemExit, match="unread capacitor line"):
        wires.added_loads(tmp_path)
