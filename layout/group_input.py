"""Input stage of coopif_core, with its tail mirror and the replica NMOS of the CMFB."""

from dataclasses import dataclass

import kit


@dataclass
class Device:
    strips: list  # source and drain Metal1 centres, left to right
    gates: list   # (x0, x1) of every poly finger
    bottom: float
    top: float


# Rows, from the bottom edge up
PORT_HEIGHT = 2.0
PTAP_LOW, PTAP_HIGH = 2.4, 18.1
NMOS_ROW = (7.3, 12.2)
NMOS_GATES = {"gp": 10.35, "gn": 11.05, "fast_h": 11.75}
# NMOS pair rows, left to right (see draw_nmos), and the slot pitch of a unit and of a wide device
NMOS_ROWS = ("DABABaRbAABBD", "DAABBBbDaAAABBD")
WIDE = ("a", "b")
UNIT_PITCH, WIDE_PITCH = 3.0, 18.14
# Metal2 tracks under row 0 and over row 1, as distance from the row
NMOS_CHANNEL = {"o1p": 0.6, "o1n": 1.2, "sw_p": 1.8, "sw_n": 2.4, "st_p": 3.0, "st_n": 3.6}
CHANNEL_WIDTH = 0.3
TAIL_ROW = 22.3
TAIL_GATES = {"vtailx": 21.2, "vtail": 20.5}
TAIL_TRACKS = {"vdd": (1.5, 1.8), "tail": (3.9, 1.8), "vtail": (5.8, 0.8), "tail2": (8.5, 1.8)}
NTAP_LOW, NTAP_HIGH = 33.0, 58.2
PAIR_ROW = (34.8, 47.4)
PAIR_GATES = {"gp": 45.85, "gn": 46.55}
PAIR_TRACKS = {"tail": (1.6, 2.0), "o1p": (3.8, 1.2), "o1n": (5.8, 1.2), "tail2": (8.2, 2.0)}
WELL = (19.6, 59.7)
TOP = 62.5
HALF_WIDTH = 26.4
# The ptap rows reach past the range switches at the NMOS row ends
PTAP_HALF_WIDTH = 41.2



def slots(pattern):
    """(kind, centre x) of each device of an NMOS row, centred on x = 0."""
    pitches = [WIDE_PITCH if kind in WIDE else UNIT_PITCH for kind in pattern]
    x, placed = -sum(pitches) / 2, []
    for kind, pitch in zip(pattern, pitches):
        placed.append((kind, x + pitch / 2))
        x += pitch
    return placed


# Metal3 verticals as (x, width), with the p side or the left copy at x < 0. The fast_h
# trunk stays under the core's fast_h port and meets the fast_h track short of the row ends.
TRUNK = {
    "vrep": (0.0, 0.5), "vtail": (1.75, 0.5), "gp": (-3.5, 0.5), "gn": (3.5, 0.5),
    "o1p": (-5.25, 0.5), "o1n": (5.25, 0.5), "vss": (8.0, 2.0), "vdd": (11.5, 2.0),
    "fast_l": (-17.495, 0.5), "fast_h": (24.75, 0.5),
}
# Metal3 risers of the stacks' middle nodes, from the track under row 0 to the track over row 1
STACK_RISERS = {"st_p": -14.5, "st_n": 14.5}
TAIL_TRUNKS = [(0.0, 0.8), (6.25, 0.5), (9.75, 0.5), (14.0, 0.8)]


def transistor(cell, library, kind, x, y, width, length, fingers=1):
    """A kit MOS with the lower left corner of its active area at (x, y)."""
    device = kit.device(library, kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    kit.place(cell, device, x, y)
    # Fingers under 0.3 um are drawn as a dog bone, with the gate further from the contacts
    offset = 0.34 if width / fingers >= 0.3 else 0.37
    pitch = length + 2 * offset - 0.3
    strips = [x + 0.15 + i * pitch for i in range(fingers + 1)]
    gates = [(x + offset + i * pitch, x + offset + i * pitch + length) for i in range(fingers)]
    height = max(width / fingers, 0.3)
    return Device(strips, gates, y + (height - width / fingers) / 2, y + (height + width / fingers) / 2)


def gate_bar(cell, device, side, first=0, last=None):
    """Poly bar, contacts and Metal1 across the gate ends; returns the Metal1 as (x0, y0, x1, y1)."""
    gates = device.gates[first:last]
    if side == "top":
        edge = device.top + 0.18
        poly, contact, metal = (edge, edge + 0.40), (edge + 0.12, edge + 0.28), (edge + 0.07, edge + 0.33)
    else:
        edge = device.bottom - 0.18
        poly, contact, metal = (edge - 0.40, edge), (edge - 0.28, edge - 0.12), (edge - 0.33, edge - 0.07)

    centres = []
    for x0, x1 in gates:
        count = max(1, int((x1 - x0 - 0.30) / 0.36) + 1)
        start = (x0 + x1) / 2 - 0.18 * (count - 1)
        centres += [start + 0.36 * i for i in range(count)]

    # A gate shorter than 0.3 um gets a wider head, so that poly encloses the contact by 0.07 um
    left = min(gates[0][0], centres[0] - 0.15)
    right = max(gates[-1][1], centres[-1] + 0.15)
    kit.rect(cell, "GatPoly", left, poly[0], right, poly[1])
    for x in centres:
        kit.rect(cell, "Cont", x - 0.08, contact[0], x + 0.08, contact[1])
    if right - left < 0.4:
        left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
    kit.rect(cell, "Metal1", left, metal[0], right, metal[1])
    return left, metal[0], right, metal[1]


def via12(cell, library, x, y, rows=1):
    kit.via(cell, library, x, y, "Metal1", "Metal2", 1, rows)


def via23(cell, library, x, y, columns=1, rows=1):
    kit.via(cell, library, x, y, "Metal2", "Metal3", columns, rows)


def via13(cell, library, x, y):
    # The stack's own Metal2 is under the minimum area (M2.d) when nothing else lands on it
    kit.via(cell, library, x, y, "Metal1", "Metal3")
    kit.rect(cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def strip_to(cell, library, x, start, end, rows=1):
    """A source or drain strip carried on in Metal1 from start to a via at end."""
    kit.rect(cell, "Metal1", x - 0.08, start, x + 0.08, end)
    via12(cell, library, x, end, rows)


def strip(cell, x, start, end):
    kit.rect(cell, "Metal1", x - 0.08, start, x + 0.08, end)


def gate_stub(cell, library, x, bar, target):
    """Metal1 from a gate bar to a via on the Metal2 gate track at target."""
    kit.rect(cell, "Metal1", x - 0.15, target, x + 0.15, bar[3] if target < bar[1] else bar[1])
    via12(cell, library, x, target)


def track(cell, layer, x0, x1, centre, width):
    kit.rect(cell, layer, x0, centre - width / 2, x1, centre + width / 2)


def trunk(cell, x, width, y0, y1):
    kit.rect(cell, "Metal3", x - width / 2, y0, x + width / 2, y1)


def columns(width):
    return max(1, int((width - 0.1 + 0.22) / 0.41))


def tie_dummy(cell, device, bar):
    """Joins the strips of a dummy to its own gate bar."""
    x0, y0, x1, y1 = bar
    kit.rect(cell, "Metal1", device.strips[0] - 0.08, y0, device.strips[-1] + 0.08, y1)
    for x in device.strips:
        if y0 > device.top:
            strip(cell, x, device.top, y0)
        else:
            strip(cell, x, y1, device.bottom)


def mirrored(x0, width):
    return -(x0 + width)


def riser(cell, library, net, x):
    """Metal3 from a net's channel track under NMOS row 0 to its track over row 1."""
    low, high = NMOS_ROW[0] - NMOS_CHANNEL[net], NMOS_ROW[1] + 2.0 + NMOS_CHANNEL[net]
    trunk(cell, x, 0.5, low - 0.2, high + 0.2)
    via23(cell, library, x, low)
    via23(cell, library, x, high)


def draw_taps(cell, library):
    rows = ((PTAP_LOW, "ptap1", PTAP_HALF_WIDTH), (PTAP_HIGH, "ptap1", PTAP_HALF_WIDTH),
            (NTAP_LOW, "ntap1", HALF_WIDTH), (NTAP_HIGH, "ntap1", HALF_WIDTH))
    for y, kind, half in rows:
        tap = kit.device(library, kind, w=f"{2 * half:g}u", l="1u")
        kit.place(cell, tap, -half, y)
        track(cell, "Metal2", -half + 0.2, half - 0.2, y + 0.5, 0.8)
        for i in range(int(2 * half) - 1):
            via12(cell, library, -half + 1.0 + i, y + 0.5)
    kit.rect(cell, "NWell", -HALF_WIDTH - 0.3, WELL[0], HALF_WIDTH + 0.3, WELL[1])


def draw_nmos(cell, library):
    """Two rows of 2/2 um fingers about the replica, with each side's always-on stack over both rows."""
    # A and B switched, a and b always on, R replica, D dummy. Each of a and b is
    # a stack of two 6.8/4 um devices of four 1.7 um fingers: the upper one, from
    # o1p or o1n to the middle node, in row 0, and the lower one, from the middle
    # node to vss, in row 1. The two rows cross, so that each side's stack has
    # its centroid on the centre line with the replica.
    nets = {"A": ("gp", "o1p", "sw_p"), "B": ("gn", "o1n", "sw_n")}
    stacks = {
        "a": (("gp", "o1p", "st_p"), ("gp", "st_p", "vss")),
        "b": (("gn", "o1n", "st_n"), ("gn", "st_n", "vss")),
    }
    rows = [slots(pattern) for pattern in NMOS_ROWS]
    reach = max(abs(x) + (WIDE_PITCH if kind in WIDE else UNIT_PITCH) / 2
                for row in rows for kind, x in row if kind != "D")
    switch_x0 = max(abs(x) + UNIT_PITCH / 2 for row in rows for _, x in row) + 0.7
    switch_gate = switch_x0 + 1.17
    sw_trunk = switch_x0 - 0.4
    ends = [
        {"o1p": (-reach, reach), "o1n": (-reach, reach),
         "sw_p": (-switch_x0 - 1.9, reach), "sw_n": (-reach, switch_x0 + 1.9)},
        {"o1p": (-reach, reach), "o1n": (-reach, reach),
         "sw_p": (-sw_trunk - 0.3, reach), "sw_n": (-reach, sw_trunk + 0.3)},
    ]

    for row, (y, placed) in enumerate(zip(NMOS_ROW, rows)):
        low = row == 0
        channel = {net: (y - offset if low else y + 2.0 + offset) for net, offset in NMOS_CHANNEL.items()}
        tap = PTAP_LOW + 0.9 if low else PTAP_HIGH + 0.1
        # Strips on each stack's middle node, and its riser
        stack_nodes = {net: [x] for net, x in STACK_RISERS.items()}
        for kind, centre in placed:
            if kind in WIDE:
                device = transistor(cell, library, "nmos", centre - 8.91, y, 6.8, 4, 4)
            else:
                device = transistor(cell, library, "nmos", centre - 1.34, y, 2, 2)
            edge = device.bottom if low else device.top
            bar = gate_bar(cell, device, "top" if low else "bottom")
            side = 1 if centre >= 0 else -1

            if kind == "D":
                tie_dummy(cell, device, bar)
                for x in device.strips:
                    strip(cell, x, edge, tap)
                continue

            if kind == "R":
                # Diode: the drain joins the gate bar, and vrep leaves from the bar
                inner, outer = device.strips[::-1]
                kit.rect(cell, "Metal1", bar[0], bar[1], inner + 0.08, bar[3])
                strip(cell, inner, device.top, bar[1])
                via13(cell, library, 0.0, (bar[1] + bar[3]) / 2)
                strip(cell, outer, tap, edge)
                continue

            if kind in WIDE:
                # Drains on the second and fourth strip
                gate, drain, source = stacks[kind][row]
                strip_nets = [drain if i % 2 else source for i in range(len(device.strips))]
                # Row 1 takes its stub one finger further out, clear of row 0's stub to the other gate track
                fingers = device.gates if side > 0 else device.gates[::-1]
                stub = sum(fingers[0 if low else 1]) / 2
            else:
                # Drain on the inner strip
                gate, drain, source = nets[kind]
                strip_nets = [drain, source] if side > 0 else [source, drain]
                stub = centre - 0.45 * side if low else centre + 0.45 * side
            for x, net in zip(device.strips, strip_nets):
                if net == "vss":
                    strip(cell, x, edge, tap)
                    continue
                strip_to(cell, library, x, edge, channel[net])
                if net in stack_nodes:
                    stack_nodes[net].append(x)
            gate_stub(cell, library, stub, bar, NMOS_GATES[gate])

        for net, (x0, x1) in ends[row].items():
            track(cell, "Metal2", x0, x1, channel[net], CHANNEL_WIDTH)
        for net, xs in stack_nodes.items():
            track(cell, "Metal2", min(xs) - 0.3, max(xs) + 0.3, channel[net], CHANNEL_WIDTH)

    track(cell, "Metal2", -reach, reach, NMOS_GATES["gp"], 0.4)
    track(cell, "Metal2", -reach, reach, NMOS_GATES["gn"], 0.4)
    track(cell, "Metal2", -switch_gate - 0.23, switch_gate + 0.23, NMOS_GATES["fast_h"], 0.4)
    for net, x in STACK_RISERS.items():
        riser(cell, library, net, x)

    # Range switches, sw_p on the left
    for side, net in ((-1, "sw_p"), (1, "sw_n")):
        x0 = switch_x0 if side > 0 else mirrored(switch_x0, 2.34)
        device = transistor(cell, library, "nmos", x0, NMOS_ROW[0], 20, 0.13, 4)
        for i, x in enumerate(device.strips):
            if i % 2:
                strip_to(cell, library, x, device.bottom, NMOS_ROW[0] - NMOS_CHANNEL[net])
            else:
                strip(cell, x, PTAP_LOW + 0.9, device.bottom)
        bar = gate_bar(cell, device, "top")
        centre, middle = switch_gate * side, (bar[1] + bar[3]) / 2
        via12(cell, library, centre, middle)
        kit.rect(cell, "Metal2", centre - 0.2, NMOS_GATES["fast_h"], centre + 0.2, middle + 0.1)

        # sw_p and sw_n tracks of the two rows
        riser(cell, library, net, sw_trunk * side)


def draw_tail(cell, library):
    """The tail mirror row, with the diode beside the centre and the two range switches at its ends."""
    y = TAIL_ROW
    tracks = {net: (y + offset, width) for net, (offset, width) in TAIL_TRACKS.items()}

    def connect(device, nets):
        for x, net in zip(device.strips, nets):
            if net == "vtail":
                via12(cell, library, x, tracks["vtail"][0], 2)
            else:
                via12(cell, library, x, tracks[net][0], 4)
            if net == "tail":
                via12(cell, library, x, tracks["tail2"][0], 4)

    # Centre piece: two XMtail fingers sharing the drain
    centre = transistor(cell, library, "pmos", -0.83, y, 20, 0.3, 2)
    connect(centre, ["vdd", "tail", "vdd"])
    bar = gate_bar(cell, centre, "bottom")
    for finger in (0, 1):
        gate_stub(cell, library, sum(centre.gates[finger]) / 2, bar, TAIL_GATES["vtail"])

    # Left copies as (x0, width, w, fingers, strip nets from left to right, gate groups). A gate group is
    # (net, first finger, last finger + 1, fingers with a stub), counted on the left copy from the left.
    # The 13-finger pieces give their four inner fingers to XMtail, so that its twelve fingers sit
    # together about the diode.
    pieces = [
        (-2.41, 0.98, 7.5, 1, ["vdd", "vtail"], [("vtail", 0, 1, (0,))]),
        (-3.99, 0.98, 10, 1, ["vdd", "tail"], [("vtail", 0, 1, (0,))]),
        (-13.73, 9.14, 130, 13, ["vdd", "tail"] * 7, [("vtailx", 0, 9, (0, 4, 8)), ("vtail", 9, 13, (10,))]),
        (-15.99, 1.66, 20, 2, ["vdd"] * 3, []),
    ]
    for x0, width, total, fingers, nets, groups in pieces:
        for left in (True, False):
            device = transistor(cell, library, "pmos", x0 if left else mirrored(x0, width), y, total, 0.3, fingers)
            connect(device, nets if left else nets[::-1])
            if not groups:
                tie_dummy(cell, device, gate_bar(cell, device, "bottom"))
                continue
            for net, first, last, stubs in groups:
                if not left:
                    first, last = fingers - last, fingers - first
                    stubs = [fingers - 1 - finger for finger in stubs]
                bar = gate_bar(cell, device, "bottom", first, last)
                for finger in stubs:
                    gate_stub(cell, library, sum(device.gates[finger]) / 2, bar, TAIL_GATES[net])

    # One implant over the row, because the pieces' own pSD leaves gaps under 0.31 um (pSD.b)
    kit.rect(cell, "pSD", -16.17, y - 0.3, 16.17, y + 10.3)

    track(cell, "Metal2", -16.2, 18.0, *tracks["vdd"])
    track(cell, "Metal2", -16.2, 16.2, *tracks["tail"])
    track(cell, "Metal2", -2.7, 2.7, *tracks["vtail"])
    track(cell, "Metal2", -16.2, 16.2, *tracks["tail2"])
    for centre in TAIL_GATES.values():
        track(cell, "Metal2", -18.0, 18.0, centre, 0.4)

    # XSt from vtail to vtailx
    switch = transistor(cell, library, "pmos", -17.9, y, 2, 0.13)
    strip_to(cell, library, switch.strips[0], y, TAIL_GATES["vtail"])
    strip_to(cell, library, switch.strips[1], y, TAIL_GATES["vtailx"])
    bar = gate_bar(cell, switch, "top")
    via13(cell, library, TRUNK["fast_l"][0], (bar[1] + bar[3]) / 2)

    # XSp from vtailx to vdd, with fast_h brought up from the NMOS gate track
    switch = transistor(cell, library, "pmos", 17.09, y + 0.5, 1, 0.13)
    strip_to(cell, library, switch.strips[0], switch.bottom, TAIL_GATES["vtailx"])
    via12(cell, library, switch.strips[1], switch.bottom + 0.5)
    bar = gate_bar(cell, switch, "top")
    x = sum(switch.gates[0]) / 2
    kit.rect(cell, "Metal1", x - 0.15, bar[1], x + 0.15, y + 3.3)
    via13(cell, library, x, y + 3.2)
    trunk(cell, x, 0.5, NMOS_GATES["fast_h"] - 0.2, y + 3.3)
    via23(cell, library, x, NMOS_GATES["fast_h"])


def draw_pair(cell, library):
    """The PMOS pair as ABBA over BAAB, ten 10 um fingers to a piece."""
    rows = ("ABBA", "BAAB")
    nets = {"A": ("gp", "o1p"), "B": ("gn", "o1n")}
    stubs = ((1.3, 4.55, 7.8), (2.9, 6.2))
    for row, (y, pattern) in enumerate(zip(PAIR_ROW, rows)):
        low = row == 0
        for slot, kind in enumerate(pattern):
            x0 = (-19.1, -9.4, 0.3, 10.0)[slot]
            device = transistor(cell, library, "pmos", x0, y, 100, 0.5, 10)
            gate, drain = nets[kind]
            for i, x in enumerate(device.strips):
                if i % 2:
                    via12(cell, library, x, y + PAIR_TRACKS[drain][0], 2)
                else:
                    via12(cell, library, x, y + PAIR_TRACKS["tail"][0], 4)
                    via12(cell, library, x, y + PAIR_TRACKS["tail2"][0], 4)
            bar = gate_bar(cell, device, "top" if low else "bottom")
            for offset in stubs[row]:
                gate_stub(cell, library, x0 + offset, bar, PAIR_GATES[gate])

        # Dummies at the row ends, tied to the taps
        for x0 in (-21.76, 19.7):
            device = transistor(cell, library, "pmos", x0, y, 20, 0.5, 2)
            bar = gate_bar(cell, device, "top" if low else "bottom")
            tie_dummy(cell, device, bar)
            for x in device.strips:
                if low:
                    strip(cell, x, NTAP_LOW + 0.9, y)
                else:
                    strip(cell, x, device.top, NTAP_HIGH + 0.1)

        kit.rect(cell, "pSD", -21.94, y - 0.3, 21.94, y + 10.3)
        for centre, width in PAIR_TRACKS.values():
            track(cell, "Metal2", -19.2, 19.2, y + centre, width)
    for centre in PAIR_GATES.values():
        track(cell, "Metal2", -19.0, 19.0, centre, 0.4)


def draw_trunks(cell, library):
    """Metal3 verticals from the port stubs to the blocks, and the tail node between the PMOS rows."""
    bottom, top = PORT_HEIGHT / 2, TOP - PORT_HEIGHT / 2
    tail = TAIL_ROW + TAIL_TRACKS["vtail"][0]
    nmos = {net: [NMOS_ROW[0] - NMOS_CHANNEL[net], NMOS_ROW[1] + 2.0 + NMOS_CHANNEL[net]] for net in ("o1p", "o1n")}
    pair = {net: [y + PAIR_TRACKS[net][0] for y in PAIR_ROW] for net in ("o1p", "o1n")}

    # (net, signs, upper end, via levels besides the stub's own)
    trunks = [
        ("vrep", (1,), NMOS_ROW[0] + 2.48, []),
        ("vtail", (-1, 1), tail + 0.4, [TAIL_GATES["vtail"], tail]),
        ("gp", (1,), PAIR_GATES["gp"] + 0.2, [NMOS_GATES["gp"], PAIR_GATES["gp"]]),
        ("gn", (1,), PAIR_GATES["gn"] + 0.2, [NMOS_GATES["gn"], PAIR_GATES["gn"]]),
        ("o1p", (1,), top + 0.2, nmos["o1p"] + pair["o1p"] + [top]),
        ("o1n", (1,), top + 0.2, nmos["o1n"] + pair["o1n"] + [top]),
        ("vss", (-1, 1), top + 0.4, [PTAP_LOW + 0.5, PTAP_HIGH + 0.5, top]),
        ("vdd", (-1, 1), top + 0.4, [TAIL_ROW + TAIL_TRACKS["vdd"][0], NTAP_LOW + 0.5, NTAP_HIGH + 0.5, top]),
        ("fast_h", (-1, 1), NMOS_GATES["fast_h"] + 0.2, [NMOS_GATES["fast_h"]]),
        ("fast_l", (1,), TAIL_ROW + 2.48, []),
    ]
    for net, signs, end, levels in trunks:
        x, width = TRUNK[net]
        for sign in signs:
            trunk(cell, sign * x, width, bottom - 0.2, end)
            for y in [bottom] + levels:
                via23(cell, library, sign * x, y, columns(width), 2 if width > 1 else 1)

    # Tail node
    levels = [TAIL_ROW + TAIL_TRACKS["tail"][0], TAIL_ROW + TAIL_TRACKS["tail2"][0]]
    levels += [y + PAIR_TRACKS[net][0] for y in PAIR_ROW for net in ("tail", "tail2")]
    for x, width in TAIL_TRUNKS:
        for sign in ((1,) if x == 0 else (-1, 1)):
            trunk(cell, sign * x, width, levels[0] - 0.8, levels[-1] + 0.8)
            for y in levels:
                via23(cell, library, sign * x, y, columns(width), 3)


def port_stubs():
    """(net, edge, x, width) of every stub, one under each trunk end."""
    stubs = []
    for net, edge, signs in (
        ("vrep", "bottom", (1,)), ("fast_l", "bottom", (1,)), ("gp", "bottom", (1,)), ("gn", "bottom", (1,)),
        ("vtail", "bottom", (-1, 1)), ("fast_h", "bottom", (-1, 1)),
        ("o1p", "bottom", (1,)), ("o1n", "bottom", (1,)), ("o1p", "top", (1,)), ("o1n", "top", (1,)),
        ("vss", "bottom", (-1, 1)), ("vss", "top", (-1, 1)), ("vdd", "bottom", (-1, 1)), ("vdd", "top", (-1, 1)),
    ):
        x, width = TRUNK[net]
        stubs += [(net, edge, sign * x, width) for sign in signs]
    return stubs


def draw(library):
    cell = library.new_cell("coopif_input_group")

    draw_taps(cell, library)
    draw_nmos(cell, library)
    draw_tail(cell, library)
    draw_pair(cell, library)
    draw_trunks(cell, library)

    ports = {}
    for net, edge, x, width in port_stubs():
        y0, y1 = (0.0, PORT_HEIGHT) if edge == "bottom" else (TOP - PORT_HEIGHT, TOP)
        kit.rect(cell, "Metal2", x - width / 2, y0, x + width / 2, y1)
        ports.setdefault(net, []).append((edge, x - width / 2, y0, x + width / 2, y1))

    return cell, ports
