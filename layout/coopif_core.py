"""Draws coopif_core into build/layout/coopif_core.gds."""

import math

import gdstk

import group_cmfb
import group_input
import group_output
import kit

OUT = kit.ROOT / "build" / "layout" / "coopif_core.gds"

SIGNAL, SUPPLY, SPACE = 0.6, 2.0, 0.8
EDGE_GAP = 2.5   # free band beside a group edge

# Floorplan. The two output sides stand upright left (p) and right (n), mirrored
# about the centre line, with their stubs facing a middle column that holds the
# input stage over the CMFB. Channel a lies over the input stage and channel b
# between the input stage and the CMFB; in a channel, the stubs of the group
# above end on Metal3 tracks in the upper half and those of the group below in
# the lower half, so no two stubs of different nets meet. Between the column and
# each side, a side channel holds one Metal4 lane per net, which joins the side's
# stubs and the channel tracks of that net and carries the core's ports down to
# its bottom edge, where all the pins are. Below the column, Metal3 rows cross
# each output to the other side's cross capacitors and join what both sides share.

# The n side's origin; the side's own y = 0 is its stubs' end, x its inner edge
SIDE_X = 86.0
SIDE_Y = 0.0
INPUT_Y = 113.0   # the input stage's lower edge: the sides' stubs all lie beside it

# Tracks of each channel half, from the group edge inward; a level holds one net,
# or a net of the left and one of the right side channel
CHANNELS = {
    "a": {"lower": ["o1p", "o1n", "vss", "vdd"]},
    "b": {"upper": ["o1p", "o1n", "vtail", "vrep", "vss", "vdd", ("gp", "gn"), ("fast_h", "fast_l")],
          "lower": ["ib_zero", "vdd", "vss", "vtail", "vrep", "o1p", "o1n", "outp", "outn",
                    ("senp", "senn"), ("ib_cmt", "pd_l"), "ib_rep"]},
}

# Lanes of the side channels, from the column outward. The partners o1p and o1n,
# outp and outn, senp and senn, gp and gn lie at mirrored places; each sense lane
# lies beside its own output's, and the lanes of the common-mode loop's nodes
# between those of DC nets.
LANES = {
    "left": ["ib_zero", "o1p", "outp", "senp", "vss", "vdd", "gp", "fast_h", "vtail", "pd_h", "ib_cmt",
             "vb_out", "ib_rep"],
    "right": ["pd_l", "o1n", "outn", "senn", "vss", "vdd", "gn", "fast_l", "pd_h", "vb_out"],
}
LANE_START = 43.0   # the first lane's inner edge; the input stage ends at 41.23
LANE_SPACE = 0.6
# Nets whose lanes and tracks keep QUIET_SPACE from their neighbours, against
# coupling: the summing nodes, and the nodes of the common-mode loop that its
# margin is sensitive to: ib_zero is the CMFB's node x, which sets a pole of
# that loop, ib_cmt and ib_rep are the sources of the error pair and of the
# replica, vtail is the tail mirror's gate. pd_l mirrors ib_zero's lane.
QUIET = {"gp", "gn", "ib_zero", "ib_cmt", "ib_rep", "vtail", "pd_l"}
QUIET_SPACE = 2.0

# The core's ports, each a pin at the bottom end of its lane
PINS = {"left": ["ib_zero", "outp", "vss", "vdd", "gp", "vtail", "fast_h", "senp", "ib_cmt", "ib_rep", "pd_h",
                  "vb_out"],
        "right": ["pd_l", "outn", "gn", "fast_l", "senn"]}

# Rows below the column: each output to the other side's cross capacitors, and
# the two sides' pd_h and vb_out lanes joined
ROWS = {"cross_p": -8.0, "cross_n": -10.0, "pd_h": -12.0, "vb_out": -14.0}
BOTTOM = -16.0
PIN_LENGTH = 1.5

# vrep and vtail join the input stage and the CMFB inside channel b, and vtail's
# lane reaches only its lower track
COLUMNS = [("vrep", -26.0), ("vtail", 26.0)]
NO_LANE = {(("b", "upper"), "vtail")}


def width(net):
    return SUPPLY if net in ("vdd", "vss") else SIGNAL


def level_nets(level):
    return level if isinstance(level, tuple) else (level,)


def level_width(level):
    return max(width(net) for net in level_nets(level))


def quiet(level):
    return any(net in QUIET for net in level_nets(level))


def level_offsets(levels):
    """Each level's near and far edge from its group edge, and the half's height."""
    edges, far = kit.packed(levels, level_width,
                            lambda a, b: QUIET_SPACE if quiet(a) or quiet(b) else SPACE)
    offsets = [(EDGE_GAP + near, EDGE_GAP + end) for near, end in edges]
    return offsets, EDGE_GAP + far + (QUIET_SPACE if levels and quiet(levels[-1]) else SPACE)


def track_levels(edge, levels, downward):
    """y of each net's track in one channel half, from its group edge at edge."""
    offsets, height = level_offsets(levels)
    sign = -1 if downward else 1
    tracks = {net: edge + sign * (near + far) / 2 for level, (near, far) in zip(levels, offsets)
              for net in level_nets(level)}
    return tracks, edge + sign * height


def half_height(levels):
    return level_offsets(levels)[1]


def lane_positions():
    """x of each lane, per side channel."""
    lanes = {}
    for side, sign in (("left", -1), ("right", 1)):
        edges, _ = kit.packed(LANES[side], width,
                              lambda a, b: QUIET_SPACE if a in QUIET or b in QUIET else LANE_SPACE)
        for net, (near, far) in zip(LANES[side], edges):
            lanes[(side, net)] = sign * (LANE_START + (near + far) / 2)
    return lanes


def shifted(ports, dy):
    return {net: [(edge, x0, y0 + dy, x1, y1 + dy) for edge, x0, y0, x1, y1 in stubs]
            for net, stubs in ports.items()}


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("coopif_core")
    lanes = lane_positions()
    assert max(abs(x) for x in lanes.values()) + 1.0 + 0.6 < SIDE_X + group_output.BOTTOM

    # Column: channel a over the input stage, channel b under it, then the CMFB
    groups = {name: module.draw(library) for name, module in (("input", group_input), ("cmfb", group_cmfb))}
    boxes = {name: cell.bounding_box() for name, (cell, _) in groups.items()}
    placed = {"input": INPUT_Y - boxes["input"][0][1]}
    input_top = boxes["input"][1][1] + placed["input"]
    tracks = {}
    tracks[("a", "lower")], channel_top = track_levels(input_top, CHANNELS["a"]["lower"], False)
    tracks[("b", "upper")], _ = track_levels(INPUT_Y, CHANNELS["b"]["upper"], True)
    cmfb_top = INPUT_Y - half_height(CHANNELS["b"]["upper"]) - half_height(CHANNELS["b"]["lower"])
    tracks[("b", "lower")], _ = track_levels(cmfb_top, CHANNELS["b"]["lower"], False)
    placed["cmfb"] = cmfb_top - boxes["cmfb"][1][1]
    assert boxes["cmfb"][0][1] + placed["cmfb"] > ROWS["cross_p"] + 2.0

    ports = {}
    for name, (cell, group_ports) in groups.items():
        kit.place(core, cell, 0.0, placed[name])
        for net, stubs in shifted(group_ports, placed[name]).items():
            ports.setdefault(net, []).extend((name, stub) for stub in stubs)
    facing = {("input", "top"): ("a", "lower"), ("input", "bottom"): ("b", "upper"),
              ("cmfb", "top"): ("b", "lower")}

    spans = {}            # (half, net) -> x the track must reach
    lane_ends = {}        # (side, net) -> y the lane must reach

    def reach(side, net, y):
        lane_ends.setdefault((side, net), []).append(y)

    def shared(half, net):
        return any(net in level for level in CHANNELS[half[0]][half[1]] if isinstance(level, tuple))

    # Group stubs extended onto their tracks. On a level that two nets share, a net
    # with stubs on both sides of the centre line takes only those on its lane's
    # side; the group joins the others inside.
    for net, stubs in ports.items():
        for group, (edge, x0, y0, x1, y1) in stubs:
            half = facing[(group, edge)]
            level = tracks[half].get(net)
            if level is None:
                continue
            sides = {"left" if a < 0 else "right" for _, (_, a, _, _, _) in stubs}
            own = "left" if x0 < 0 else "right"
            if shared(half, net) and len(sides) == 2 and (own, net) not in lanes:
                continue
            w = width(net)
            end = y0 if edge == "bottom" else y1
            kit.rect(core, "Metal2", x0, end, x1, level - w / 2 if edge == "bottom" else level + w / 2)
            columns = max(1, int((x1 - x0 - 0.1) // 0.48))
            kit.via(core, library, (x0 + x1) / 2, level, "Metal2", "Metal3", columns=columns,
                    rows=2 if w > 1 else 1)
            spans.setdefault((half, net), []).extend((x0, x1))

    # Each track runs out to its net's lanes
    for (half, net), xs in spans.items():
        for side in LANES:
            if (side, net) in lanes and (half, net) not in NO_LANE:
                x = lanes[(side, net)]
                xs.append(x)
                size = 3 if width(net) > 1 else 1
                kit.via(core, library, x, tracks[half][net], "Metal3", "Metal4", columns=size, rows=size)
                reach(side, net, tracks[half][net])

    # vrep and vtail joined inside channel b
    for net, x in COLUMNS:
        w = width(net)
        y_upper, y_lower = tracks[("b", "upper")][net], tracks[("b", "lower")][net]
        kit.rect(core, "Metal4", x - w / 2, y_lower, x + w / 2, y_upper)
        for half, y in ((("b", "upper"), y_upper), (("b", "lower"), y_lower)):
            kit.via(core, library, x, y, "Metal3", "Metal4")
            spans[(half, net)].extend((x - w / 2, x + w / 2))

    for (half, net), xs in spans.items():
        y, w = tracks[half][net], width(net)
        kit.rect(core, "Metal3", min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)

    # Output sides, upright: the n side at (SIDE_X + y, SIDE_Y + x) of its own (x, y)
    side_cell, stubs = group_output.draw(library)
    kit.place(core, side_cell, SIDE_X, SIDE_Y, rotation=math.pi / 2, mirror=True)
    kit.place(core, side_cell, -SIDE_X, SIDE_Y, rotation=math.pi / 2)
    names = {"out2": ("outp", "outn"), "o1": ("o1p", "o1n")}
    for stub, (x, w) in stubs.items():
        if stub == "out":
            continue
        y = SIDE_Y + x
        for channel_side, sign in (("left", -1), ("right", 1)):
            net = names.get(stub, (stub, stub))[channel_side == "right"]
            lane = lanes[(channel_side, net)]
            edge = sign * (SIDE_X + group_output.BOTTOM)
            kit.rect(core, "Metal2", lane, y - w / 2, edge, y + w / 2)
            size = 2 if w > 1 else 1
            kit.padded_via(core, library, lane, y, "Metal2", "Metal4", size, 0.6 * size)
            reach(channel_side, net, y)

    # Outputs crossed under the column: each side's out spine to the other side's
    # outx spine, down on Metal4, across and up on Metal3
    out_y = SIDE_Y + group_output.SPINE_X["out"]
    outx_y = SIDE_Y + group_output.SPINE_X["outx"]
    for sign, row in ((-1, "cross_p"), (1, "cross_n")):
        x_out, x_outx, y = sign * (SIDE_X - 6.0), -sign * (SIDE_X + 1.0), ROWS[row]
        kit.padded_via(core, library, x_out, out_y, "Metal2", "Metal4")
        kit.rect(core, "Metal4", x_out - 0.3, y - 0.3, x_out + 0.3, out_y + 0.3)
        kit.via(core, library, x_out, y, "Metal3", "Metal4")
        kit.rect(core, "Metal3", min(x_out, x_outx) - 0.3, y - 0.3, max(x_out, x_outx) + 0.3, y + 0.3)
        kit.rect(core, "Metal3", x_outx - 0.3, y - 0.3, x_outx + 0.3, outx_y + 0.3)
        kit.via(core, library, x_outx, outx_y, "Metal2", "Metal3")

    # pd_h and vb_out of both sides joined
    for net in ("pd_h", "vb_out"):
        y = ROWS[net]
        xs = [lanes[(side, net)] for side in ("left", "right")]
        kit.rect(core, "Metal3", min(xs) - 0.3, y - 0.3, max(xs) + 0.3, y + 0.3)
        for side, x in zip(("left", "right"), xs):
            kit.via(core, library, x, y, "Metal3", "Metal4")
            reach(side, net, y)

    # Ports at the bottom edge
    for side, nets in PINS.items():
        for net in nets:
            x, w = lanes[(side, net)], width(net)
            reach(side, net, BOTTOM + PIN_LENGTH)
            kit.pin(core, "Metal4", net, x - w / 2, BOTTOM, x + w / 2, BOTTOM + PIN_LENGTH)

    # Lanes
    for (side, net), ys in lane_ends.items():
        x, w = lanes[(side, net)], width(net)
        kit.rect(core, "Metal4", x - w / 2, min(ys) - w / 2, x + w / 2, max(ys) + w / 2)

    assert channel_top < SIDE_Y + side_cell.bounding_box()[1][0] + 3.0   # channel a ends near the sides' top
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return core


if __name__ == "__main__":
    main()
