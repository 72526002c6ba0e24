import pathlib
import sys


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append("   * - " + cells[0])
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def fill(text, start, end, lines):
    """text with lines between the marker lines start and end, or None if it lacks them."""
    rows = text.split("\n")
    if start not in rows or end not in rows[rows.index(start):]:
        return None
    first = rows.index(start)
    last = rows.index(end, first)
    return "\n".join(rows[:first + 1] + [""] + lines + [""] + rows[last:])


def replace_block(notes, start, end, lines, owner):
    """Puts lines between the start and end markers of notes."""
    notes = pathlib.Path(notes)
    text = fill(notes.read_text(), start, end, lines)
    if text is None:
        sys.exit(f"{owner}: {notes} has no {owner} table markers")
    notes.write_text(text)
