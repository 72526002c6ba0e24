"""Draws coopif_feedback into build/layout/coopif_feedback.gds."""

import gdstk

import kit
from group_input import gate_bar, transistor

OUT = kit.ROOT / "build" / "layout" / "coopif_feedback.gds"

# The p side lies left of the centre line and the n side is its mirror image.
# Side coordinates (u) run outward from the centre line.
CENTRE = 63.0
SIDES = {"p": -1, "n": 1}
NETS = {"p": {"out": "outn", "g": "gp", "ga": "ga_p", "dm": "dm_p", "cs": "cs_p", "in": "inp"},
        "n": {"out": "outp", "g": "gn", "ga": "ga_n", "dm": "dm_n", "cs": "cs_n", "in": "inn"}}

# Resistor array: two rows of 2 um rppd units, body bottoms at ROW_Y
UNIT, SHORT_UNIT = 22.1, 21.7
PITCH, INNER = 2.9, 0.5
ROW_Y = {"B": 3.0, "A": 27.0}

# Each row from the outer end (column 0) to the centre line: (bottom net, top net), None for a
# dummy. The feedback string snakes through columns 1-3 and 9-11 of both rows, the input,
# series and pad units fill the middle, and a unit's bottom in row A meets the top of the
# unit below it wherever the two carry the same net.
ROWS = {
    "A": [None, ("f1", "f2"), ("f3", "f2"), ("f5", "f6"), ("ga", "s1"), ("s2", "s1"), ("g", "da"),
          ("dm", "da"), ("dm", "da"), ("f7", "f6"), ("f9", "f10"), ("f11", "f10"), None],
    "B": [None, ("out", "f1"), ("f4", "f3"), ("f4", "f5"), ("in", "ga"), ("s3", "s2"), ("s3", "g"),
          ("s3", "g"), None, ("f8", "f7"), ("f8", "f9"), ("g", "f11"), None],
}
INPUT_SLOT = ("B", 4)

# Metal2 straps from unit ends to the Metal3 tracks: net, row, column, end
STRAPS = [("out", "B", 1, "bottom"), ("g", "B", 11, "bottom"), ("g", "B", 7, "top"),
          ("ga", "B", 4, "top"), ("dm", "A", 8, "bottom")]
CAP_Y = 51.3   # plate via stacks between the array and the slow-range capacitors

# Switch rows beside the left edge: p side, n side, pad. Each row has its own Metal3
# levels, which run on to the arrays, and its gate lines above.
ROW_P, ROW_N, ROW_PAD = 3.0, 13.5, 24.0
LEVEL = {}
for base, nets in ((ROW_P, ("ga_p", "gp", "cs_p", "outn")), (ROW_N, ("ga_n", "gn", "cs_n", "outp")),
                   (ROW_PAD, ("dm_p", "dm_n"))):
    for index, net in enumerate(nets):
        LEVEL[net] = base + 0.6 + 1.2 * index

# (x, row, w, l, fingers, even strips, odd strips, gate). XSh is 1 um wide, so it sits
# on its row's top level and carries its other strip down to cs in Metal1.
SWITCHES = [
    (4.5, ROW_P, 1, 0.5, 1, "cs_p", "outn", "fast_h"),
    (6.7, ROW_P, 20, 1, 4, "gp", "cs_p", "fast_l"),
    (13.5, ROW_P, 80, 0.13, 16, "gp", "ga_p", "agc_l"),
    (4.5, ROW_N, 1, 0.5, 1, "cs_n", "outp", "fast_h"),
    (6.7, ROW_N, 20, 1, 4, "gn", "cs_n", "fast_l"),
    (13.5, ROW_N, 80, 0.13, 16, "gn", "ga_n", "agc_l"),
    (4.5, ROW_PAD, 10, 0.13, 2, "dm_p", "dm_n", "agc_h"),
]
GATE_LINES = {"fast_h": 1.1, "fast_l": 2.4, "agc_l": 3.7, "agc_h": 1.1}
JOINS = {"fast_h": 2.3, "fast_l": 3.1, "agc_l": 3.9}
SWITCH_TOP = 5.0

# Capacitors: lower left corner of the MIM in side coordinates
CF_U, CF_Y, CF_SIZE = 48.5, 38.6, 10.0
CS_U, CS_Y, CS_SIZE = 57.0, 53.6, 56.0
CF_RISER_U = 38.5

TAP_TOP = 32.0
BAND_RIGHT = 22.5


def x_of(side, u):
    return CENTRE + SIDES[side] * u


def side_rect(cell, side, layer, u0, y0, u1, y1):
    kit.rect(cell, layer, x_of(side, u0), y0, x_of(side, u1), y1)


def pad(cell, layer, x, y, half=0.2):
    kit.rect(cell, layer, x - half, y - half, x + half, y + half)


def column_u(column):
    """u of the body's inner edge."""
    return INNER + (12 - column) * PITCH


def head_y(row, column, end):
    """Centre of a unit's contact head."""
    length = SHORT_UNIT if (row, column) == INPUT_SLOT else UNIT
    return ROW_Y[row] - 0.28 if end == "bottom" else ROW_Y[row] + length + 0.28


def inner_name(side, net):
    """Schematic name of a net inside the array: f3 is fp3 or fn3, s1 is sa_p1 or sa_n1."""
    if net[0] == "f":
        return f"f{side}{net[1:]}"
    if net[0] == "s":
        return f"sa_{side}{net[1:]}"
    return f"{net}_{side}"


def draw_array(cell, library, side, tracks):
    unit = kit.device(library, "rppd", w="2u", l=f"{UNIT:g}u")
    short = kit.device(library, "rppd", w="2u", l=f"{SHORT_UNIT:g}u")
    names = NETS[side]

    # Nets inside the array carry text labels, so that the extracted netlist keeps
    # the schematic's names, which the testbenches' node sets use
    labelled = set(names)
    for row, slots in ROWS.items():
        for column, slot in enumerate(slots):
            for end, net in zip(("bottom", "top"), slot or ()):
                if net not in labelled:
                    labelled.add(net)
                    number, _ = kit.LAYER["Metal1"]
                    cell.add(gdstk.Label(inner_name(side, net), (x_of(side, column_u(column) + 1.0), head_y(row, column, end)),
                                         layer=number, texttype=kit.LABEL_DATATYPE))

    for row, slots in ROWS.items():
        for column in range(13):
            u = column_u(column)
            x0 = x_of(side, u) if SIDES[side] > 0 else x_of(side, u + 2.0)
            kit.place(cell, short if (row, column) == INPUT_SLOT else unit, x0, ROW_Y[row])

        # Jumpers between neighbours whose ends share a net
        for end, which in (("bottom", 0), ("top", 1)):
            column = 0
            while column < 13:
                net = slots[column] and slots[column][which]
                last = column
                while last + 1 < 13 and net and slots[last + 1] and slots[last + 1][which] == net:
                    last += 1
                if last > column:
                    y = head_y(row, column, end)
                    side_rect(cell, side, "Metal1", column_u(last) + 0.02, y - 0.15, column_u(column) + 1.98, y + 0.15)
                column = last + 1

    # Links between the rows
    for column in range(13):
        above, below = ROWS["A"][column], ROWS["B"][column]
        if above and below and above[0] == below[1]:
            u = column_u(column)
            side_rect(cell, side, "Metal1", u + 0.02, head_y("B", column, "top") - 0.15,
                      u + 1.98, head_y("A", column, "bottom") + 0.15)

    # Dummies tied to the tap row below the array, ends and body on vss
    for column in range(13):
        dummies = [row for row in ROWS if ROWS[row][column] is None]
        if dummies:
            top = max(head_y(row, column, "top") for row in dummies) + 0.15
            u = column_u(column) + 1.0
            side_rect(cell, side, "Metal1", u - 0.5, 1.0, u + 0.5, top)

    # Feedback string across the middle, on Metal2 above the top ends
    y = head_y("A", 3, "top")
    for column in (3, 9):
        kit.via(cell, library, x_of(side, column_u(column) + 1.0), y, "Metal1", "Metal2")
    side_rect(cell, side, "Metal2", column_u(9) + 0.85, y - 0.15, column_u(3) + 1.15, y + 0.15)

    # Straps to the tracks
    for net, row, column, end in STRAPS:
        x, y = x_of(side, column_u(column) + 1.0), head_y(row, column, end)
        level = LEVEL[names[net]]
        kit.via(cell, library, x, y, "Metal1", "Metal2")
        top = CAP_Y if net == "out" else max(y, level) + 0.15
        kit.rect(cell, "Metal2", x - 0.15, min(y, level) - 0.15, x + 0.15, top)
        kit.via(cell, library, x, level, "Metal2", "Metal3")
        tracks.setdefault(names[net], []).append(x)

    # Input resistor down to the bottom edge
    x, y = x_of(side, column_u(INPUT_SLOT[1]) + 1.0), head_y(*INPUT_SLOT, "bottom")
    kit.via(cell, library, x, y, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", x - 0.15, 0.0, x + 0.15, y + 0.15)
    kit.pin(cell, "Metal2", names["in"], x - 0.5, 0.0, x + 0.5, 1.5)

    # Slow-range capacitor plate, from its track up the inner dummy column
    x, level = x_of(side, column_u(12) + 1.0), LEVEL[names["cs"]]
    kit.via(cell, library, x, level, "Metal2", "Metal3")
    kit.rect(cell, "Metal2", x - 0.15, level - 0.15, x + 0.15, CAP_Y)
    tracks.setdefault(names["cs"], []).append(x)


def draw_capacitors(cell, library, side, tracks):
    names = NETS[side]
    for u, y, size in ((CF_U, CF_Y, CF_SIZE), (CS_U, CS_Y, CS_SIZE)):
        x0 = x_of(side, u) if SIDES[side] < 0 else x_of(side, u - size)
        kit.place(cell, kit.device(library, "cmim", w=f"{size:g}u", l=f"{size:g}u"), x0, y)

    # Top plates: the two joined on TopMetal1, and down to the out strap
    u = CF_U - CF_SIZE / 2
    side_rect(cell, side, "TopMetal1", u - 1.0, CF_Y + CF_SIZE - 1.0, u + 1.0, CS_Y + 1.0)
    x = x_of(side, column_u(1) + 1.0)
    kit.via(cell, library, x, CAP_Y, "Metal2", "TopMetal1", 2, 2)
    kit.rect(cell, "TopMetal1", x - 0.82, CAP_Y, x + 0.82, CS_Y + 1.0)

    # Bottom plates
    x = x_of(side, column_u(12) + 1.0)
    kit.via(cell, library, x, CAP_Y, "Metal2", "Metal5", 2, 2)
    kit.rect(cell, "Metal5", x - 0.35, CAP_Y, x + 0.35, CS_Y)
    x, y = x_of(side, CF_RISER_U), CF_Y - 1.6
    kit.via(cell, library, x, y, "Metal2", "Metal5", 2, 2)
    kit.rect(cell, "Metal5", x - 0.35, y, x + 0.35, CF_Y)
    level = LEVEL[names["g"]]
    kit.rect(cell, "Metal2", x - 0.15, level - 0.15, x + 0.15, y)
    kit.via(cell, library, x, level, "Metal2", "Metal3")
    tracks.setdefault(names["g"], []).append(x)


def draw_switches(cell, library, tracks):
    lines = {}
    for x, row, width, length, fingers, even, odd, gate in SWITCHES:
        y = row if fingers > 1 else LEVEL[odd] - width / 2
        device = transistor(cell, library, "nmos", x, y, width, length, fingers)

        # Strips onto their levels, each level a Metal2 bar with one via to its track
        for net, strips in ((even, device.strips[0::2]), (odd, device.strips[1::2])):
            level = LEVEL[net]
            for strip in strips:
                if not device.bottom + 0.15 < level < device.top - 0.15:
                    kit.rect(cell, "Metal1", strip - 0.08, min(level - 0.2, device.bottom),
                             strip + 0.08, max(level + 0.2, device.top))
                kit.via(cell, library, strip, level, "Metal1", "Metal2")
            kit.rect(cell, "Metal2", min(strips[0] - 0.15, strips[-1] - 0.3), level - 0.2, strips[-1] + 0.15, level + 0.2)
            kit.via(cell, library, strips[-1], level, "Metal2", "Metal3")
            tracks.setdefault(net, []).append(strips[-1])

        # Gate bar up to its gate line
        bar = gate_bar(cell, device, "top")
        centre = (bar[0] + bar[2]) / 2
        line = row + SWITCH_TOP + GATE_LINES[gate]
        kit.rect(cell, "Metal1", centre - 0.15, bar[1], centre + 0.15, line + 0.15)
        kit.via(cell, library, centre, line, "Metal1", "Metal2")
        lines.setdefault(gate, []).append((centre, line))

    # Gate lines. Those of the p and pad rows reach the edge, and the n row's join
    # them on Metal4.
    for gate, ends in lines.items():
        for centre, line in ends:
            start = JOINS[gate] if ROW_N < line < ROW_PAD else 0.0
            kit.rect(cell, "Metal2", start - 0.2 if start else 0.0, line - 0.2, centre + 0.15, line + 0.2)
        if gate in JOINS:
            low, high = sorted(line for _, line in ends)
            x = JOINS[gate]
            for y in (low, high):
                kit.via(cell, library, x, y, "Metal2", "Metal4")
                pad(cell, "Metal3", x, y)
            kit.rect(cell, "Metal4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
        pin_line = min(line for _, line in ends)
        kit.pin(cell, "Metal2", gate, 0.0, pin_line - 0.5, 1.5, pin_line + 0.5)


def draw_taps(cell, library, width):
    kit.place(cell, kit.device(library, "ptap1", w=f"{width - 1.0:g}u", l="1u"), 0.5, 0.5)
    kit.place(cell, kit.device(library, "ptap1", w="1u", l=f"{TAP_TOP - 1.5:g}u"), 0.5, 1.5)
    kit.place(cell, kit.device(library, "ptap1", w=f"{BAND_RIGHT - 0.5:g}u", l="1u"), 0.5, TAP_TOP)
    kit.rect(cell, "Metal1", 0.58, 0.58, 1.42, TAP_TOP + 0.9)
    kit.rect(cell, "Metal1", 0.58, TAP_TOP + 0.1, BAND_RIGHT - 0.1, TAP_TOP + 0.9)
    kit.via(cell, library, 1.0, 1.0, "Metal1", "Metal2")
    kit.pin(cell, "Metal2", "vss", 0.0, 0.5, 1.5, 1.5)


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("coopif_feedback")
    tracks = {}

    for side in SIDES:
        draw_array(cell, library, side, tracks)
        draw_capacitors(cell, library, side, tracks)
    draw_switches(cell, library, tracks)
    width = CENTRE + CS_U + 0.6
    draw_taps(cell, library, width)

    # Tracks, and the pins of the nets that leave on the left edge
    for net, xs in tracks.items():
        level = LEVEL[net]
        edge = net in ("gp", "gn", "outp", "outn")
        kit.rect(cell, "Metal3", 0.0 if edge else min(xs) - 0.3, level - 0.2, max(xs) + 0.3, level + 0.2)
        if edge:
            kit.pin(cell, "Metal3", net, 0.0, level - 0.5, 1.5, level + 0.5)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return cell


if __name__ == "__main__":
    main()
