import importlib.util
import shutil

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("wires", ROOT / "tools" / "wires.py")
wires = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wires)

FOLDER = CASES / "wires"
NETLISTS = ("coopif", "coopif_core", "coopif_feedback", "coopif_bias")


def cases(tmp_path, replaced):
    """A folder with the case netlists, each named in replaced left out or written with its text."""
    for name in NETLISTS:
        if name not in replaced:
            shutil.copy(FOLDER / f"{name}.spice", tmp_path)
        elif replaced[name] is not None:
            (tmp_path / f"{name}.spice").write_text(replaced[name])
    return tmp_path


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


@pytest.mark.parametrize("replaced, message", [
    ({"coopif_bias": None}, "missing"),
    ({"coopif_bias": ".subckt coopif_bias vdd vss\n.ends coopif_bias\n"}, "no capacitors"),
    ({"coopif": ".subckt coopif vdd vss\nCw0 gp vss 1e-15\n.ends coopif\n"}, "less on gp"),
    ({"coopif_bias": ".subckt coopif_bias vdd vss\nCw0 iref vss 1f\n.ends coopif_bias\n"},
     "unread capacitor line"),
])
def test_broken_extractions_fail(tmp_path, replaced, message):
    with pytest.raises(SystemExit, match=message):
        wires.added_loads(cases(tmp_path, replaced))
