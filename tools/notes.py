import pathlib
import sys


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append("   * - " + cells[0])
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def replace_block(notes, start, end, lines, owner):
    """Puts lines between the start and end markers of notes."""
    notes = pathlib.Path(notes)
    text = notes.read_text()
    if start not in text or end not in text:
        sys.exit(f"{owner}: {notes} has no {owner} table markers")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    notes.write_text(head + "\n".join([start, ""] + lines + ["", end]) + tail)
