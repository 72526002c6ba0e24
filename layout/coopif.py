"""Places the core, feedback network and bias block and wires them into build/layout/coopif.gds."""

import collections

import gdstk

import kit

BUILD = kit.ROOT / "build" / "layout"
OUT = BUILD / "coopif.gds"

# The core on top with all its pins on its bottom edge, a band of Metal5 rows
# under it, and below the band the bias block on the left and the feedback
# network on the right, their tops under the band and their outer edges under
# the core's. Between the two blocks, Metal4 columns rise from their pins (bias
# block's right edge, feedback network's left edge) to the rows, and the core's
# pins drop to the rows on their own lanes. ib_zero, the CMFB's node x, whose
# capacitance sets a pole of the common-mode loop, takes the shortest way
# instead: down its lane past the band to the bias block's pin. The outputs
# rise to the top edge on TopMetal2, which is free over the core.
ROW_GAP = 3.0             # between the core's bottom edge and the first row
BLOCK_GAP = 2.0           # between the last row and the blocks' top edges
INSTANCE = {"coopif_core": "xcore", "coopif_feedback": "xfb", "coopif_bias": "xbias"}

LAYER_NAMES = {number: name for name, (number, _) in kit.LAYER.items()}
SIGNAL, SUPPLY = 0.5, 2.0
PAD = 0.6

# Rows from the top down; a supply row takes the room of two
ROWS = ["outp", "outn", "gp", "gn", "fast_h", "fast_l", "agc_h", "agc_l", "vss", "vdd",
        "vtail", "pd_l", "pd_h", "vb_out", "ib_cmt", "ib_rep"]
ROW_PITCH = 1.2
QUIET = {"ib_cmt", "ib_rep"}   # the error pair's and the replica's sources: 2 um from their neighbours
QUIET_GAP = 2.0

# Channel columns (x): the bias block's right of the core's left lanes, the
# feedback network's left of the core's right lanes
BIAS_COLUMN = {"vss": -38.0, "vdd": -35.2, "fast_h": -33.3, "fast_l": -32.1, "pd_h": -30.9, "pd_l": -29.7,
               "agc_h": -28.5, "agc_l": -27.3, "ib_bleed": -26.1, "ib_cmt": -23.6, "ib_rep": -21.1}
FEEDBACK_COLUMN = {"agc_h": 32.0, "outp": 33.2, "gn": 34.4, "agc_l": 35.6, "fast_l": 36.8, "fast_h": 38.0,
                   "outn": 39.2, "gp": 40.4}
OUTPUT_TAP = 40.0         # where outp and outn rise from their core lanes to TopMetal2


def row_levels(top):
    """y of each row's centre, from the band's upper edge at top, and the band's lower edge."""
    edges, depth = kit.packed(ROWS, lambda net: SUPPLY if net in ("vdd", "vss") else SIGNAL,
                              lambda a, b: QUIET_GAP if a in QUIET or b in QUIET else ROW_PITCH - SIGNAL)
    return {net: top - (near + far) / 2 for net, (near, far) in zip(ROWS, edges)}, top - depth


class Wiring:
    def __init__(self, cell, library):
        self.cell, self.library = cell, library
        self.length = collections.defaultdict(float)

    def run(self, net, layer, width, *points):
        """Rectangles along a Manhattan line, each end carried half a width on."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            kit.rect(self.cell, layer, min(x0, x1) - half, min(y0, y1) - half,
                     max(x0, x1) + half, max(y0, y1) + half)
            self.length[net] += abs(x1 - x0) + abs(y1 - y0)

    def via(self, x, y, bottom, top, size=1):
        kit.padded_via(self.cell, self.library, x, y, bottom, top, size, PAD)


def is_pin(cell, label):
    return any(shape.layer == label.layer and shape.datatype == kit.PIN_DATATYPE and shape.contain(label.origin)
               for shape in cell.polygons)


def pins(cell, origin):
    """Centre and layer of each labelled pin of a block, in top-level coordinates."""
    found = {}
    for label in cell.labels:
        if is_pin(cell, label):
            x, y = label.origin
            found[label.text] = (LAYER_NAMES[label.layer], x + origin[0], y + origin[1])
    return found


def inner_labels(top, cell, origin, instance):
    """A block's labels on its inner nets, copied into the top cell under their flat names.

    The extraction names a net from the top cell's labels only, and the nets inside the
    feedback network's resistor strings drop out of the LVS match with the merged series
    resistors. Unnamed, they are missing from the testbenches' node sets.
    """
    for label in cell.labels:
        if not is_pin(cell, label):
            x, y = label.origin
            top.add(gdstk.Label(f"{instance}_{label.text}", (x + origin[0], y + origin[1]),
                                layer=label.layer, texttype=label.texttype))


def main():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("coopif")
    wiring = Wiring(top, library)
    run, via = wiring.run, wiring.via

    sources = {name: gdstk.read_gds(str(BUILD / f"{name}.gds")) for name in INSTANCE}
    cells = {name: next(cell for cell in source.cells if cell.name == name) for name, source in sources.items()}
    core_box = cells["coopif_core"].bounding_box()
    row, band_bottom = row_levels(core_box[0][1] - ROW_GAP)
    blocks_top = band_bottom - BLOCK_GAP
    feedback_box = cells["coopif_feedback"].bounding_box()
    bias_box = cells["coopif_bias"].bounding_box()
    bottom = blocks_top - (feedback_box[1][1] - feedback_box[0][1])
    place = {"coopif_core": (0.0, 0.0),
             "coopif_feedback": (core_box[1][0] - feedback_box[1][0], bottom - feedback_box[0][1]),
             "coopif_bias": (core_box[0][0] - bias_box[0][0], blocks_top - bias_box[1][1])}
    core = pins(cells["coopif_core"], place["coopif_core"])
    bias = pins(cells["coopif_bias"], place["coopif_bias"])
    feedback = pins(cells["coopif_feedback"], place["coopif_feedback"])
    bias_edge = place["coopif_bias"][0] + bias_box[1][0] - 1.0
    feedback_edge = place["coopif_feedback"][0] + 1.0
    top_edge = core_box[1][1]

    # A block pin by a stub on its own layer to its channel column, then up to its row
    def column(block, columns, edge, pin, net):
        layer, _, y = block[pin]
        x = columns[pin]
        run(net, layer, SIGNAL, (edge, y), (x, y))
        via(x, y, layer, "Metal4")
        run(net, "Metal4", SIGNAL, (x, y), (x, row[net]))
        via(x, row[net], "Metal4", "Metal5")
        return x

    def from_bias(pin, net=None):
        return column(bias, BIAS_COLUMN, bias_edge, pin, net or pin)

    def to_feedback(net):
        return column(feedback, FEEDBACK_COLUMN, feedback_edge, net, net)

    # A core pin dropped on its lane to its row
    def from_core(pin, net=None, width=SIGNAL, size=1):
        net = net or pin
        _, x, y = core[pin]
        run(net, "Metal4", width, (x, y), (x, row[net]))
        via(x, row[net], "Metal4", "Metal5", size)
        return x

    def row_run(net, *xs, width=SIGNAL):
        run(net, "Metal5", width, (min(xs), row[net]), (max(xs), row[net]))

    # Core to feedback network, with the core's sense ports on the outputs' rows
    for net, sense in (("outp", "senp"), ("outn", "senn")):
        row_run(net, from_core(net), from_core(sense, net), to_feedback(net))
    for net in ("gp", "gn"):
        row_run(net, from_core(net), to_feedback(net))

    # Ranges: bias block to core and feedback network; gain control: bias block to feedback network
    for net in ("fast_h", "fast_l"):
        row_run(net, from_bias(net), from_core(net), to_feedback(net))
    for net in ("agc_h", "agc_l"):
        row_run(net, from_bias(net), to_feedback(net))

    # Bias currents and power-down, bias block to core
    for net in ("ib_cmt", "ib_rep", "pd_l", "pd_h"):
        row_run(net, from_bias(net), from_core(net))

    # ib_zero down its lane, past the band, and across to the bias block's pin
    _, x, y = core["ib_zero"]
    layer, _, y_pin = bias["ib_zero"]
    run("ib_zero", "Metal4", SIGNAL, (x, y), (x, y_pin))
    via(x, y_pin, layer, "Metal4")
    run("ib_zero", layer, SIGNAL, (x, y_pin), (bias_edge, y_pin))
    row_run("vtail", from_bias("ib_bleed", "vtail"), from_core("vtail"))

    # vb_out leaves the bias block's top edge on Metal2, clear of the block's
    # vdd rail on Metal3 under it, and rises to its row above the block
    _, x, y = bias["vb_out"]
    y_edge = place["coopif_bias"][1] + bias_box[1][1]
    run("vb_out", "Metal2", 1.0, (x, y), (x, y_edge + 2.0))
    via(x, y_edge + 2.0, "Metal2", "Metal4")
    run("vb_out", "Metal4", SIGNAL, (x, y_edge + 2.0), (x, row["vb_out"]))
    via(x, row["vb_out"], "Metal4", "Metal5")
    row_run("vb_out", x, from_core("vb_out"))

    # Outputs to the top edge on TopMetal2, from their core lanes
    for net in ("outp", "outn"):
        _, x, _ = core[net]
        via(x, OUTPUT_TAP, "Metal4", "TopMetal2")
        run(net, "TopMetal2", SUPPLY, (x, OUTPUT_TAP), (x, top_edge - SUPPLY / 2))
        kit.pin(top, "TopMetal2", net, x - SUPPLY / 2, top_edge - SUPPLY, x + SUPPLY / 2, top_edge)

    # Supplies: straps from the bottom edge up the bias channel to their rows,
    # the bias block's pins onto them, the core's lanes down to the rows, and vss
    # on to the feedback network's corner pin on Metal2
    for net in ("vdd", "vss"):
        x = BIAS_COLUMN[net]
        layer, _, y = bias[net]
        run(net, layer, SUPPLY, (bias_edge, y), (x, y))
        via(x, y, layer, "Metal4", 3)
        run(net, "Metal4", SUPPLY, (x, bottom + SUPPLY / 2), (x, row[net]))
        via(x, row[net], "Metal4", "Metal5", 3)
        row_run(net, x, from_core(net, width=SUPPLY, size=3), width=SUPPLY)
        kit.pin(top, "Metal4", net, x - SUPPLY / 2, bottom, x + SUPPLY / 2, bottom + SUPPLY)
    layer, _, y = feedback["vss"]
    run("vss", layer, 1.0, (feedback_edge, y), (BIAS_COLUMN["vss"], y))
    via(BIAS_COLUMN["vss"], y, layer, "Metal4", 2)

    # Blocks, added after the wiring so that a via stack drawn here and in a
    # block, or a device that two blocks share, is one cell
    names = {cell.name for cell in library.cells}
    for name, source in sources.items():
        for cell in source.cells:
            if cell.name not in names:
                library.add(cell)
                names.add(cell.name)
        kit.place(top, cells[name], *place[name])
        inner_labels(top, cells[name], place[name], INSTANCE[name])

    # Ports on the bottom edge: over the feedback network's input pins, and at
    # the ends of Metal2 runs down from the bias block's input pins
    for net in ("iref", "fast", "pd", "agc"):
        layer, x, y = bias[net]
        run(net, layer, 1.0, (x, y), (x, bottom + 0.5))
    for net, found in (("inp", feedback), ("inn", feedback), ("iref", bias), ("fast", bias), ("pd", bias),
                       ("agc", bias)):
        layer, x, _ = found[net]
        kit.pin(top, layer, net, x - 0.5, bottom, x + 0.5, bottom + 1.5)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return top, wiring.length


if __name__ == "__main__":
    main()
