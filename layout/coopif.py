"""Places the core, feedback network and bias block and wires them into build/layout/coopif.gds."""

import collections

import gdstk

import kit

BUILD = kit.ROOT / "build" / "layout"
OUT = BUILD / "coopif.gds"

# The feedback network fills the core's empty lower-right corner and the bias
# block its lower-left corner, both on the core's bottom edge. The bias block's
# shapes start 0.39 um right of its origin.
PLACE = {"coopif_core": (0.0, 0.0), "coopif_feedback": (65.5, -184.8), "coopif_bias": (-186.49, -184.8)}
INSTANCE = {"coopif_core": "xcore", "coopif_feedback": "xfb", "coopif_bias": "xbias"}
TOP, BOTTOM = 103.8, -184.8

METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
LAYER_NAMES = {number: name for name, (number, _) in kit.LAYER.items()}
SIGNAL, SUPPLY = 0.5, 2.0
PAD = 0.6

# Between the blocks the wires run as Metal4 columns in the two side channels
# (bias to core, core to feedback network) and Metal5 rows across the core's
# lower middle, where the core has no Metal5. Each block pin is reached by a
# stub on its own layer.

# Channel columns (x) and Metal5 rows (y)
BIAS_COLUMN = {"vss": -81.0, "vdd": -77.5, "fast_h": -75.0, "fast_l": -73.0, "pd_h": -71.0, "pd_l": -69.0,
               "agc_h": -67.0, "agc_l": -65.0, "ib_zero": -63.0, "ib_cmt": -61.0, "ib_rep": -59.0,
               "ib_bleed": -57.0}
FEEDBACK_COLUMN = {"agc_h": 47.0, "outp": 49.0, "gn": 51.0, "agc_l": 53.0, "fast_l": 55.0, "fast_h": 57.0,
                   "outn": 59.0, "gp": 61.0, "vss": 63.0}
ROW = {"agc_l": -71.0, "agc_h": -73.0, "outp": -77.0, "fast_h": -79.0, "fast_l": -81.0, "gp": -83.0,
       "gn": -85.0, "fast_l_bias": -90.5, "outn": -95.0, "vss": -103.0, "vtail": -106.0, "vdd": -109.0,
       "ib_cmt": -119.0, "ib_rep": -121.0, "ib_zero": -123.0, "pd_l": -125.0, "pd_h": -127.0,
       "vb_out": -130.0}

# Core Metal4 columns that the rows land on
CORE_COLUMN = {"outp": -42.0, "outn": 42.0, "vdd": -38.0, "vss": -34.0, "vtail": 26.0}
OUTPUT_TAP = -60.0       # where outp and outn rise to TopMetal2
CORE_COLUMN_FOOT = {"outp": -103.0, "outn": -101.6}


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
        """The kit's via stack, with pads on the metals it passes, which would be under minimum area alone."""
        low, high = sorted((METALS.index(bottom), METALS.index(top)))
        kit.via(self.cell, self.library, x, y, METALS[low], METALS[high], columns=size, rows=size)
        for layer in METALS[low + 1:high]:
            if layer in ("Metal3", "Metal4"):
                kit.rect(self.cell, layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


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

    sources = {name: gdstk.read_gds(str(BUILD / f"{name}.gds")) for name in PLACE}
    cells = {name: next(cell for cell in source.cells if cell.name == name) for name, source in sources.items()}
    core = pins(cells["coopif_core"], PLACE["coopif_core"])
    bias = pins(cells["coopif_bias"], PLACE["coopif_bias"])
    feedback = pins(cells["coopif_feedback"], PLACE["coopif_feedback"])
    bias_edge = PLACE["coopif_bias"][0] + cells["coopif_bias"].bounding_box()[1][0] - 1.0
    feedback_edge = PLACE["coopif_feedback"][0] + 1.0

    # Bias pins to their channel columns, then up to their rows
    def from_bias(pin, net=None, row=None):
        net = net or pin
        row = row or ROW[net]
        layer, _, y = bias[pin]
        x = BIAS_COLUMN[pin]
        run(net, layer, SIGNAL, (bias_edge, y), (x, y))
        via(x, y, layer, "Metal4")
        run(net, "Metal4", SIGNAL, (x, y), (x, row))
        via(x, row, "Metal4", "Metal5")

    # Feedback network pins to their channel columns, then up to their rows
    def to_feedback(net, width=SIGNAL, size=1):
        layer, _, y = feedback[net]
        x = FEEDBACK_COLUMN[net]
        run(net, layer, width, (feedback_edge, y), (x, y))
        via(x, y, layer, "Metal4", size)
        run(net, "Metal4", width, (x, y), (x, ROW[net]))
        via(x, ROW[net], "Metal4", "Metal5", size)

    # A core pin on Metal2, raised to Metal5 and taken to its row
    def core_pin(pin, net, row):
        _, x, y = core[pin]
        via(x, y, "Metal2", "Metal5")
        run(net, "Metal5", SIGNAL, (x, y), (x, row))
        return x

    # Gains and ranges, core to feedback network
    for net in ("gp", "gn"):
        x = core_pin(net, net, ROW[net])
        to_feedback(net)
        run(net, "Metal5", SIGNAL, (x, ROW[net]), (FEEDBACK_COLUMN[net], ROW[net]))

    # Range lines: bias to core to feedback network. fast_h runs on one row; fast_l
    # leaves its pin downward for the bias, because the row of fast_h is in the way.
    from_bias("fast_h")
    core_pin("fast_h", "fast_h", ROW["fast_h"])
    to_feedback("fast_h")
    row = ROW["fast_h"]
    run("fast_h", "Metal5", SIGNAL, (BIAS_COLUMN["fast_h"], row), (FEEDBACK_COLUMN["fast_h"], row))

    x = core_pin("fast_l", "fast_l", ROW["fast_l"])
    to_feedback("fast_l")
    run("fast_l", "Metal5", SIGNAL, (x, ROW["fast_l"]), (FEEDBACK_COLUMN["fast_l"], ROW["fast_l"]))
    row = ROW["fast_l_bias"]
    run("fast_l", "Metal5", SIGNAL, (x, core["fast_l"][2]), (x, row), (BIAS_COLUMN["fast_l"], row))
    from_bias("fast_l", row=row)

    # Gain control, bias to feedback network
    for net in ("agc_h", "agc_l"):
        from_bias(net)
        to_feedback(net)
        run(net, "Metal5", SIGNAL, (BIAS_COLUMN[net], ROW[net]), (FEEDBACK_COLUMN[net], ROW[net]))

    # Bias currents and power-down, core to bias
    for net in ("ib_cmt", "ib_rep", "ib_zero", "pd_l"):
        x = core_pin(net, net, ROW[net])
        from_bias(net)
        run(net, "Metal5", SIGNAL, (x, ROW[net]), (BIAS_COLUMN[net], ROW[net]))

    from_bias("ib_bleed", "vtail")
    column = CORE_COLUMN["vtail"]
    via(column, ROW["vtail"], "Metal4", "Metal5")
    run("vtail", "Metal5", SIGNAL, (BIAS_COLUMN["ib_bleed"], ROW["vtail"]), (column, ROW["vtail"]))

    # pd_h and vb_out leave the core's upper half downward through the empty
    # lower-left corner, above the bias block
    _, x, y = core["pd_h"]
    via(x, y, "Metal2", "Metal4")
    run("pd_h", "Metal4", SIGNAL, (x, y), (x, ROW["pd_h"]))
    via(x, ROW["pd_h"], "Metal4", "Metal5")
    from_bias("pd_h")
    run("pd_h", "Metal5", SIGNAL, (x, ROW["pd_h"]), (BIAS_COLUMN["pd_h"], ROW["pd_h"]))

    _, x, y = core["vb_out"]
    _, x_bias, _ = bias["vb_out"]
    y_edge = PLACE["coopif_bias"][1] + cells["coopif_bias"].bounding_box()[1][1]
    via(x, y, "Metal2", "Metal4")
    run("vb_out", "Metal4", SIGNAL, (x, y), (x, ROW["vb_out"]))
    via(x, ROW["vb_out"], "Metal4", "Metal5")
    run("vb_out", "Metal5", SIGNAL, (x, ROW["vb_out"]), (x_bias, ROW["vb_out"]))
    via(x_bias, ROW["vb_out"], "Metal2", "Metal5")
    run("vb_out", "Metal2", 1.0, (x_bias, ROW["vb_out"]), (x_bias, y_edge - 1.0))

    # Outputs: Metal5 rows from the core's Metal4 columns to the feedback
    # network, and the sense ports joined to the columns below their feet
    for net, sense in (("outp", "senp"), ("outn", "senn")):
        column = CORE_COLUMN[net]
        via(column, ROW[net], "Metal4", "Metal5")
        to_feedback(net)
        run(net, "Metal5", SIGNAL, (column, ROW[net]), (FEEDBACK_COLUMN[net], ROW[net]))
        _, x, y = core[sense]
        via(x, y, "Metal2", "Metal5")
        run(net, "Metal5", SIGNAL, (x, y), (column, y))
        via(column, y, "Metal4", "Metal5")
        run(net, "Metal4", SIGNAL, (column, y), (column, CORE_COLUMN_FOOT[net]))

    # Outputs to the top edge on TopMetal2, which is free over the capacitor arrays
    for net in ("outp", "outn"):
        column = CORE_COLUMN[net]
        via(column, OUTPUT_TAP, "Metal4", "TopMetal2")
        run(net, "TopMetal2", SUPPLY, (column, OUTPUT_TAP), (column, TOP - SUPPLY / 2))
        kit.pin(top, "TopMetal2", net, column - SUPPLY / 2, TOP - SUPPLY, column + SUPPLY / 2, TOP)

    # Supplies: straps down the bias channel to the bottom edge, rows to the
    # core's supply columns, and vss on to the feedback network
    for net in ("vdd", "vss"):
        layer, _, y = bias[net]
        x = BIAS_COLUMN[net]
        run(net, layer, SUPPLY, (bias_edge, y), (x, y))
        via(x, y, layer, "Metal4", 3)
        run(net, "Metal4", SUPPLY, (x, BOTTOM + SUPPLY / 2), (x, ROW[net]))
        via(x, ROW[net], "Metal4", "Metal5", 3)
        via(CORE_COLUMN[net], ROW[net], "Metal4", "Metal5", 3)
        run(net, "Metal5", SUPPLY, (x, ROW[net]), (CORE_COLUMN[net], ROW[net]))
        kit.pin(top, "Metal4", net, x - SUPPLY / 2, BOTTOM, x + SUPPLY / 2, BOTTOM + SUPPLY)
    to_feedback("vss", 1.0, 2)
    run("vss", "Metal5", SUPPLY, (CORE_COLUMN["vss"], ROW["vss"]), (FEEDBACK_COLUMN["vss"], ROW["vss"]))

    # Blocks, added after the wiring so that a via stack drawn here and in a
    # block, or a device that two blocks share, is one cell
    names = {cell.name for cell in library.cells}
    for name, source in sources.items():
        for cell in source.cells:
            if cell.name not in names:
                library.add(cell)
                names.add(cell.name)
        kit.place(top, cells[name], *PLACE[name])
        inner_labels(top, cells[name], PLACE[name], INSTANCE[name])

    # Ports on the bottom edge, over the blocks' own pins
    for net, found in (("inp", feedback), ("inn", feedback), ("iref", bias), ("fast", bias), ("pd", bias),
                       ("agc", bias)):
        layer, x, _ = found[net]
        kit.pin(top, layer, net, x - 0.5, BOTTOM, x + 0.5, BOTTOM + 1.5)

    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    return top, wiring.length


if __name__ == "__main__":
    main()
