"""Draws coopif_core into build/layout/coopif_core.gds."""

import gdstk

import group_cmfb
import group_input
import group_output
import kit

OUT = kit.ROOT / "build" / "layout" / "coopif_core.gds"

SIGNAL, SUPPLY, SPACE = 0.6, 2.0, 0.8
EDGE_GAP = 2.5   # free band beside a group edge, where the stubs of pin-only nets end

# Output stages on top, input stage in the middle, CMFB at the bottom. In the
# channel between two groups, the stubs of the upper group end on Metal3 tracks
# in the upper half and those of the lower group in the lower half, so no two
# stubs of different nets meet, and a Metal4 column joins the two tracks of a net.

# Tracks of each channel half, from the group edge inward
CHANNELS = {
    "a": {"upper": ["outp", "outn", "o1p", "o1n", "vss", "vdd"],
          "lower": ["o1p", "o1n", "vss", "vdd"]},
    "b": {"upper": ["o1p", "o1n", "vtail", "vrep", "vss", "vdd"],
          "lower": ["vdd", "vss", "vtail", "vrep", "o1p", "o1n", "outp", "outn"]},
}

# Metal4 columns: net, x, and the two tracks they join
COLUMNS = [
    ("o1p", -30.0, ("a", "upper"), ("a", "lower")),
    ("o1n", 30.0, ("a", "upper"), ("a", "lower")),
    ("vss", -34.0, ("a", "upper"), ("a", "lower")),
    ("vss", 34.0, ("a", "upper"), ("a", "lower")),
    ("vdd", -38.0, ("a", "upper"), ("a", "lower")),
    ("vdd", 38.0, ("a", "upper"), ("a", "lower")),
    ("outp", -42.0, ("a", "upper"), ("b", "lower")),
    ("outn", 42.0, ("a", "upper"), ("b", "lower")),
    ("o1p", -30.0, ("b", "upper"), ("b", "lower")),
    ("o1n", 30.0, ("b", "upper"), ("b", "lower")),
    ("vtail", 26.0, ("b", "upper"), ("b", "lower")),
    ("vrep", -26.0, ("b", "upper"), ("b", "lower")),
    ("vss", -34.0, ("b", "upper"), ("b", "lower")),
    ("vss", 34.0, ("b", "upper"), ("b", "lower")),
    ("vdd", -38.0, ("b", "upper"), ("b", "lower")),
    ("vdd", 38.0, ("b", "upper"), ("b", "lower")),
]

# Core ports that end on a group's stub, and the core ports on tracks or columns
STUB_PINS = ["gp", "gn", "fast_h", "fast_l", "vb_out", "pd_h",
             "senp", "senn", "ib_cmt", "ib_rep", "ib_zero", "pd_l"]
TRACK_PINS = [("vdd", "b", "lower"), ("vss", "b", "lower"), ("vtail", "b", "lower")]
COLUMN_PINS = ["outp", "outn"]


def width(net):
    return SUPPLY if net in ("vdd", "vss") else SIGNAL


def track_levels(top, half_order, downward):
    """y of each net's track in one channel half, starting EDGE_GAP from the edge at top."""
    levels, y = {}, top
    y -= EDGE_GAP if downward else -EDGE_GAP
    for net in half_order:
        w = width(net)
        centre = y - w / 2 if downward else y + w / 2
        levels[net] = centre
        y = centre - w / 2 - SPACE if downward else centre + w / 2 + SPACE
    return levels, y


def channel_tracks(y_edge, halves):
    """Track levels of a channel below y_edge, and the top edge of the group under it."""
    upper, below = track_levels(y_edge, halves["upper"], True)
    height = sum(width(net) + SPACE for net in halves["lower"]) + EDGE_GAP
    lower, _ = track_levels(below - height, halves["lower"], False)
    return {"upper": upper, "lower": lower}, below - height


def shifted(ports, dy):
    return {net: [(edge, x0, y0 + dy, x1, y1 + dy) for edge, x0, y0, x1, y1 in stubs]
            for net, stubs in ports.items()}


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    core = library.new_cell("coopif_core")

    groups = {name: module.draw(library) for name, module in
              (("output", group_output), ("input", group_input), ("cmfb", group_cmfb))}
    boxes = {name: cell.bounding_box() for name, (cell, _) in groups.items()}

    # Stack: output at the top, channel a, input, channel b, cmfb
    placed, tracks = {"output": -boxes["output"][0][1]}, {}
    y_edge = 0.0
    for channel, below in (("a", "input"), ("b", "cmfb")):
        tracks[channel], top = channel_tracks(y_edge, CHANNELS[channel])
        placed[below] = top - boxes[below][1][1]
        y_edge = boxes[below][0][1] + placed[below]

    ports = {}
    for name, (cell, group_ports) in groups.items():
        kit.place(core, cell, 0.0, placed[name])
        for net, stubs in shifted(group_ports, placed[name]).items():
            ports.setdefault(net, []).extend((name, stub) for stub in stubs)

    # Which channel half each group edge faces
    facing = {("output", "bottom"): ("a", "upper"), ("input", "top"): ("a", "lower"),
              ("input", "bottom"): ("b", "upper"), ("cmfb", "top"): ("b", "lower")}

    # Stubs extended onto their tracks
    spans = {}
    for net, stubs in ports.items():
        for group, (edge, x0, y0, x1, y1) in stubs:
            half = facing[(group, edge)]
            level = tracks[half[0]][half[1]].get(net)
            if level is None:
                continue
            w = width(net)
            end = y0 if edge == "bottom" else y1
            kit.rect(core, "Metal2", x0, end, x1, level - w / 2 if edge == "bottom" else level + w / 2)
            columns = max(1, int((x1 - x0 - 0.1) // 0.48))
            kit.via(core, library, (x0 + x1) / 2, level, "Metal2", "Metal3", columns=columns,
                    rows=2 if w > 1 else 1)
            spans.setdefault((half, net), []).extend((x0, x1))

    # Metal4 columns
    for net, x, start, stop in COLUMNS:
        w = width(net)
        y_start, y_stop = tracks[start[0]][start[1]][net], tracks[stop[0]][stop[1]][net]
        kit.rect(core, "Metal4", x - w / 2, y_start + w / 2, x + w / 2, y_stop - w / 2)
        for half, y in ((start, y_start), (stop, y_stop)):
            kit.via(core, library, x, y, "Metal3", "Metal4", columns=3 if w > 1 else 1, rows=3 if w > 1 else 1)
            spans.setdefault((half, net), []).extend((x - w / 2, x + w / 2))

    # Tracks
    for (half, net), xs in spans.items():
        y, w = tracks[half[0]][half[1]][net], width(net)
        kit.rect(core, "Metal3", min(xs) - 0.3, y - w / 2, max(xs) + 0.3, y + w / 2)

    # Core ports
    for net in STUB_PINS:
        group, (edge, x0, y0, x1, y1) = ports[net][0]
        if edge == "bottom":
            kit.pin(core, "Metal2", net, x0, y0 - 1.5, x1, y0)
        else:
            kit.pin(core, "Metal2", net, x0, y1, x1, y1 + 1.5)
    for net, channel, half in TRACK_PINS:
        xs = spans[((channel, half), net)]
        y, w = tracks[channel][half][net], width(net)
        kit.pin(core, "Metal3", net, min(xs), y - w / 2, min(xs) + 2.0, y + w / 2)
    for net in COLUMN_PINS:
        x = next(x for name, x, _, _ in COLUMNS if name == net)
        y = tracks["b"]["lower"][net]
        kit.pin(core, "Metal4", net, x - 0.3, y + 2.0, x + 0.3, y + 3.0)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return core


if __name__ == "__main__":
    main()
