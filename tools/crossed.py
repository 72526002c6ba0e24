"""Writes the crossed-corner table of make crossed into the design notes."""

import pathlib
import re
import sys
import tomllib

from notes import list_table, replace_block

START = ".. crossed-corner table, written by make crossed"
END = ".. end of crossed-corner table"
# locked corners, then crossings
RUNS = (("locked", "crossings"), ("headroom_locked", "headroom_crossings"))
MISMATCH = "loop_mismatch"
CONFIGS = ("signoff/coopif.toml", "signoff/coopif_schematic.toml")
COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
CELL = re.compile(r"^\|(.*)\|\s*$")
STATUS = re.compile(r"^(met|missed|not measured)\b.*?( \(stretch\))?$")


def rows_of(config, root, seen=None):
    """The [[spec]] entries of a configuration and everything it includes."""
    seen = set() if seen is None else seen
    path = root / config
    if path in seen:
        return []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for include in includes:
        rows += rows_of(include, root, seen)
    return rows + data.get("spec", [])


def named_corners(root):
    """Rows that bind only at named corners, by the title that the tables print."""
    bound = {}
    for config in CONFIGS:
        for row in rows_of(config, root):
            if "corners" in row:
                bound[row.get("about", row["name"])] = row["corners"]
    return bound


def table(run):
    path = run / "spec" / "table.md"
    if not path.is_file():
        sys.exit(f"crossed: {path} is missing; did the run finish?")
    lines = path.read_text().splitlines()
    if not lines or not CELL.match(lines[0]):
        sys.exit(f"crossed: {path} has no table header")
    header = [cell.strip() for cell in CELL.match(lines[0]).group(1).split("|")]
    if tuple(header) != COLUMNS:
        sys.exit(f"crossed: {path} has the columns {header}, not {list(COLUMNS)}")
    rows = {}
    for line in lines[2:]:
        match = CELL.match(line)
        if not match:
            sys.exit(f"crossed: unparsed line in {path}: {line!r}")
        values = [cell.strip() for cell in match.group(1).split("|")]
        if len(values) != len(COLUMNS):
            sys.exit(f"crossed: {len(values)} cells, not {len(COLUMNS)}, in {path}: {line!r}")
        cells = dict(zip(COLUMNS, values))
        if not STATUS.match(cells["Status"]):
            sys.exit(f"crossed: unread status in {path}: {cells['Status']!r}")
        rows[cells["Row"]] = cells
    if not rows:
        sys.exit(f"crossed: {path} holds no rows")
    return rows


def status(cells, bound):
    if cells["Row"] in bound:
        return f"binds at {', '.join(bound[cells['Row']])} only"
    match = STATUS.match(cells["Status"])
    return match.group(1) + (" (stretch)" if match.group(2) else "")


def figure(cells):
    """A row's worst figure and where, or that it was not measured."""
    if STATUS.match(cells["Status"]).group(1) == "not measured":
        return "not measured"
    return f"{cells['Worst']} ({cells['Where']})"


def write(folder, notes, root, corner, samples):
    bound = named_corners(root)
    body, misses = [], []
    for locked_run, crossed_run in RUNS:
        locked, crossed = table(folder / locked_run), table(folder / crossed_run)
        for title in crossed.keys() - locked.keys():
            sys.exit(f"crossed: {title!r} ran at the crossings but not at the locked corners")
        for title in locked.keys() - crossed.keys():
            sys.exit(f"crossed: {title!r} ran at the locked corners but not at the crossings")
        for title, cells in crossed.items():
            before = locked[title]
            verdict = status(cells, bound)
            if verdict == "missed":
                misses.append(f"{title}: {cells['Worst']} {cells['Unit']} at {cells['Where']}")
            for run, row in (("locked corners", before), ("crossings", cells)):
                if figure(row) == "not measured":
                    misses.append(f"{title}: not measured at the {run}")
            body.append([title, f"{cells['Limit']} {cells['Unit']}", figure(before), figure(cells), verdict])
    mismatch = []
    for title, cells in table(folder / MISMATCH).items():
        if figure(cells) == "not measured":
            misses.append(f"{title}: not measured over mismatch")
            mismatch.append([title, f"{cells['Limit']} {cells['Unit']}", "not measured", "", "not measured"])
            continue
        sample = re.fullmatch(r"(.+) sample \d+", cells["Where"])
        if not sample:
            continue
        if sample.group(1) != corner:
            sys.exit(f"crossed: {title!r} ran over mismatch at {sample.group(1)}, not {corner}")
        verdict = STATUS.match(cells["Status"]).group(1)
        if verdict == "missed":
            misses.append(f"{title}: {cells['Worst']} {cells['Unit']} at {cells['Where']}")
        mismatch.append([title, f"{cells['Limit']} {cells['Unit']}",
                         f"{cells['Worst']} ({cells['Where']})",
                         f"{cells['Least']} to {cells['Greatest']}", verdict])
    if not mismatch:
        sys.exit(f"crossed: {folder / MISMATCH} holds no mismatch samples")

    block = list_table(["Row", "Limit", "Locked corners, worst", "Crossings, worst",
                        "At the crossings"], body)
    block += ["", f"Over {samples} mismatch samples at {corner}:", ""]
    block += list_table(["Row", "Limit", "Worst", "Least to greatest", "Status"], mismatch)
    replace_block(notes, START, END, block, "crossed")

    # the table is written first, so a miss is on record
    if misses:
        sys.exit("crossed: missed or not measured:\n  " + "\n  ".join(misses))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: crossed.py RUN_FOLDER NOTES MISMATCH_CORNER SAMPLES")
    write(pathlib.Path(sys.argv[1]), sys.argv[2], pathlib.Path.cwd(), sys.argv[3], int(sys.argv[4]))
