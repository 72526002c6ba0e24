"""Draws the bias block coopif_bias into build/layout/coopif_bias.gds."""

import math

import gdstk

import kit
from group_input import transistor

OUT = kit.ROOT / "build" / "layout" / "coopif_bias.gds"

# The 100 um rhigh of the agc_l pull-down runs along the bottom edge and sets the
# block's width. Above it: channel 1, the shared substrate rail, the control
# gates on the left with the NMOS mirror row and its switches beside them,
# channel 2, and the PMOS mirror row with its switches under the top vdd rail.
WIDTH = 102.0
RES_X, RES_Y = 1.0, 2.5
RAIL_Y = 16.3
Y_LN, Y_GATE, Y_LP = 17.8, 19.4, 20.0
Y_LTAP = 21.8
Y_MT = 19.8
Y_PB = 37.3
Y_PTAP = 48.1
TOP = 50.0
GAP = 0.5

# Channel tracks from the bottom up, and the tracks that run on to a pin on the right edge
CHANNEL_1 = (3.4, ["vss", "fast_h", "fast_l", "pd_h", "pd_l", "agc_h", "agc_l", "pdr"],
             {"vss", "fast_h", "fast_l", "pd_h", "pd_l", "agc_h", "agc_l"})
# Channel 2 holds the nets reached only from the NMOS row below, then those reached
# from both rows, then those reached only from the PMOS row above, so that a drop
# from one row never overlaps a drop from the other.
CHANNEL_2 = (21.1, ["o_f", "iref", "pd_h", "fast_h", "ib_zero",
                    "pb", "vb_out", "zf", "zs", "fast_l", "pd_l",
                    "cmx", "ib_cmt", "ib_rep", "ib_bleed"],
             {"ib_zero", "ib_cmt", "ib_rep", "ib_bleed"})

# Control gates: x of each gate, left to right
LOGIC_X = {"i1": 6.0, "i2": 7.6, "i3": 9.2, "i4": 10.8, "i5m": 12.4, "i5n": 13.6, "i6": 15.2, "i7": 16.8, "i8": 18.4}
RISER_X = {"fast_h": 20.0, "fast_l": 20.8, "pd_h": 21.6, "pd_l": 22.4}
IREF_X = 23.2
# fast_l's edge resistors, upright in the free corner left of the control gates
EDGE_Y = 17.0
EDGE_X = {"down": 0.6, "up": 3.0}
VSS_X = 1.6
VSS_DROPS = (24.2, 67.9)
VB_OUT_X = 70.0

# NMOS mirror row, l = 4 um, gates on iref: (drain net, w)
MIRROR_X, MIRROR_PITCH = 25.5, 5.5
NMOS_ROW = [("dummy", 1.04), ("vb_out", 1.04), ("pb", 0.4), ("iref", 2.0), ("o_f", 0.4), ("dummy", 0.4)]
# NMOS switches, w/l = 1/0.13 um: (x, drain, gate, source)
NMOS_SWITCHES = [(60.0, "iref", "pd_h", "vss"), (62.0, "vb_out", "fast_h", "o_f"),
                 (64.0, "zf", "fast_h", "ib_zero"), (66.0, "zs", "fast_l", "ib_zero")]
# PMOS mirror row, l = 1 um, gates on pb: (drain net, w, fingers)
PMOS_ROW = [("dummy", 10, 1), ("cmx", 30, 3), ("ib_cmt", 10, 1), ("zs", 2.8, 1), ("pb", 2, 1),
            ("ib_bleed", 1, 1), ("zf", 9, 1), ("ib_rep", 10, 1), ("dummy", 10, 1)]
PMOS_END = 61.0


class Channel:
    def __init__(self, bottom, order, pins):
        self.levels, self.taps, self.pins = {}, {}, pins
        y = bottom
        for net in order:
            width = 2.0 if net == "vss" else 1.0 if net in pins else 0.4
            self.levels[net] = (y + width / 2, width)
            y += width + GAP


drops = []


def gate_bar(cell, gates, edge, upward, pads=()):
    """Poly along the gate ends, contacted on every gate and at each pad, under one Metal1 bar; returns its y."""
    sign = 1 if upward else -1
    middle = edge + 0.2 * sign
    centres = list(pads)
    for x0, x1 in gates:
        count = max(1, int((x1 - x0 - 0.30) / 0.36) + 1)
        start = (x0 + x1) / 2 - 0.18 * (count - 1)
        centres += [start + 0.36 * i for i in range(count)]
    left = min(gates[0][0], min(centres) - 0.15)
    right = max(gates[-1][1], max(centres) + 0.15)
    kit.rect(cell, "GatPoly", left, edge, right, edge + 0.4 * sign)
    for x in centres:
        kit.rect(cell, "Cont", x - 0.08, middle - 0.08, x + 0.08, middle + 0.08)
    if right - left < 0.4:
        left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
    kit.rect(cell, "Metal1", left, middle - 0.13, right, middle + 0.13)
    return middle


def strip(cell, x, y0, y1):
    kit.rect(cell, "Metal1", x - 0.08, y0, x + 0.08, y1)


def via12(cell, library, x, y):
    kit.via(cell, library, x, y, "Metal1", "Metal2")


def vertical(cell, net, x, y0, y1):
    kit.rect(cell, "Metal2", x - 0.1, min(y0, y1), x + 0.1, max(y0, y1))
    drops.append((net, x, min(y0, y1), max(y0, y1)))


def drop(cell, library, channel, net, x, y_from):
    """Via1 at (x, y_from), then Metal2 to the net's track in channel."""
    via12(cell, library, x, y_from)
    y_track, _ = channel.levels[net]
    vertical(cell, net, x, y_from, y_track + (0.1 if y_track > y_from else -0.1))
    kit.via(cell, library, x, y_track, "Metal2", "Metal3")
    channel.taps.setdefault(net, []).append(x)


def jumper(cell, library, y, xs):
    """Metal2 at y joining vias at each x."""
    for x in xs:
        via12(cell, library, x, y)
    kit.rect(cell, "Metal2", min(xs) - 0.1, y - 0.1, max(xs) + 0.1, y + 0.1)


def column(cell, library, x, width, link=True, p_width=1.0, tied=True):
    """An NMOS under a PMOS on one poly line, contacted between them left of the gate."""
    n = transistor(cell, library, "nmos", x - (0.435 if width < 0.3 else 0.405), Y_LN, width, 0.13)
    p = transistor(cell, library, "pmos", x - (0.435 if p_width < 0.3 else 0.405), Y_LP, p_width, 0.13)
    kit.rect(cell, "GatPoly", x - 0.065, n.top + 0.18, x + 0.065, p.bottom - 0.18)
    kit.rect(cell, "GatPoly", x - 0.455, Y_GATE - 0.15, x + 0.065, Y_GATE + 0.15)
    kit.via(cell, library, x - 0.305, Y_GATE, "GatPoly", "Metal1")
    kit.rect(cell, "Metal1", x - 0.475, Y_GATE - 0.17, x - 0.135, Y_GATE + 0.17)
    if link:
        kit.rect(cell, "Metal1", p.strips[1] - 0.08, (n.bottom + n.top) / 2, n.strips[1] + 0.08, p.bottom + 0.5)
    if tied:
        strip(cell, p.strips[0], p.top - 0.1, Y_LTAP + 0.5)
    return n, p


def draw_logic(cell, library, c1):
    x = LOGIC_X
    n, p = {}, {}
    left = x["i1"] - 1.2
    for name in ("i2", "i3", "i4", "i6", "i8"):
        n[name], p[name] = column(cell, library, x[name], 0.5)
    n["i1"], p["i1"] = column(cell, library, x["i1"], 0.15, p_width=0.15, tied=False)
    n["i5m"], p["i5m"] = column(cell, library, x["i5m"], 1.0, link=False)
    n["i5n"], p["i5n"] = column(cell, library, x["i5n"], 1.0)
    n["i7"], p["i7"] = column(cell, library, x["i7"], 0.15)

    # Sources on the substrate rail
    for name in ("i2", "i3", "i4", "i5m", "i6", "i8"):
        strip(cell, n[name].strips[0], RAIL_Y + 0.5, Y_LN + 0.1)

    # Inputs from the bottom edge
    for net, name in (("fast", "i1"), ("pd", "i3"), ("agc", "i5n")):
        pad = x[name] - 0.305
        via12(cell, library, pad, Y_GATE)
        vertical(cell, net, pad, 0.0, Y_GATE)
        kit.pin(cell, "Metal2", net, pad - 0.5, 0.0, pad + 0.5, 1.5)

    # Outputs to channel 1
    for net, name in (("fast_l", "i1"), ("fast_h", "i2"), ("pd_l", "i3"), ("pd_h", "i4"),
                      ("agc_l", "i7"), ("agc_h", "i8")):
        device = n[name]
        drop(cell, library, c1, net, device.strips[1], (device.bottom + device.top) / 2)
    # The short strip of XMi7n alone is under the Metal1 minimum area
    source = n["i7"].strips[0]
    kit.rect(cell, "Metal1", source - 0.145, Y_LN - 0.25, source + 0.145, Y_LN + 0.28)
    drop(cell, library, c1, "pdr", source, (n["i7"].bottom + n["i7"].top) / 2)

    draw_range_edges(cell, library, c1, n["i1"], p["i1"], left)

    # Gate to gate in the gap between the rows
    jumper(cell, library, Y_GATE, [p["i1"].strips[1], x["i2"] - 0.305])
    jumper(cell, library, Y_GATE, [p["i3"].strips[1], x["i4"] - 0.305, x["i5m"] - 0.305])
    jumper(cell, library, Y_GATE, [p["i5n"].strips[1], x["i6"] - 0.305])
    jumper(cell, library, Y_GATE, [p["i6"].strips[1], x["i7"] - 0.305])
    jumper(cell, library, Y_GATE, [p["i7"].strips[1], x["i8"] - 0.305])

    # agc_n: XMi5m and XMi5n in series, XMi5q and XMi5p in parallel
    kit.rect(cell, "Metal1", n["i5m"].strips[1] - 0.08, Y_LN + 0.3, n["i5n"].strips[0] + 0.08, Y_LN + 0.7)
    jumper(cell, library, Y_LP + 0.5, [p["i5m"].strips[1], p["i5n"].strips[1]])

    # Well, implant and vdd rail
    right = x["i8"] + 0.5
    kit.place(cell, kit.device(library, "ntap1", w=f"{right - left:g}u", l="1u"), left, Y_LTAP)
    kit.rect(cell, "NWell", left - 0.24, Y_LP - 0.31, right + 0.3, Y_LTAP + 1.24)
    kit.rect(cell, "pSD", x["i1"] - 0.585, Y_LP - 0.3, x["i8"] + 0.585, Y_LP + 1.3)
    return left


def draw_range_edges(cell, library, c1, n, p, vdd_x):
    """The two 30 um rhigh resistors of XMi1, upright left of the control gates."""
    resistor = kit.device(library, "rhigh", w="0.5u", l="30u", b=0)
    bottom, top = EDGE_Y - 0.28, EDGE_Y + 30.28
    for x in EDGE_X.values():
        kit.place(cell, resistor, x, EDGE_Y)
    down, up = EDGE_X["down"] + 0.25, EDGE_X["up"] + 0.25

    # fast_l_down: XMi1n's source along Metal1 to the bottom of its resistor, whose top goes to vss
    source = n.strips[0]
    y = Y_LN - 0.15
    kit.rect(cell, "Metal1", down - 0.15, y - 0.15, source + 0.08, y + 0.15)
    kit.rect(cell, "Metal1", source - 0.08, y - 0.15, source + 0.08, n.top)
    kit.rect(cell, "Metal1", down - 0.15, bottom - 0.13, down + 0.15, y)
    kit.rect(cell, "Metal1", down - 0.23, top - 0.13, VSS_X + 0.2, top + 0.13)
    drop(cell, library, c1, "vss", VSS_X, top)

    # fast_l_up: XMi1p's source along Metal1 and over Metal2 to the bottom of the other, whose top is on vdd
    source = p.strips[0]
    y = (p.bottom + p.top) / 2
    kit.rect(cell, "Metal1", up - 0.2, y - 0.15, source + 0.08, y + 0.15)
    via12(cell, library, up, y)
    via12(cell, library, up, bottom)
    vertical(cell, "fast_l_up", up, bottom, y)
    kit.rect(cell, "Metal1", up - 0.23, top - 0.13, vdd_x + 0.5, top + 0.13)


def draw_nmos(cell, library, c2):
    active = []
    for index, (drain, width) in enumerate(NMOS_ROW):
        x = MIRROR_X + index * MIRROR_PITCH
        device = transistor(cell, library, "nmos", x, Y_MT - width, width, 4)
        source, drain_x = device.strips
        strip(cell, source, RAIL_Y + 0.5, device.bottom + 0.1)
        if drain == "dummy":
            y = gate_bar(cell, device.gates, Y_MT + 0.18, True)
            kit.rect(cell, "Metal1", source - 0.08, y - 0.13, drain_x + 0.08, y + 0.13)
            for x_strip in device.strips:
                strip(cell, x_strip, RAIL_Y + 0.5, y)
            continue
        active.append((drain, device))
        if drain == "vb_out":
            bus_x = sum(device.gates[0]) / 2

    y_bus = gate_bar(cell, [gate for _, device in active for gate in device.gates], Y_MT + 0.18, True)
    for drain, device in active:
        if drain == "iref":
            strip(cell, device.strips[1], device.top - 0.1, y_bus)
        else:
            drop(cell, library, c2, drain, device.strips[1], (device.bottom + device.top) / 2)

    # iref from the bottom edge, on to the bus and to channel 2
    kit.pin(cell, "Metal2", "iref", IREF_X - 0.5, 0.0, IREF_X + 0.5, 1.5)
    y_track = c2.levels["iref"][0]
    vertical(cell, "iref", IREF_X, 0.0, y_track + 0.1)
    kit.via(cell, library, IREF_X, y_track, "Metal2", "Metal3")
    c2.taps.setdefault("iref", []).append(IREF_X)
    via12(cell, library, bus_x, y_bus)
    kit.rect(cell, "Metal2", IREF_X - 0.1, y_bus - 0.1, bus_x + 0.1, y_bus + 0.1)

    # Switches: source on the left strip, gate contacted left of the device
    for x, drain, gate, source in NMOS_SWITCHES:
        device = transistor(cell, library, "nmos", x, Y_MT - 1.0, 1.0, 0.13)
        pad = x - 0.45
        y = gate_bar(cell, device.gates, Y_MT + 0.18, True, pads=[pad])
        drop(cell, library, c2, gate, pad, y)
        middle = (device.bottom + device.top) / 2
        drop(cell, library, c2, drain, device.strips[1], middle)
        if source == "vss":
            strip(cell, device.strips[0], RAIL_Y + 0.5, device.bottom + 0.1)
        else:
            drop(cell, library, c2, source, device.strips[0], middle)


def draw_pmos(cell, library, c2):
    x, active = MIRROR_X, []
    rail = Y_PTAP + 0.5
    for drain, width, fingers in PMOS_ROW:
        device = transistor(cell, library, "pmos", x, Y_PB, width, 1, fingers)
        x = device.strips[-1] + 0.15 + 1.0
        for source in device.strips[0::2]:
            strip(cell, source, device.top - 0.1, rail)
        if drain == "dummy":
            y = gate_bar(cell, device.gates, Y_PB - 0.18, False)
            kit.rect(cell, "Metal1", device.strips[0] - 0.08, y - 0.13, device.strips[-1] + 0.08, y + 0.13)
            for x_strip in device.strips:
                strip(cell, x_strip, y, device.top - 0.1)
            strip(cell, device.strips[1], device.top - 0.1, rail)
            continue
        active.append((drain, device))

    y_bus = gate_bar(cell, [gate for _, device in active for gate in device.gates], Y_PB - 0.18, False)
    for drain, device in active:
        for x_drain in device.strips[1::2]:
            drop(cell, library, c2, drain, x_drain, Y_PB + 0.3)
        if drain == "pb":
            strip(cell, device.strips[1], y_bus, Y_PB + 0.1)

    # Power-down switches and the output bias diode
    for x, drain, gate in ((53.0, "pb", "pd_l"), (55.0, "vb_out", "pd_l")):
        device = transistor(cell, library, "pmos", x, Y_PB, 1.0, 0.13)
        y = gate_bar(cell, device.gates, Y_PB - 0.18, False, pads=[x - 0.45])
        drop(cell, library, c2, gate, x - 0.45, y)
        drop(cell, library, c2, drain, device.strips[1], Y_PB + 0.3)
        strip(cell, device.strips[0], device.top - 0.1, rail)
    device = transistor(cell, library, "pmos", 57.0, Y_PB, 2.4, 0.3)
    y = gate_bar(cell, device.gates, Y_PB - 0.18, False)
    kit.rect(cell, "Metal1", device.gates[0][0], y - 0.13, device.strips[1] + 0.08, y + 0.13)
    strip(cell, device.strips[1], y, Y_PB + 0.1)
    drop(cell, library, c2, "vb_out", device.strips[1], Y_PB + 0.3)
    strip(cell, device.strips[0], device.top - 0.1, rail)

    # XScm: cmx in the middle, ib_cmt on both outer strips
    device = transistor(cell, library, "pmos", 59.5, Y_PB, 10, 0.13, 2)
    y = gate_bar(cell, device.gates, Y_PB - 0.18, False, pads=[59.05])
    drop(cell, library, c2, "fast_l", 59.05, y)
    for x_strip, net in zip(device.strips, ("ib_cmt", "cmx", "ib_cmt")):
        drop(cell, library, c2, net, x_strip, Y_PB + 0.3)

    # Well, implant and the vdd rail, which runs on over the control gates
    kit.place(cell, kit.device(library, "ntap1", w=f"{PMOS_END - MIRROR_X + 0.5:g}u", l="1u"), MIRROR_X - 0.5, Y_PTAP)
    kit.rect(cell, "NWell", MIRROR_X - 0.8, Y_PB - 0.31, PMOS_END + 0.5, Y_PTAP + 1.24)
    kit.rect(cell, "pSD", MIRROR_X - 0.18, Y_PB - 0.3, PMOS_END + 0.1, Y_PB + 10.3)


def draw_tracks(cell, channel):
    for net, xs in channel.taps.items():
        y, width = channel.levels[net]
        if net in channel.pins:
            kit.rect(cell, "Metal3", min(xs) - 0.3, y - width / 2, WIDTH, y + width / 2)
            kit.pin(cell, "Metal3", net, WIDTH - 1.5, y - width / 2, WIDTH, y + width / 2)
        else:
            kit.rect(cell, "Metal3", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)


def check_drops():
    """Two Metal2 drops of different nets must not meet."""
    for index, (net, x, y0, y1) in enumerate(drops):
        for other, x_other, y0_other, y1_other in drops[index + 1:]:
            if net != other and abs(x - x_other) < 0.5 and y0 < y1_other and y0_other < y1:
                raise SystemExit(f"coopif_bias: drops of {net} and {other} meet at x = {x:.2f}")


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("coopif_bias")
    c1, c2 = Channel(*CHANNEL_1), Channel(*CHANNEL_2)

    # rhigh along the bottom, pdr on the left end and vss on the right
    resistor = kit.device(library, "rhigh", w="0.5u", l="100u", b=0)
    kit.place(cell, resistor, RES_X, RES_Y, rotation=-math.pi / 2)
    drop(cell, library, c1, "pdr", RES_X - 0.28, RES_Y - 0.25)
    drop(cell, library, c1, "vss", RES_X + 100.28, RES_Y - 0.25)

    # Substrate rail under the control gates and the NMOS row
    rail_left = LOGIC_X["i1"] - 1.2
    kit.place(cell, kit.device(library, "ptap1", w=f"{VSS_DROPS[1] + 0.6 - rail_left:g}u", l="1u"), rail_left, RAIL_Y)
    for x in VSS_DROPS:
        drop(cell, library, c1, "vss", x, RAIL_Y + 0.5)

    left = draw_logic(cell, library, c1)
    draw_nmos(cell, library, c2)
    draw_pmos(cell, library, c2)

    # Risers from channel 1 to channel 2
    for net, x in RISER_X.items():
        y0, y1 = c1.levels[net][0], c2.levels[net][0]
        vertical(cell, net, x, y0 - 0.1, y1 + 0.1)
        for channel, y in ((c1, y0), (c2, y1)):
            kit.via(cell, library, x, y, "Metal2", "Metal3")
            channel.taps.setdefault(net, []).append(x)

    # vdd: the control gates' rail joins the top rail on Metal1 at the left
    kit.rect(cell, "Metal1", left + 0.1, Y_LTAP + 0.1, left + 0.5, Y_PTAP + 0.9)
    kit.rect(cell, "Metal1", left + 0.1, Y_PTAP + 0.1, MIRROR_X, Y_PTAP + 0.9)
    kit.via(cell, library, PMOS_END - 0.5, Y_PTAP + 0.5, "Metal1", "Metal3", columns=2, rows=2)
    kit.rect(cell, "Metal2", PMOS_END - 0.9, Y_PTAP + 0.1, PMOS_END - 0.1, Y_PTAP + 0.9)
    kit.rect(cell, "Metal3", PMOS_END - 1.0, Y_PTAP - 0.5, WIDTH, Y_PTAP + 1.5)
    kit.pin(cell, "Metal3", "vdd", WIDTH - 2.0, Y_PTAP - 0.5, WIDTH, Y_PTAP + 1.5)

    # vb_out up to the top edge
    y_track = c2.levels["vb_out"][0]
    kit.via(cell, library, VB_OUT_X, y_track, "Metal2", "Metal3")
    c2.taps["vb_out"].append(VB_OUT_X)
    vertical(cell, "vb_out", VB_OUT_X, y_track - 0.1, TOP)
    kit.pin(cell, "Metal2", "vb_out", VB_OUT_X - 0.5, TOP - 1.5, VB_OUT_X + 0.5, TOP)

    draw_tracks(cell, c1)
    draw_tracks(cell, c2)
    check_drops()

    (x0, y0), (x1, y1) = cell.bounding_box()
    assert y0 >= 0.0 and x1 <= WIDTH and y1 <= TOP, cell.bounding_box()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return cell


if __name__ == "__main__":
    main()
