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
PTAP_LOW, PTAP_HIGH = 3.0, 17.5
NMOS_ROW = (7.3, 12.2)
NMOS_GATES = {"gp": 10.35, "gn": 11.05, "fast_h": 11.75}
# NMOS pair rows, left to right (see draw_nmos), and the slot pitch of a unit and of a wide finger pair
NMOS_ROWS = ("DABAaRbBABD", "DBABABADBABABAD")
WIDE = ("a", "b")
UNIT_PITCH, WIDE_PITCH = 3.0, 9.38
NMOS_CHANNEL = {"o1p": 0.6, "o1n": 1.3, "sw_p": 2.0, "sw_n": 2.7}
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



def slots(pattern):
    """(kind, centre x) of each device of an NMOS row, centred on x = 0."""
    pitches = [WIDE_PITCH if kind in WIDE else UNIT_PITCH for kind in pattern]
    x, placed = -sum(pitches) / 2, []
    for kind, pitch in zip(pattern, pitches):
        placed.append((kind, x + pitch / 2))
        x += pitch
    return placed


# x of the range switches' gate contact, where the fast_h trunk lands
SWITCH_GATE = max(abs(x) + UNIT_PITCH / 2 for pattern in NMOS_ROWS for _, x in slots(pattern)) + 0.7 + 1.17

# Metal3 verticals as (x, width), with the p side or the left copy at x < 0
TRUNK = {
    "vrep": (0.0, 0.5), "vtail": (1.75, 0.5), "gp": (-3.5, 0.5), "gn": (3.5, 0.5),
    "o1p": (-5.25, 0.5), "o1n": (5.25, 0.5), "vss": (8.0, 2.0), "vdd": (11.5, 2.0),
    "fast_l": (-17.495, 0.5), "fast_h": (SWITCH_GATE, 0.5),
}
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


def draw_taps(cell, library):
    ptap = kit.device(library, "ptap1", w=f"{2 * HALF_WIDTH:g}u", l="1u")
    ntap = kit.device(library, "ntap1", w=f"{2 * HALF_WIDTH:g}u", l="1u")
    for y, tap in ((PTAP_LOW, ptap), (PTAP_HIGH, ptap), (NTAP_LOW, ntap), (NTAP_HIGH, ntap)):
        kit.place(cell, tap, -HALF_WIDTH, y)
        track(cell, "Metal2", -HALF_WIDTH + 0.2, HALF_WIDTH - 0.2, y + 0.5, 0.8)
        for i in range(int(2 * HALF_WIDTH) - 1):
            via12(cell, library, -HALF_WIDTH + 1.0 + i, y + 0.5)
    kit.rect(cell, "NWell", -HALF_WIDTH - 0.3, WELL[0], HALF_WIDTH + 0.3, WELL[1])


def draw_nmos(cell, library):
    """Two rows of 2/2 um fingers, with the always-on pair and the replica in the middle of row one."""
    # A and B switched, a and b always on, R replica, D dummy. a and b are two
    # 1.7 um fingers 4 um long: one unit's current at 3.4 times the area.
    nets = {
        "A": ("gp", "o1p", "sw_p"), "a": ("gp", "o1p", "vss"),
        "B": ("gn", "o1n", "sw_n"), "b": ("gn", "o1n", "vss"),
    }
    rows = [slots(pattern) for pattern in NMOS_ROWS]
    reach = max(abs(x) + (WIDE_PITCH if kind in WIDE else UNIT_PITCH) / 2
                for row in rows for kind, x in row if kind != "D")
    switch_x0 = max(abs(x) + UNIT_PITCH / 2 for row in rows for _, x in row) + 0.7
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
        for kind, centre in placed:
            if kind in WIDE:
                device = transistor(cell, library, "nmos", centre - 4.53, y, 3.4, 4, 2)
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

            gate, drain, source = nets[kind]
            if kind in WIDE:
                # drain in the middle, both outer strips to vss
                strip_to(cell, library, device.strips[1], edge, channel[drain])
                for x in device.strips[::2]:
                    strip(cell, x, edge, tap)
                stub = sum(device.gates[0 if side > 0 else 1]) / 2
            else:
                inner, outer = device.strips if centre > 0 else device.strips[::-1]
                strip_to(cell, library, inner, edge, channel[drain])
                if source == "vss":
                    strip(cell, outer, edge, tap)
                else:
                    strip_to(cell, library, outer, edge, channel[source])
                stub = centre - 0.45 * side if low else centre + 0.45 * side
            gate_stub(cell, library, stub, bar, NMOS_GATES[gate])

        for net, level in channel.items():
            track(cell, "Metal2", *ends[row][net], level, 0.4)

    track(cell, "Metal2", -reach, reach, NMOS_GATES["gp"], 0.4)
    track(cell, "Metal2", -reach, reach, NMOS_GATES["gn"], 0.4)
    track(cell, "Metal2", -SWITCH_GATE - 0.23, SWITCH_GATE + 0.23, NMOS_GATES["fast_h"], 0.4)

    # Range switches, sw_p on the left
    for side, net in ((-1, "sw_p"), (1, "sw_n")):
        x0 = switch_x0 if side > 0 else mirrored(switch_x0, 2.34)
        device = transistor(cell, library, "nmos", x0, NMOS_ROW[0], 20, 0.13, 4)
        low, high = NMOS_ROW[0] - NMOS_CHANNEL[net], NMOS_ROW[1] + 2.0 + NMOS_CHANNEL[net]
        for i, x in enumerate(device.strips):
            if i % 2:
                strip_to(cell, library, x, device.bottom, low)
            else:
                strip(cell, x, PTAP_LOW + 0.9, device.bottom)
        bar = gate_bar(cell, device, "top")
        centre, middle = x0 + 1.17, (bar[1] + bar[3]) / 2
        via13(cell, library, centre, middle)
        kit.rect(cell, "Metal2", centre - 0.2, NMOS_GATES["fast_h"], centre + 0.2, middle + 0.1)

        # sw_p and sw_n tracks of the two rows
        x = sw_trunk * side
        trunk(cell, x, 0.5, low - 0.2, high + 0.2)
        via23(cell, library, x, low)
        via23(cell, library, x, high)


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
        ("fast_h", (-1, 1), NMOS_ROW[0] + 5.48, [NMOS_GATES["fast_h"]]),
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
