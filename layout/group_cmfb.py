"""Common-mode feedback group of coopif_core: sense network, error pair, recovery mirrors."""

import kit

# Rows and tracks (um)
ERROR_PITCH = 2.0
Y_NMOS = 13.2
Y_PTAP = 23.8
Y_TOP = 26.3
Y_CMT_RAIL = 5.9
Y_VREP_BUS = -1.4
Y_VSENSE_GATES = -2.1
Y_RES = -39.0
RES_LENGTH = 35.0
RES_SEGMENTS = 11
RES_PITCH = 1.4
CAP_X = 23.5
Y_VSENSE_BUS = -40.75
TRACK = {"dr": 7.9, "lo": 8.7, "hi": 9.5, "ds": 10.3, "ib_zero": 11.1, "vtail": 11.9}

# Port lanes beside the transistor rows
LANE = {"vrep": -22.5, "ib_rep": -24.2, "ib_cmt": -25.9, "senp": -27.6,
        "pd_l": 22.5, "vdd": 24.9, "senn": 27.6}


def box(cell, layer, x, y, half_width, half_height):
    kit.rect(cell, layer, x - half_width, y - half_height, x + half_width, y + half_height)


def gate_contact(cell, library, x, y_poly_end, y_pad, length):
    """Poly from the gate end to a contacted pad, with enough Metal1 for a via above."""
    kit.rect(cell, "GatPoly", x - length / 2, min(y_poly_end, y_pad), x + length / 2, max(y_poly_end, y_pad))
    kit.via(cell, library, x, y_pad, "GatPoly", "Metal1")
    box(cell, "Metal1", x, y_pad, 0.15, 0.225)


def drop(cell, library, net, x, y_from, tracks):
    """Metal2 from a Via1 at (x, y_from) to the net's channel track."""
    kit.via(cell, library, x, y_from, "Metal1", "Metal2")
    y_track = TRACK[net]
    kit.rect(cell, "Metal2", x - 0.15, y_from, x + 0.15, y_track)
    box(cell, "Metal2", x, y_from, 0.15, 0.15)
    kit.via(cell, library, x, y_track, "Metal2", "Metal3")
    tracks.setdefault(net, []).append(x)


def stub(cell, library, ports, net, x, y_from, width=0.5):
    kit.via(cell, library, x, y_from, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", x - width / 2, y_from - 0.15, x + width / 2, Y_TOP)
    ports.setdefault(net, []).append(("top", x - width / 2, y_from - 0.15, x + width / 2, Y_TOP))


def lane(cell, ports, net, y_from, width=0.6):
    x = LANE[net]
    kit.rect(cell, "Metal2", x - width / 2, y_from, x + width / 2, Y_TOP)
    ports.setdefault(net, []).append(("top", x - width / 2, y_from, x + width / 2, Y_TOP))


def draw(library):
    cell = library.new_cell("coopif_cmfb_group")
    ports = {}
    tracks = {}

    # Error pair row
    # Slot order keeps each gate net symmetric about x = 0. XMb and the two 2.5 um
    # slices sit in mirrored slots, and only one XMa finger faces XMal across x = 0.
    slots = ["dummy", "ds", "hi", "ib_zero", "ds", "ib_zero", "lo", "ib_zero", "dr", "ds", "dummy"]
    vrep_drains = {"ib_zero", "hi", "dr"}
    wide = kit.device(library, "pmos", w="5u", l="0.5u", ng=1)
    narrow = kit.device(library, "pmos", w="2.5u", l="0.5u", ng=1)
    for index, drain in enumerate(slots):
        x = (index - 5) * ERROR_PITCH
        height = 2.5 if drain in ("hi", "dr") else 5.0
        kit.place(cell, narrow if height < 5 else wide, x - 0.59, 0.0)
        inner, outer = (x + 0.44, x - 0.44) if x <= 0 else (x - 0.44, x + 0.44)

        if drain == "dummy":
            for strip in (inner, outer):
                kit.rect(cell, "Metal1", strip - 0.08, height, strip + 0.08, Y_CMT_RAIL + 0.1)
            gate_contact(cell, library, x, 5.18, 5.55, 0.5)
            kit.rect(cell, "Metal1", x - 0.15, 5.55, x + 0.15, Y_CMT_RAIL + 0.1)
            continue

        kit.rect(cell, "Metal1", outer - 0.08, height, outer + 0.08, Y_CMT_RAIL + 0.1)
        drop(cell, library, drain, inner, height - 0.2, tracks)
        gate_contact(cell, library, x, -0.18, -0.6, 0.5)
        if drain in vrep_drains:
            kit.rect(cell, "Metal1", x - 0.15, Y_VREP_BUS - 0.15, x + 0.15, -0.6)
        else:
            kit.via(cell, library, x, -0.6, "Metal1", "Metal2")
            kit.rect(cell, "Metal2", x - 0.15, Y_VSENSE_GATES, x + 0.15, -0.45)

    # Error pair well and its ib_cmt tie
    kit.place(cell, kit.device(library, "ntap1", w="22.4u", l="1u"), -11.2, Y_CMT_RAIL)
    kit.rect(cell, "NWell", -11.6, -0.31, 11.6, Y_CMT_RAIL + 1.24)
    kit.via(cell, library, -10.7, Y_CMT_RAIL + 0.5, "Metal1", "Metal3")
    box(cell, "Metal2", -10.7, Y_CMT_RAIL + 0.5, 0.15, 0.3)
    kit.rect(cell, "Metal3", LANE["ib_cmt"] - 0.3, Y_CMT_RAIL + 0.3, -10.55, Y_CMT_RAIL + 0.7)
    kit.via(cell, library, LANE["ib_cmt"], Y_CMT_RAIL + 0.5, "Metal2", "Metal3")
    lane(cell, ports, "ib_cmt", Y_CMT_RAIL + 0.3)

    # Gate buses below the pair
    kit.rect(cell, "Metal1", LANE["vrep"] - 0.3, Y_VREP_BUS - 0.15, 6.15, Y_VREP_BUS + 0.15)
    kit.via(cell, library, LANE["vrep"], Y_VREP_BUS, "Metal1", "Metal2")
    lane(cell, ports, "vrep", Y_VREP_BUS - 0.15)
    kit.rect(cell, "Metal2", -8.15, Y_VSENSE_GATES - 0.2, 8.15, Y_VSENSE_GATES + 0.2)
    kit.via(cell, library, 0.0, Y_VSENSE_GATES, "Metal2", "Metal3")

    # Replica PMOS XMrp in its own ib_rep well
    x = -16.9
    kit.place(cell, kit.device(library, "pmos", w="8u", l="1u", ng=1), x, 0.0)
    kit.place(cell, kit.device(library, "ntap1", w="1u", l="8u"), x - 1.6, 0.0)
    kit.rect(cell, "NWell", x - 1.84, -0.31, x + 1.99, 8.31)
    kit.rect(cell, "Metal1", x - 0.7, 3.8, x + 0.23, 4.2)
    gate_contact(cell, library, x + 0.84, -0.18, -0.6, 1.0)
    kit.rect(cell, "Metal1", x + 0.69, Y_VREP_BUS - 0.15, x + 0.99, -0.6)
    kit.rect(cell, "Metal1", x + 1.45, Y_VREP_BUS - 0.15, x + 1.61, 0.0)
    kit.rect(cell, "Metal1", LANE["ib_rep"] - 0.3, 7.3, x - 0.7, 7.7)
    kit.via(cell, library, LANE["ib_rep"], 7.5, "Metal1", "Metal2")
    lane(cell, ports, "ib_rep", 7.3)

    # Power-down switch XMpd in its own vdd well
    x = 16.0
    kit.place(cell, kit.device(library, "pmos", w="1u", l="0.13u", ng=1), x, 0.0)
    kit.place(cell, kit.device(library, "ntap1", w="1u", l="1u"), x + 1.4, 0.0)
    kit.rect(cell, "NWell", x - 0.31, -0.31, x + 2.64, 1.31)
    kit.rect(cell, "Metal1", x + 0.58, 0.3, LANE["vdd"] + 1.0, 0.7)
    kit.via(cell, library, LANE["vdd"], 0.5, "Metal1", "Metal2", columns=4)
    lane(cell, ports, "vdd", 0.2, width=2.0)
    drop(cell, library, "vtail", x + 0.15, 0.8, tracks)
    gate_contact(cell, library, x + 0.405, -0.18, -0.6, 0.13)
    kit.rect(cell, "Metal1", x + 0.255, -1.15, LANE["pd_l"] + 0.3, -0.7)
    kit.via(cell, library, LANE["pd_l"], -1.0, "Metal1", "Metal2")
    lane(cell, ports, "pd_l", -1.15)

    # NMOS mirrors and sinks
    # (name, centre, width, drain net, gate net, drain side, drain to a port)
    nmos = [
        ("Mkp", -18.7, "20u", "outp", "hi", 0, True),
        ("Mlp", -15.0, "10u", "o1p", "lo", 1, True),
        ("My", -12.0, "1u", "hi", "hi", 1, False),
        ("Msh", -9.0, "1.5u", "hi", "ds", 1, False),
        ("Msd", -6.0, "3u", "ds", "ds", 1, False),
        ("Msm", -3.0, "3u", "ib_zero", "ds", 1, False),
        ("Mx", 0.0, "4u", "ib_zero", "ib_zero", -1, True),
        ("Mxt", 3.0, "4u", "vtail", "ib_zero", -1, True),
        ("Mrd", 6.0, "0.5u", "dr", "dr", 1, False),
        ("Mrl", 9.0, "3u", "lo", "dr", -1, False),
        ("Ml", 12.0, "1u", "lo", "lo", -1, False),
        ("Mln", 15.0, "10u", "o1n", "lo", -1, True),
        ("Mkn", 18.7, "20u", "outn", "hi", 0, True),
    ]
    # Gates of Mx and Mrd drop on the same x as the error pair drain of their own
    # net just below, since two drops side by side would break the Metal2 spacing.
    gate_jog = {"Mx": 0.44, "Mrd": 5.56}
    for name, x, width, drain, gate, side, to_port in nmos:
        height = float(width[:-1])
        fingers = 2 if name.startswith("Mk") else 1
        if fingers == 2:
            kit.place(cell, kit.device(library, "nmos", w=width, l="1u", ng=2), x - 1.53, Y_NMOS)
            height /= 2
            sources = [x - 1.38, x + 1.38]
            drain_x = x
            gates = [x - 0.69, x + 0.69]
        else:
            kit.place(cell, kit.device(library, "nmos", w=width, l="1u", ng=1), x - 0.84, Y_NMOS)
            sources = [x - 0.69 * side]
            drain_x = x + 0.69 * side
            gates = [x]

        for source in sources:
            kit.rect(cell, "Metal1", source - 0.08, Y_NMOS + height, source + 0.08, Y_PTAP + 0.1)
        for gate_x in gates:
            gate_contact(cell, library, gate_x, Y_NMOS - 0.18, Y_NMOS - 0.6, 1.0)
        if fingers == 2:
            kit.rect(cell, "Metal1", gates[0] - 0.15, Y_NMOS - 0.75, gates[1] + 0.15, Y_NMOS - 0.45)
            drop(cell, library, gate, x, Y_NMOS - 0.6, tracks)
        elif name in gate_jog:
            jog = gate_jog[name]
            kit.rect(cell, "Metal1", min(x, jog) - 0.15, Y_NMOS - 0.75, max(x, jog) + 0.15, Y_NMOS - 0.45)
            drop(cell, library, gate, jog, Y_NMOS - 0.6, tracks)
        else:
            drop(cell, library, gate, x, Y_NMOS - 0.6, tracks)

        if to_port:
            stub(cell, library, ports, drain, drain_x, Y_NMOS + height - 0.2)
        if drain in TRACK:
            drop(cell, library, drain, drain_x, Y_NMOS + 0.2, tracks)

    # Substrate tie and vss stubs
    kit.place(cell, kit.device(library, "ptap1", w="41.2u", l="1u"), -20.6, Y_PTAP)
    for x in (-7.5, 7.5):
        kit.via(cell, library, x, Y_PTAP + 0.5, "Metal1", "Metal2", columns=4, rows=2)
        kit.rect(cell, "Metal2", x - 1.0, Y_PTAP + 0.2, x + 1.0, Y_TOP)
        ports.setdefault("vss", []).append(("top", x - 1.0, Y_PTAP + 0.2, x + 1.0, Y_TOP))

    # Channel tracks
    for net, xs in tracks.items():
        kit.rect(cell, "Metal3", min(xs) - 0.3, TRACK[net] - 0.2, max(xs) + 0.3, TRACK[net] + 0.2)

    # Sense resistors
    # Rsp takes the even slots and Rsn the odd ones, so each is the mirror of the
    # other. Rsp jumps on Metal1 and Rsn on Metal2 because their jumpers cross.
    segment = kit.device(library, "rppd", w="0.5u", l=f"{RES_LENGTH:g}u", b=0)
    y_bottom, y_top = Y_RES - 0.28, Y_RES + RES_LENGTH + 0.28
    outer = (RES_SEGMENTS - 0.5) * RES_PITCH
    for slot in range(2 * RES_SEGMENTS):
        kit.place(cell, segment, slot * RES_PITCH - outer - 0.25, Y_RES)
    for first in range(0, 2 * RES_SEGMENTS - 2, 2):
        left, right = first * RES_PITCH - outer, (first + 2) * RES_PITCH - outer
        at_top = first % 4 == 2
        y_pad = y_top if at_top else y_bottom
        y_jump = y_pad + 0.7 if at_top else y_pad - 0.7
        for x in (left, right):
            kit.rect(cell, "Metal1", x - 0.15, y_pad, x + 0.15, y_jump)
        box(cell, "Metal1", (left + right) / 2, y_jump, (right - left) / 2 + 0.15, 0.15)

        left, right = -right, -left
        for x in (left, right):
            kit.via(cell, library, x, y_pad, "Metal1", "Metal2")
        box(cell, "Metal2", (left + right) / 2, y_pad, (right - left) / 2 + 0.15, 0.15)

    # vsense: both resistor ends, both bottom plates, the error pair gates
    end = outer - RES_PITCH
    kit.rect(cell, "Metal1", end - 0.15, Y_VSENSE_BUS, end + 0.15, y_bottom)
    kit.via(cell, library, end, Y_VSENSE_BUS, "Metal1", "Metal3")
    box(cell, "Metal2", end, Y_VSENSE_BUS, 0.15, 0.3)
    kit.via(cell, library, -end, y_bottom, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", -end - 0.15, Y_VSENSE_BUS, -end + 0.15, y_bottom)
    kit.via(cell, library, -end, Y_VSENSE_BUS, "Metal2", "Metal3")
    kit.rect(cell, "Metal3", -CAP_X - 0.35, Y_VSENSE_BUS - 0.25, CAP_X + 0.35, Y_VSENSE_BUS + 0.25)
    kit.rect(cell, "Metal3", -0.2, Y_VSENSE_BUS, 0.2, Y_VSENSE_GATES)

    # Sense capacitors
    capacitor = kit.device(library, "cmim", w="14u", l="14u")
    for x in (-CAP_X, CAP_X):
        kit.place(cell, capacitor, x - 7.0, Y_RES)
        kit.rect(cell, "Metal5", x - 0.5, Y_VSENSE_BUS - 0.45, x + 0.5, Y_RES)
        kit.via(cell, library, x, Y_VSENSE_BUS, "Metal3", "Metal5", columns=2, rows=2)
        kit.rect(cell, "TopMetal1", x - 0.82, Y_RES + 13.8, x + 0.82, Y_RES + 17.5)
        kit.via(cell, library, x, Y_RES + 16.5, "Metal2", "TopMetal1", columns=2, rows=2)

    # senp and senn
    y_senp = y_top + 0.7
    kit.rect(cell, "Metal1", -outer - 0.15, y_top, -outer + 0.15, y_senp + 0.15)
    kit.rect(cell, "Metal1", LANE["senp"] - 0.3, y_senp - 0.15, -outer + 0.15, y_senp + 0.15)
    kit.via(cell, library, LANE["senp"], y_senp, "Metal1", "Metal2")
    kit.via(cell, library, outer, y_top, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", outer - 0.15, y_top - 0.15, LANE["senn"] + 0.3, y_top + 0.15)
    for net, x in (("senp", -CAP_X), ("senn", CAP_X)):
        y = Y_RES + 16.5
        kit.rect(cell, "Metal2", min(x, LANE[net]) - 0.35, y - 0.3, max(x, LANE[net]) + 0.35, y + 0.3)
        lane(cell, ports, net, y - 0.3)

    return cell, ports
