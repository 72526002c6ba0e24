import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

NOTES = """Crossed corners
---------------

.. crossed-corner table, written by make crossed
.. end of crossed-corner table

Currents
--------
"""


def run_folder(tmp_path, **replaced):
    cases = {"locked": "locked.md", "crossings": "crossings.md",
             "headroom_locked": "headroom_locked.md", "headroom_crossings": "headroom_crossings.md",
             "loop_mismatch": "loop_mismatch.md"}
    cases.update(replaced)
    for run, case in cases.items():
        if case is None:
            continue
        spec = tmp_path / "runs" / run / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / "crossed" / case, spec / "table.md")
    notes = tmp_path / "notes.rst"
    notes.write_text(NOTES)
    return tmp_path / "runs", notes


def crossed(folder, notes):
    return subprocess.run([sys.executable, "tools/crossed.py", str(folder), str(notes),
                           "ss_cold_bcs", "16"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_table_sets_crossings_beside_locked_corners(tmp_path):
    folder, notes = run_folder(tmp_path)
    result = crossed(folder, notes)
    assert result.returncode == 0, result.stderr
    text = notes.read_text()
    assert "     - 3.2433 (ss_hot)\n     - 3.5389 (ss_cold_hv)\n     - met" in text
    assert "     - 0.10436 (ss_cold_bcs)\n     - met" in text
    assert "     - 48.268 (ss_cold_bcs sample 9)\n     - 48.268 to 53.833\n     - met" in text
    assert text.endswith(".. end of crossed-corner table\n\nCurrents\n--------\n")


def test_row_bound_to_named_corners_is_no_miss(tmp_path):
    folder, notes = run_folder(tmp_path)
    crossed(folder, notes)
    text = notes.read_text()
    assert "     - 250.5 (ff_cold_wcs)\n     - binds at tt only" in text
    assert "     - 112.75 (ff_cold_wcs)\n     - binds at tt only" in text


@pytest.mark.parametrize("case, reported, written", [
    ("crossings_missed.md", "Fast-range -3 dB bandwidth: 2.1 MHz at ss_cold_bcs",
     "     - 2.1 (ss_cold_bcs)\n     - missed"),
    ("crossings_unmeasured.md", "Fast-range -3 dB bandwidth: not measured at the crossings",
     "     - 3.2433 (ss_hot)\n     - not measured\n     - not measured"),
])
def test_miss_or_unmeasured_row_is_written_then_fails(tmp_path, case, reported, written):
    folder, notes = run_folder(tmp_path, crossings=case)
    result = crossed(folder, notes)
    assert result.returncode != 0
    assert reported in result.stderr
    assert written in notes.read_text()


@pytest.mark.parametrize("replaced, message", [
    ({"crossings": "crossings_garbled.md"}, "unparsed line"),
    ({"loop_mismatch": None}, "is missing"),
    ({"loop_mismatch": "locked.md"}, "holds no mismatch samples"),
    ({"headroom_locked": "locked.md"}, "ran at the crossings but not at the locked corners"),
    ({"crossings": "crossings_short.md"}, "ran at the locked corners but not at the crossings"),
    ({"locked": "empty.md"}, "has no table header"),
])
def test_broken_runs_fail(tmp_path, replaced, message):
    folder, notes = run_folder(tmp_path, **replaced)
    result = crossed(folder, notes)
    assert result.returncode != 0
    assert message in result.stderr
    assert notes.read_text() == NOTES


def test_notes_without_markers_fail(tmp_path):
    folder, notes = run_folder(tmp_path)
    notes.write_text("Design notes\n")
    result = crossed(folder, notes)
    assert result.returncode != 0
    assert "has no crossed table markers" in result.stderr
