"""Output stages of coopif_core with their Miller capacitors."""

import kit

# Side coordinates: x runs outward from the centre line, so the n side is drawn as is
# and the p side is its mirror image.
UNIT = 26.0
PITCH_X, PITCH_Y = 28.4, 30.4
ARRAY_X, ARRAY_Y = 7.0, 4.4
COLUMNS, ROWS = 5, 3
DEVICE_SLOTS = {(3, 0), (4, 0)}
STACK_DROP = 1.9
BUS_OFFSET = {"out": 1.2, "outx": 2.4, "cz": 3.6, "cx": 4.8}
SPINE_X = {"out": 2.0, "outx": 4.5, "cz": 94.6, "cx": 96.0}
NMOS_DRAIN_X = 107.03
BOTTOM = -12.0

BAND = {"vss": (-3.0, -1.0), "vdd": (-6.0, -4.0), "vb_out": (-8.2, -7.2), "pd_h": (-10.4, -9.4)}
STUB = {"out": (2.0, 1.0), "pd_h": (115.0, 1.0), "vss": (118.0, 2.0), "vdd": (123.5, 2.0),
        "out2": (127.51, 1.0), "vb_out": (150.25, 1.0), "o1": (175.0, 1.0)}


def via12(cell, library, x, y, columns=1, rows=1):
    kit.via(cell, library, x, y, "Metal1", "Metal2", columns, rows)


def via23(cell, library, x, y, columns=1, rows=1):
    kit.via(cell, library, x, y, "Metal2", "Metal3", columns, rows)


def plate_stack(cell, library, x, y, top):
    stack = kit.device(library, "via_stack", b_layer="Metal2", t_layer=top, vn_columns=2, vn_rows=2)
    kit.place(cell, stack, x, y)


def gate_contact(cell, library, x, y):
    kit.via(cell, library, x, y, "GatPoly", "Metal1")
    kit.rect(cell, "Metal1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mos(cell, library, pcell, x, y, w, l, fingers):
    """Places a transistor and returns the left edges of its diffusion strips and gates."""
    kit.place(cell, kit.device(library, pcell, w=f"{w}u", l=f"{l}u", ng=fingers), x, y)
    pitch = l + 0.38
    strips = [round(x + 0.07 + k * pitch, 3) for k in range(fingers + 1)]
    gates = [round(x + 0.34 + k * pitch, 3) for k in range(fingers)]
    return strips, gates


def stub(cell, name, top):
    x, width = STUB[name]
    kit.rect(cell, "Metal2", x - width / 2, BOTTOM, x + width / 2, top)


def draw_array(cell, library):
    ends = {}
    for row in range(ROWS):
        base = ARRAY_Y + row * PITCH_Y
        taps = {net: [] for net in BUS_OFFSET}
        for column in range(COLUMNS):
            if (column, row) in DEVICE_SLOTS:
                continue
            left = ARRAY_X + column * PITCH_X
            middle = left + UNIT / 2
            direct = (row + column) % 2 == 0
            kit.place(cell, kit.device(library, "cmim", w=f"{UNIT:g}u", l=f"{UNIT:g}u"), left, base)

            # plates down to Metal2
            y = base - STACK_DROP
            plate_stack(cell, library, middle - 4, y, "TopMetal1")
            kit.rect(cell, "TopMetal1", middle - 4.9, y, middle - 3.1, base + 0.6)
            plate_stack(cell, library, middle + 4, y, "Metal5")
            kit.rect(cell, "Metal5", middle + 3.5, y - 0.3, middle + 4.5, base - 0.4)
            for x, net in ((middle - 4, "out" if direct else "outx"), (middle + 4, "cz" if direct else "cx")):
                bus = base + BUS_OFFSET[net]
                kit.rect(cell, "Metal2", x - 0.3, y - 0.3, x + 0.3, bus + 0.3)
                via23(cell, library, x, bus)
                taps[net].append(x)

        # row buses
        if row == 0:
            taps["out"] += [NMOS_DRAIN_X, STUB["out2"][0]]
        for net, xs in taps.items():
            bus = base + BUS_OFFSET[net]
            xs = xs + [SPINE_X[net]]
            kit.rect(cell, "Metal3", min(xs) - 0.3, bus - 0.3, max(xs) + 0.3, bus + 0.3)
            via23(cell, library, SPINE_X[net], bus)
            ends[net] = bus

    # spines
    top = {net: ends[net] + 0.3 for net in ends}
    kit.rect(cell, "Metal2", 1.5, BOTTOM, 2.5, top["out"])
    kit.rect(cell, "Metal2", 4.2, 0.6, 4.8, top["outx"])
    kit.rect(cell, "Metal2", 94.3, ARRAY_Y + BUS_OFFSET["cz"] - 0.3, 94.9, top["cz"])
    kit.rect(cell, "Metal2", 95.7, ARRAY_Y + BUS_OFFSET["cx"] - 0.3, 96.3, top["cx"])


def draw_devices(cell, library):
    # nulling resistors
    for x in (99.0, 102.0):
        kit.place(cell, kit.device(library, "rppd", w="1u", l="17u"), x, 12.0)
    kit.rect(cell, "Metal1", 94.45, 29.13, 99.5, 29.43)
    via12(cell, library, 94.6, 29.28)
    via12(cell, library, 102.5, 29.28)
    kit.rect(cell, "Metal2", 95.7, 28.98, 102.8, 29.58)

    # o1 on Metal1, then down to the o1 line
    kit.rect(cell, "Metal1", 99.02, 11.57, 105.15, 11.87)
    kit.rect(cell, "Metal1", 104.85, 11.57, 105.15, 23.4)
    kit.rect(cell, "Metal1", 104.85, 23.0, 113.74, 23.4)
    via12(cell, library, 101.0, 11.72)
    kit.rect(cell, "Metal2", 100.7, 1.7, 101.3, 11.9)
    via23(cell, library, 101.0, 2.0)
    kit.rect(cell, "Metal3", 100.7, 1.7, 175.3, 2.3)

    # vss rail and substrate tie
    kit.rect(cell, "Metal1", 105.8, 12.4, 119.2, 13.4)
    kit.place(cell, kit.device(library, "ptap1", w="1u", l="6u"), 110.0, 14.0)
    kit.rect(cell, "Metal1", 110.08, 13.0, 110.92, 14.2)
    via12(cell, library, 118.0, 12.9, 4, 2)
    stub(cell, "vss", 13.4)
    via23(cell, library, 118.0, sum(BAND["vss"]) / 2, 4, 4)

    # output NMOS
    strips, gates = mos(cell, library, "nmos", 106.0, 16.0, 8, 0.5, 2)
    for x in strips[0::2]:
        kit.rect(cell, "Metal1", x, 13.0, x + 0.16, 16.0)
    drain = strips[1]
    kit.rect(cell, "Metal1", drain, 20.0, drain + 0.16, 21.0)
    via12(cell, library, drain + 0.08, 20.8)
    kit.rect(cell, "Metal2", drain - 0.22, 5.3, drain + 0.38, 21.0)
    via23(cell, library, drain + 0.08, ARRAY_Y + BUS_OFFSET["out"])
    for x in gates:
        kit.rect(cell, "GatPoly", x, 20.18, x + 0.5, 21.8)
    kit.rect(cell, "GatPoly", 104.85, 21.4, gates[-1] + 0.5, 21.8)
    gate_contact(cell, library, 105.0, 21.6)

    # power-down NMOS
    strips, gates = mos(cell, library, "nmos", 113.0, 16.0, 1, 0.13, 1)
    kit.rect(cell, "Metal1", strips[0], 13.0, strips[0] + 0.16, 16.0)
    kit.rect(cell, "Metal1", strips[1], 17.0, strips[1] + 0.16, 23.4)
    kit.rect(cell, "GatPoly", gates[0], 17.18, gates[0] + 0.13, 17.7)
    kit.rect(cell, "GatPoly", gates[0], 17.3, 115.15, 17.7)
    gate_contact(cell, library, 115.0, 17.5)
    via12(cell, library, 115.0, 17.5)
    stub(cell, "pd_h", 17.8)
    via23(cell, library, 115.0, sum(BAND["pd_h"]) / 2, 2, 2)

    # output PMOS with its well tie
    strips, gates = mos(cell, library, "pmos", 126.0, 14.0, 24, 0.3, 4)
    kit.place(cell, kit.device(library, "ntap1", w="1u", l="6u"), 123.5, 14.0)
    kit.rect(cell, "NWell", 123.26, 13.69, 129.33, 20.31)
    kit.rect(cell, "Metal1", 122.5, 12.2, strips[-1] + 0.16, 13.0)
    kit.rect(cell, "Metal1", 123.58, 12.6, 124.42, 14.2)
    for x in strips[0::2]:
        kit.rect(cell, "Metal1", x, 12.6, x + 0.16, 14.0)
    for x in strips[1::2]:
        kit.rect(cell, "Metal1", x, 20.0, x + 0.16, 21.0)
    kit.rect(cell, "Metal1", strips[1], 20.6, strips[3] + 0.16, 21.0)
    via12(cell, library, 123.5, 12.6, 4, 2)
    stub(cell, "vdd", 13.0)
    via23(cell, library, 123.5, sum(BAND["vdd"]) / 2, 4, 4)
    via12(cell, library, STUB["out2"][0], 20.8)
    stub(cell, "out2", 21.0)
    via23(cell, library, STUB["out2"][0], ARRAY_Y + BUS_OFFSET["out"])
    for x in gates:
        kit.rect(cell, "GatPoly", x, 20.18, x + 0.3, 21.8)
    kit.rect(cell, "GatPoly", gates[0], 21.4, 129.85, 21.8)
    gate_contact(cell, library, 129.7, 21.6)
    via12(cell, library, 129.7, 21.6)

    # pg from the PMOS gate to Rb and Ccp
    kit.rect(cell, "Metal2", 129.4, 21.4, 130.0, 28.3)
    kit.rect(cell, "Metal2", 129.4, 27.7, 158.55, 28.3)
    kit.rect(cell, "Metal2", 157.95, 27.7, 158.55, 53.1)

    # Rb as thirteen straight segments in series, 36 um each
    for segment in range(13):
        kit.place(cell, kit.device(library, "rppd", w="0.5u", l="36u"), 150.0 + 1.9 * segment, 8.0)
    for segment in range(12):
        left = 150.0 + 1.9 * segment
        y = 44.13 if segment % 2 == 0 else 7.57
        kit.rect(cell, "Metal1", left + 0.02, y, left + 2.38, y + 0.3)
    via12(cell, library, 150.25, 7.72)
    stub(cell, "vb_out", 7.9)
    via23(cell, library, 150.25, sum(BAND["vb_out"]) / 2, 2, 2)
    via12(cell, library, 173.05, 44.28)
    kit.rect(cell, "Metal2", 157.95, 44.0, 173.35, 44.56)

    # Ccp beside the array
    kit.place(cell, kit.device(library, "cmim", w="36.5u", l="36.5u"), 149.0, 54.7)
    plate_stack(cell, library, 158.25, 52.8, "TopMetal1")
    kit.rect(cell, "TopMetal1", 157.35, 52.8, 159.15, 55.0)
    plate_stack(cell, library, 175.0, 52.8, "Metal5")
    kit.rect(cell, "Metal5", 174.5, 52.5, 175.5, 54.5)
    stub(cell, "o1", 53.1)
    via23(cell, library, 175.0, 2.0)


def draw_side(library):
    cell = library.new_cell("coopif_output_side")
    draw_array(cell, library)
    draw_devices(cell, library)
    return cell


def draw(library):
    """One output side, the n side as drawn, and its stubs in its own coordinates.

    The core stands the side upright and mirrors it for the p side. Each stub is
    (x, width): a Metal2 strip at x that ends on the side's edge at y = BOTTOM.
    The out spine's stub ends there too; the outx spine ends at y = 0.6.
    """
    stubs = {net: STUB[net] for net in ("out", "out2", "o1", "vss", "vdd", "vb_out", "pd_h")}
    return draw_side(library), stubs
