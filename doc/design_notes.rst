Design notes
============

The circuit
-----------

coopif is an inverting feedback amplifier around a two-stage fully
differential core. The input stage is the current-reuse pair: each input
drives one NMOS (source at vss) and one PMOS (source on the shared tail), so
one tail of about 80 uA gives gmn + gmp of 1.5 mS per side, 1.07 mS of it
from the PMOS (op testbench at tt on the schematic, before the core was
drawn). The output stage is a common-source NMOS driven by o1, with
a PMOS whose gate follows o1 through a 2 pF coupling capacitor above about
330 kHz and takes its DC level from a range mirror through 240 kohm of rppd.
The gain is set by rppd resistors, 2.85 kohm in and twelve units (34.8 kohm)
back. With the 500 ohm source that is 10.24, or 20.2 dB, which centres the
gain once the finite loop gain has taken its share (25 to 30 dB of loop gain
at low frequency over the corners, loop testbench in ``signoff run
signoff/coopif.toml``, schematic).

The common mode is the NMOS Vgs at the pair's current density. The CMFB senses
the outputs through two 200 kohm rppd resistors, compares the midpoint with a
replica (one 2 um finger of the NMOS pair, fed 5 uA) and steers the tail through a
20:1 mirror. The error pair is sliced so that three quarters of the difference
current goes to the tail and the rest feeds two recovery paths, described
below.

The slow range does four things. It opens nine tenths of each NMOS pair
(a switch in the source of nine fingers), it parks three fifths of the tail at
vdd, it runs the CMFB error pair and its offset current at about a quarter of
their fast-range values, and it adds 4.7 pF of band-limit capacitance through
a 1 um NMOS switch on the amplifier-input side. The pair keeps its current
density, so Vocm is the same in both ranges. The tail mirror is 20:1 in the
fast range and 8:1 in the slow range, so the smaller CMFB currents still set a
tail of about 8 uA.

We use one figure for the headroom throughout: the margin of a device is its
Vds less the saturation voltage PSP reports (vdss). ``make headroom`` writes
the table at the end of these notes from the headroom testbench.

Changes from the plan
---------------------

- The slow range switches NMOS width instead of scaling the input current
  in the same devices. Scaling the current moved Vocm by about 0.1 V, which
  did not fit the window at ff_hot.
- The CMFB currents change with the range by four, together with the tail
  ratio (20:1 to 8:1), not by ten. Scaling them by ten with the tail ratio at
  2:1 put the tail-diode pole near 5 MHz in the slow range and the
  common-mode loop had no phase margin. The first design kept the CMFB at its
  fast-range currents in both ranges, which cost 20 uA in the slow range.
- The PMOS pair sits in a well at vdd. With the well on the tail, the tail
  node (which swings about twice the output common mode) drove the input
  common mode through the gate-well capacitance and the common-mode margin
  fell below zero.
- The Miller capacitors are cross-coupled: seven 26 um MIM units (about
  1 pF each) from each output to its own o1 and six from the other output,
  each group behind 4.5 kohm of rppd. The differential loop sees one unit and
  the common-mode loop thirteen. The common-mode loop has a feedback factor
  near one, and with plain 3 pF Miller capacitors it crossed over above
  20 MHz with 20 to 30 degrees of margin. Building both from one unit keeps
  their difference exact and every MIM device under the kit's area limit.
- Cf is 0.15 pF in the fast range, not 0.75 pF. With 13 pF of common-mode
  Miller capacitance on o1 the gain-bandwidth is lower than planned, so the
  loop sets most of the fast band, and at ss_hot it needed the smaller Cf.
  The slow range adds 4.7 pF (a 56 um MIM square).
- The input resistor is 2.9 kohm less the full-gain switch (2.85 kohm drawn),
  not 2.5 kohm, to centre the gain (see
  above). It stays under the 3 kohm that the noise allows.
- The NMOS pair is 20/2 um a side, in ten 2 um fingers. Its Vgs puts Vocm
  between 0.33 V (ff_hot) and 0.42 V (ss_cold), from the table below.
- The output PMOS is 24/0.3 um. Gate leakage of a 40/0.5 um device through
  800 kohm moved its gate by 30 mV at ss_cold, which halved its current and
  left the output NMOS with none in the slow range. Its bias resistor was
  then 470 kohm of rhigh and is now 240 kohm of rppd (The output PMOS gate's
  coupling corner, below), which moves the gate by 6 mV at ss_cold.
- Output stage bias is 36 uA per side fast and 26 uA slow. The slow-range
  gain at ff_hot needs the output NMOS well on below the coupling corner.

Recovery from the latched states
--------------------------------

The common-mode loop through the feedback network is positive, so the
amplifier has two latched states besides the one we want. Each error-pair
side is cut into slices. A slice of one side is compared with a mirror of
three times as much of the other side, so a recovery path conducts only when
one side carries three times the other, which is about 30 mV from the replica
level at every corner. Near the operating point both carry a few nA.

- High common mode: the excess drives NMOS sinks at the outputs, where only
  the output PMOS opposes them. Lifting o1 instead would have meant beating
  the whole NMOS pair.
- Low common mode: the excess drives NMOS sinks on o1, which holds the output
  NMOS off while the output PMOS lifts the outputs.

A 0.5 uA bleed into the tail diode keeps mirror leakage from opening the tail
in the low state.

Design failures
---------------

- The first operating points settled with o1 high and the outputs at vss.
  Cause: with the outputs low both input devices are off, and the tail and
  PMOS-pair leakage charged o1 with nothing to discharge it. Fix: the
  low-state path on o1 and the bleed on the tail diode.
- At ss_cold the amplifier rested with Vocm 45 mV above the replica and the
  output NMOS off. Cause: the high-state threshold was a fixed current while
  the error-pair current fell with its headroom, so the sinks engaged at the
  operating point, and the common-mode DC gain was below the positive path.
  Fix: ratiometric thresholds, a wider PMOS pair (400/0.5 um) for headroom,
  20 uA in the error pair.
- A copy of the NMOS pair mirrored into the tail cancelled the positive path
  at DC, but its four-node path lagged the direct one above a few MHz and the
  common-mode loop oscillated at ss_cold and ff_hot. A low-pass filter on its
  gate put a second pole in the loop. We dropped it.
- Resistors from the inputs to the replica would have halved the positive
  path, but the 5 uA replica could not hold its level against them and the
  operating point latched low. Dropped.
- The replica was first a 1.2 um device. Its narrow-channel threshold put
  Vrep 12 mV above the pair's Vgs. It is now one finger of the pair.
- The loop testbench gave nonsense until each ``alterparam`` had a line of
  its own. ngspice takes only the first assignment of a line.
- At ss_cold the operating point converged only through ngspice's transient
  fallback, which stopped in a false state with the output NMOS nearly off.
  The testbenches now give ``.nodeset`` values near the real state, and the
  operating point converges by source stepping.

The drawn core
--------------

``layout/coopif_core.py`` draws the core with gdstk from the kit's PCells, each
size generated once by its own KLayout process (``make layout``). The two
output stages with their capacitor arrays stand upright on the left and the
right, mirrored about the centre line, and between them a column holds the
input stage over the CMFB, each drawn by a group module of its own. Two
channels of Metal3 tracks run across the column, one over the input stage and
one between the input stage and the CMFB. A group brings every net it shares
to a Metal2 stub on its edge; the stubs of the upper group end on tracks in
the upper half of a channel and those of the lower group in the lower half.
Between the column and each output stage, a side channel holds one Metal4
lane per net, which joins that net's tracks and the output stage's stubs and
carries each core port down to the bottom edge, where all seventeen pins are.
Under the column, Metal3 rows cross each output to the other side's cross
capacitors and join the two sides' pd_h and vb_out. The core is
355.6 x 202.1 um (0.072 mm2), and most of it is capacitor (The core
compacted, below).

.. image:: coopif_core_layout.png
   :width: 100%

Matching follows the floorplan of the plan:

- The input PMOS pair is eight pieces of ten 10 um fingers, ABBA over BAAB,
  with two-finger dummies at the row ends.
- The input NMOS pair is two rows of 2/2 um fingers, the switched nine of
  each side placed so that both sides' centroids lie within 0.02 um of the
  centre. The always-on part of each side is a stack of two 6.8/4 um
  devices of four fingers, with its upper device beside the replica in one
  row and its lower device in the other row, mirrored, so the slow range and
  the replica share the pair's centroid. The input group is 82.5 um wide.
- The tail mirror is one row with the diode's two fingers beside its centre.
  The twelve fingers around the diode follow it in both ranges, and the
  outer nine of each half join them in the fast range only.
- Cc and Cx of each side are one checkerboard array of 26 um units, and the
  two sides mirror about the centre line: both output stages are one cell,
  drawn once and placed upright, the p side as the n side's mirror image.
- In the side channels, the lanes of o1p and o1n, outp and outn, senp and
  senn, and gp and gn lie at mirrored places, and each sense lane lies
  beside its own output's. The summing nodes' lanes and those of the
  common-mode loop's nodes (ib_zero, ib_cmt, ib_rep, vtail) keep 2 um from
  their neighbours, which are DC nets where the order allows.
- The summing nodes are not balanced inside the input stage: gn's gate track
  of the NMOS rows lies beside the fast_h track and couples 12.1 fF to it,
  gp's 1.8 fF. In the core's extraction gp carries 121.4 fF and gn 129.2 fF.
  fast_h is a DC level, so the difference loads gn alone; every rejection
  row is met with it (The core compacted, below).
- The error-pair slices are one row of 5 um fingers, and the sense resistors
  are eleven straight 35 um rppd segments each, interleaved.

Every dummy has its gate and both diffusions on one net, so that LVS drops
it. The core passes the kit's DRC and LVS and is extracted for capacitance
only (2.04 pF of wiring, against 1.87 pF before the compaction, since the
lanes now carry the pins to the bottom edge), by ``signoff run
signoff/coopif_core.toml``.

Design failures while drawing
-----------------------------

- The first top level did not match LVS, with the supplies in pieces. Cause:
  the stub extensions ended at the near edge of their track, so the Metal2
  to Metal3 vias at the track centre had no Metal2 under them. Fix: each stub
  runs to the far edge of its track.
- The sense resistors at 1.0 um pitch broke the SalBlock, EXTBlock and pSD
  spacing rules. Fix: 1.4 um pitch.
- Wells on different nets (the error pair on ib_cmt, the replica PMOS on
  ib_rep, the power-down PMOS on vdd) closer than 3.2 um failed NBL.c and
  NBL.d. Fix: 3.3 um between them.
- Separate pSD shapes of neighbouring PMOS pieces left gaps under 0.31 um
  (pSD.b), and the lone Metal2 of a Metal1 to Metal3 via was under the
  minimum area (M2.d). Fix: one pSD shape over each PMOS row, and a 0.4 um
  Metal2 pad at those vias.
- Probes of nets inside the core's blocks (the replica level, the tail) found
  no vector on the extracted core, because signoff renames probes only one
  level below the deck and the core sits below the schematic top level. Fix:
  those probes use the extracted core's flat names (``xdut.xcore.xcm_vrep``).
- On the extracted core, the loop testbench at ss_cold reached its operating
  point only by ngspice's transient fallback, and landed in a false state
  (differential phase margin 80 degrees instead of 95, crossover 3.0 MHz
  instead of 4.4 MHz). On the schematic, a fuller nodeset from one set of
  mid-corner values still left 5 of 16 op samples at ss_cold on the
  fallback, and ngspice's gminsteps, srcsteps, itl and rshunt options made
  it rarer but did not remove it. Fix: the AC testbenches start
  from one shared set of node values for each range and each kind of
  silicon (``benches/operating_point.inc``), and the transient ones start
  from power-down. No run or sample used the fallback then (see Low gain
  for an AGC step for the runs that use it now).
- The compacted core first failed the Metal3 minimum area (M3.d) at each
  Metal2 to Metal4 via where an output stage's stub meets its lane, since the
  kit's via stack leaves only a small Metal3 square between its two cuts.
  Fix: a 0.6 um Metal3 pad at those vias.
- Larger CMFB mirrors (2 um channels, four times the area) were tried against
  the bw_fast spread at ss_hot. The spread fell only from 0.18 to 0.17 MHz and
  the common-mode margin at ff_hot fell by 9 degrees, so they were dropped.
  Lowering Cc and Cx to seven and six units did the job instead.

The drawn feedback network and bias block
-----------------------------------------

``layout/coopif_feedback.py`` draws the feedback network, 120.6 x 110.2 um.
Each side's rppd units (the input resistor, the series and pad units and the
twelve feedback units, all 2 um wide) sit in two rows of 13 straight units at
2.9 um pitch, and the two sides mirror about the block's centre line. The
feedback string snakes through the outer columns, the input resistor sits in
the middle of the bottom row with the series and pad units beside and above
it, and dummies close both ends of both rows, each with both ends strapped to
the vss tap row so that LVS drops it. The two Cs capacitors sit side by side
on top and the Cf capacitors beside the arrays. The seven switches are in
three rows beside the left edge, where the pins to the core are, so the
negative side's wires cross the positive array to reach them and are longer.
Labels on the inner nets of the strings keep their names in the extraction,
because the testbenches' start values use them.

``layout/coopif_bias.py`` draws the bias block, 101.6 x 50.0 um. Each mirror
is one row with its reference device near the middle and dummies at both
ends. No device is split beyond the fingers the netlist gives it, so the
rows are not common-centroid. The control gates sit apart from the mirrors,
and the 100 um rhigh of the gain-control pull-down runs straight along the
bottom edge, which sets the block's width.

Each block has an analog configuration: ``signoff/coopif_feedback.toml``
with gain_fast (19.89 to 20.09 dB) and ``signoff/coopif_bias.toml`` with
idd_fast (198.07 uA at tt), each with zero DRC errors, an LVS match and the
row on the extracted block. The feedback network's configuration takes the
core as drawn as well, because the testbenches' start values use the
extracted core's flat names. Its planted fault, fault_feedback_unit, moves
the gp end of the positive side's last feedback unit onto the negative
side's track, and LVS fails (gp lacks one rppd end and gn has one too many).
The models configuration now takes all three blocks as drawn and extracted,
and the wires between them come from the extraction of the whole amplifier
through a testbench include (``benches/wires.inc``), since the top-level
netlist is the layout's LVS schematic and holds devices only.

The drawn blocks move the amplifier little. Worst figures over the corners
(or over the 16 samples) from ``signoff run signoff/coopif.toml``, first
with the core drawn and the feedback network and the bias block on the
schematic with estimated wire loads, then with all three drawn and the wires
between them from the whole amplifier's extraction:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic blocks
     - Drawn blocks
   * - Gain, fast range (dB)
     - 19.89 to 20.09
     - 19.89 to 20.09
   * - Fast band, least (MHz)
     - 3.22
     - 3.22
   * - Fast band over samples, least (MHz)
     - 3.08
     - 3.07
   * - Noise at 1 MHz, fast (nV/rtHz)
     - 13.92
     - 13.92
   * - Common-mode margin, fast (deg)
     - 65.4
     - 63.9
   * - Common-mode margin over samples, fast / slow (deg)
     - 62.4 / 69.4
     - 60.6 / 68.3
   * - HD3, fast / slow 20 kHz / slow 100 kHz (dBc)
     - -51.8 / -49.6 / -47.8
     - -51.8 / -49.6 / -47.8
   * - Common-mode rejection over samples, slow, full / low gain (dB)
     - 53.1 / 42.8
     - 49.9 / 38.9
   * - Model's fast band against the transistors (%)
     - 7.6
     - 7.8

The samples of the two runs are not the same draws, because the extracted
netlists draw their mismatch in another order. The testbenches also take
longer on the drawn blocks: the feedback network's switches come out as one
device a finger (16 for each gain switch), and the extraction adds 830
coupling capacitances to the two blocks, so the specification check of
``signoff run signoff/coopif.toml`` took 1672 s against 650 s before.

Failures met while drawing them:

- The kit's PCell loader writes preprocessed modules under fixed names in the
  temporary folder and deletes them after import, so two builds at once on
  one machine broke each other (``FileNotFoundError`` for
  ``/tmp/rfcmim_code_pre.py``). Fix: ``layout/pcell.py`` gives each process
  a temporary folder of its own.
- Metal1 minimum area (M1.d) at the source strip of the 0.15 um wide
  gain-control pull-down, whose strip with its via came under 0.09 um2. Fix:
  a 0.29 x 0.53 um Metal1 pad.
- Four control nets of the bias block were first run out to the right edge
  from both routing channels, which gave each a second pin. This was found by
  reading the labels, since DRC and LVS passed. Fix: each channel has its own
  list of nets that leave at the edge.
- The feedback network's first testbench runs stopped on a node set syntax
  error with the core on the schematic, because the start values name the
  extracted core's nets. Fix: its configuration takes the core as drawn too.
- With the network drawn, the planted gain and range faults, which changed
  only the netlist, no longer matched LVS, and their runs stopped on node set
  errors. Fix: each patch swaps the network's two pin labels as well, so the
  netlist and the drawn network change alike.
- With all three blocks drawn, the slow range's common-mode rejection in low
  gain came to 38.9 dB in one of the 16 samples at tt (the samples differ
  from the earlier runs, since the extracted netlists draw their mismatch in
  another order). In that sample the always-on input NMOS at four times its
  area gave 46.2 dB. Fix: each side's always-on part is now a stack of two
  6.8/4 um devices, four times the area at the same W/L, drawn across both
  NMOS rows (The drawn core, above). A single 8 um channel (5.6/8 um, a
  unit's current at tt) was compared first in a DC run of the devices alone:
  at Vgs = 0.38 V its current strays from the 2 um unit's by -11% (ff) to
  +18% (ss), against -6% to +5% for the stack of 4 um devices, and that
  ratio sets the slow range's tail current. With the stacks drawn, the
  rejection over the 16 samples at tt is at least 45.7 dB in low gain and
  54.4 dB in full gain (``signoff run signoff/coopif.toml``, all three
  blocks drawn and extracted).
- The redrawn NMOS rows first failed the Metal3 minimum area (M3.d) at the
  range switches' gate contacts. The Metal1 to Metal3 via there had served
  the fast_h trunk, which now stays at the core's fast_h port and meets its
  track short of the row ends. Fix: a Metal1 to Metal2 via, since the
  fast_h track's Metal2 already reaches the gate bar.

The drawn amplifier
-------------------

``layout/coopif.py`` places the three drawn blocks and wires them together
with fixed coordinates into ``build/layout/coopif.gds`` (cell ``coopif``).
The core sits on top with all its pins on its bottom edge. Under it, a band
of Metal5 rows runs across the whole width, and under the band the bias
block sits on the left and the feedback network on the right, their tops
under the band. The amplifier is 355.6 x 341.4 um (0.121 mm2).

.. image:: coopif_layout.png
   :width: 100%

.. list-table::
   :header-rows: 1

   * - Block
     - Origin in coopif (um)
     - Occupies x, y (um)
   * - coopif_core
     - (0, 0)
     - -177.8 to 177.8, -16.0 to 186.1
   * - coopif_feedback
     - (57.2, -155.3)
     - 57.2 to 177.8, -155.3 to -45.1
   * - coopif_bias
     - (-178.19, -95.1)
     - -177.8 to -76.2, -95.1 to -45.1

Each core pin drops on Metal4 from the core's bottom edge to its row. Between
the two blocks, the pins on the bias block's right edge and on the feedback
network's left edge reach Metal4 columns by a stub on their own layer, and
the columns rise to the rows. The bias block's columns lie right of the
core's left pins (x from -38 to -21.1) and the feedback network's left of its
right pins (x from 32 to 40.4), so no column meets a pin's drop. vb_out
leaves the bias block's top edge on Metal2 and rises to its row above the
block. senp and senn drop to the output rows. ib_zero, the CMFB's node x,
has no row: its lane runs on down past the band to the height of the bias
block's pin and meets it on Metal3, the shortest way (The core compacted,
below). The bias block's input pins reach the bottom edge on Metal2.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - inp, inn
     - Metal2, on the feedback network's pins
     - bottom
   * - iref, fast, pd, agc
     - Metal2, at the ends of runs from the bias block's pins
     - bottom
   * - vdd, vss
     - Metal4, 2 um straps in the channel between the blocks
     - bottom
   * - outp, outn
     - TopMetal2, 2 um straps over the core's side channels
     - top

Drawn length of each wire between the blocks (outp and outn without their
145 um straps to the top edge), and the capacitance that the extraction of
the whole amplifier adds to each net over the blocks' own extractions
(straps included), as ``python tools/wires.py`` writes it into
``benches/wires.inc`` from the extractions of the four configurations
(``signoff extract``):

.. list-table::
   :header-rows: 1

   * - Net
     - Length (um)
     - Added (fF)
   * - gp, gn
     - 250, 170
     - 23, 22
   * - outp, outn
     - 233, 166
     - 37, 33
   * - fast_h, fast_l
     - 356, 349
     - 47, 48
   * - agc_h, agc_l
     - 290, 305
     - 36, 39
   * - pd_h, pd_l
     - 150, 189
     - 17, 19
   * - vb_out
     - 70
     - 5
   * - ib_rep, ib_cmt, ib_zero
     - 152, 143, 89
     - 13, 12, 7
   * - vtail
     - 130
     - 13

Since the core's pins all lie on its bottom edge, part of each wire that
used to run at the top level now runs inside the core on its lane, so the
core's own extraction carries it. With the earlier floorplan (core
372.2 x 288.6 um, the blocks in its empty lower corners) the added loads
were 309 fF over the fifteen nets, and gp carried 107 fF inside the core and
16 fF between the blocks; now they are 371 fF, and 121 fF and 23 fF.

``signoff run signoff/coopif_top.toml`` holds the whole amplifier to zero DRC
errors, an LVS match against ``netlists/coopif.spice`` over the three block
netlists, and the fast-range noise row at every corner on the fully extracted
amplifier (13.92 nV/rtHz worst, ss_hot, as on the extracted core alone). On
the earlier floorplan its operating point at ff_cold converged only by
ngspice's transient fallback; on the compacted one no corner's log holds
"Transient op".

Note that the extraction replaces Xdut as a whole, so the wires between the
blocks are in it, while the testbenches still add the estimated loads of
``benches/wires.inc`` (the added capacitances of the table, 371 fF over the
fifteen nets). Those loads count twice on this configuration. On the earlier
floorplan, with the earlier estimates in the include (203 fF) and without
them, the noise figures agreed to 0.001 nV/rtHz at every corner.

Failures met while wiring the amplifier:

- The first noise runs stopped on a node set syntax error. Cause: the nets
  inside the feedback network's resistor strings (``fp1`` and the like) are
  merged away in the LVS match, and the extraction names a net only from
  labels in the top cell, so they came out unnamed and the node sets of
  ``benches/nodeset.inc`` named nodes that did not exist. Fix: the top cell
  carries copies of the blocks' inner labels under their flat names
  (``xfb_fp1``).
- The first top level on the compacted core did not match LVS: vb_out was
  on vdd. Cause: the Metal2 to Metal4 via on the bias block's vb_out pin put
  its Metal3 pad on the block's vdd rail, which runs on Metal3 under the top
  edge. Fix: vb_out leaves the pin on Metal2 and changes layer 2 um above
  the block.

The core compacted
------------------

The first drawn core stacked the output stages on top of the input stage and
the CMFB, so the narrow column under the wide capacitor arrays left two empty
lower corners: 372.2 x 288.6 um (0.107 mm2) for about 0.03 mm2 of capacitors
and under 0.01 mm2 of devices. The compacted core stands the two output
stages upright on either side of that column, with the same cell drawn once
and mirrored, and carries every port down a side channel to the bottom edge.
Inside the groups nothing moved, so every matching arrangement of the first
core holds as it was.

.. list-table::
   :header-rows: 1

   * - Layout
     - Core (um)
     - Core (mm2)
     - Whole amplifier (um)
     - Whole amplifier (mm2)
   * - First core, blocks in its lower corners
     - 372.2 x 288.6
     - 0.107
     - 372.2 x 288.6
     - 0.107
   * - Compacted core, blocks under it
     - 355.6 x 202.1
     - 0.072
     - 355.6 x 341.4
     - 0.121

The whole amplifier grows by 0.014 mm2, because the feedback network and the
bias block no longer fill the core's corners but sit under it, with a band of
wiring rows between. It stays under the plan's 0.15 mm2.

The first compacted core cost the fast range's common-mode loop 4.1 deg of
phase margin at ff_cold: 59.07 deg against 63.18 on the first core (``signoff
sim signoff/coopif.toml loop --corner ff_cold --samples 0``, extracted
blocks, on both layouts). The rows over the corners still held (45 deg), but
the margin over mismatch fell from 60.3 to 55.4 deg.

- Cause: the capacitance on the CMFB's node x, the core port ib_zero (the
  bias current that sets the error amplifier's offset comes in there). x
  is the gate of the tail diode's driver, and its capacitance sets a pole
  of the common-mode loop. On the first core x carried 9.3 fF of wiring and
  11 fF between the blocks; on the first compacted core 35.4 fF (a 100 um
  lane at 0.6 um from pd_l and pd_h, and a track on the channel's far
  level) and 26 fF (a 239 um route through the band).
- How it was found: loop runs at ff_cold on copies of the extracted netlist
  with groups of coupling capacitors removed. Without those on ib_zero the
  margin rose by 2.4 deg, without the wires between the blocks on ib_zero by
  1.8 deg, and both together gave 63.4 deg. Those on vtail (the tail
  mirror's gate) gave 0.8 deg, on ib_cmt and ib_rep (the sources of the
  error pair and the replica) 0.65 deg, on the sense ports 0.2 deg, and on
  the summing nodes 0.05 deg.
- Fix: ib_zero's lane is the innermost of the left side channel and its
  track the channel's level nearest the CMFB, 2 um from its neighbours; at
  the top level it runs straight down to the bias block's pin, which moved
  up under the band, instead of through a row. The lanes and tracks of
  ib_cmt, ib_rep and vtail keep 2 um from their neighbours too, between DC
  nets, and vtail's lane reaches only its lower track, with a column of its
  own joining the two tracks in the channel. x now carries 18.3 fF in the
  core and 7 fF between the blocks, and the margin at ff_cold is 62.27 deg.
  The rest of the loss is the length of a route to a pin on the bottom edge:
  9.3 fF of ib_zero's load is its wire's capacitance to the substrate.

Worst figures over the corners (or over the 16 samples) from ``signoff run
signoff/coopif.toml``, all three blocks drawn and extracted, on the first
core (the sign-off run of CI before the compaction) and on the compacted one:

.. list-table::
   :header-rows: 1

   * - Row
     - First core
     - Compacted core
   * - Gain, fast range (dB)
     - 19.90 to 20.09
     - 19.90 to 20.09
   * - Fast band, least (MHz)
     - 3.25
     - 3.25
   * - Fast band over samples, least (MHz)
     - 3.06
     - 3.06
   * - Slow band (kHz)
     - 321 to 646
     - 320 to 645
   * - Noise at 1 MHz, fast (nV/rtHz)
     - 13.92
     - 13.92
   * - Differential margin, fast (deg)
     - 76.1
     - 75.9
   * - Common-mode margin, fast (deg)
     - 63.2
     - 62.3
   * - Common-mode margin, fast, over samples (deg)
     - 60.3
     - 60.0
   * - Common-mode margin, slow (deg)
     - 70.1
     - 69.5
   * - HD3, fast (dBc)
     - -51.7
     - -51.7
   * - HD3, slow, 20 kHz and 100 kHz (dBc)
     - -48.1, -47.3
     - -48.1, -47.3
   * - Start-up (us)
     - 2.1
     - 2.1
   * - Model bandwidth error (%)
     - 7.6
     - 7.6
   * - Common-mode rejection, slow, low gain, over samples (dB)
     - 45.7
     - 48.5

The rows over samples draw their mismatch from the extracted devices, whose
order changes with the layout, so those figures move with any redrawing
(the low-gain rejection by about 3 dB here) without a change in the circuit.

Simulation time
---------------

CI is held to 150 core-minutes of processor time (user plus system time of
``.ci/run``), so that a machine with two cores still finishes within two
hours. With all three blocks drawn, ``signoff run signoff/coopif.toml``
alone took 221 core-minutes (36 min on eight cores). Its simulations, timed
run by run on the loaded machine, added up to 191 min for the specification
check and 51 min for the planted faults' reruns. Two changes brought it
down, with every row, corner, sample and fault kept:

- ngspice factored the extracted netlists with Sparse 1.3, and with the
  blocks' coupling capacitance the factoring took more than half of every
  transient (19 of 35 s in the op testbench at tt). The models configuration
  and those of the bias block and the feedback network now ask for KLU,
  which takes the same time points to the same figures three times faster:
  HD3 -67.44 dBc, the function testbench's gain error
  0.0647 dB and the start-up times to 0.01 ns at tt, the op testbench's
  common mode to 0.01 mV, and every rejection figure of one tt sample to
  0.0002 dB. The noise testbench and the model's core runs keep Sparse,
  since KLU breaks ``.noise``, so the core's and the whole amplifier's
  configurations, which run the noise testbench alone, do not ask for KLU.
  Nor does the schematic configuration, because KLU cannot add the matrix
  element that a node set on the schematic's nets needs and stops the run.
- The start value of the output-bias mirror's node o_f was its fast-range
  level in both ranges, but the slow range holds o_f at vss. Newton's method
  then failed and dynamic gmin stepping took about 5 s of each slow-range
  operating point, twelve of them in every rejection run. With o_f starting
  at vss in the slow range, Newton converges from the start values at every
  corner in both ranges and gains, except the slow range in low gain at
  ff_hot, which takes gmin stepping.

The specification check's simulations took 5484 s against 11454 s before
(sum of the runs' times in the same configuration, on the netlists before
the input NMOS stacks), and the faults' reruns fell in proportion. On the
stacks, ``.ci/run`` on a clean clone spent 95 core-minutes (20 min on eight
cores) on the layouts, the model, the tests and ``signoff run
signoff/coopif.toml`` with its faults, and the five other configurations
take about 6 core-minutes more (run one by one). The largest shares left are
the hd3 and op testbenches (860 s each over their 21 and 53 runs), the model
testbench (600 s) and the planted range-switch fault's model runs (831 s).

Failures met here:

- Under KLU the low-gain supply row in the fast range at ss_cold read
  +4.7 nA against -0.8 nA under Sparse on the same netlist, and with the
  input NMOS stacks the two solvers swapped (Sparse +4.6 nA, KLU -0.85 nA).
  Every node but o1 agrees within 0.3 uV between the two solutions, and o1
  differs by 5.6 uV, which moves the output stages' current by 5.6 nA.
  Tighter tolerances do not bring them together: reltol of 1e-7 leaves both
  figures where they were, and a vntol of 1e-8 does not converge. At
  ss_cold low gain changes only leakage currents (0.16 uA less than full gain
  at ff_hot, far less when cold), so the row's figure there is below what
  the operating point resolves, about 6 nA. The row stays as it is and is
  met in the sign-off run, and a measurement that resolves it is on the
  pending list.
- The schematic configuration stopped every headroom run under KLU with
  "KLU mode cannot create a new element" for a node set. It keeps Sparse
  (about 30 core-seconds).

Schematic and extracted core
----------------------------

Each figure is the worst over the five corners from ``signoff run
signoff/coopif.toml``, first on the schematic with estimated wire loads in
the core (before the core's layout key was added), then on the extracted
core with the bias block and the feedback network as schematic. Both runs
predate the CMFB's scaling with the range. The present figures are in the
README and the datasheet.

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted core
   * - Gain, fast (dB)
     - 19.83 to 20.18
     - 19.83 to 20.18
   * - Gain, slow (dB)
     - 19.69 to 20.06
     - 19.69 to 20.06
   * - bw_fast (MHz)
     - 3.24 to 6.30
     - 3.24 to 6.34
   * - bw_fast, 16 samples at ss_hot (MHz)
     - 3.14 to 3.31
     - 3.07 to 3.36
   * - bw_slow (kHz)
     - 400 to 728
     - 398 to 727
   * - Noise at 1 MHz, fast (nV/rtHz)
     - 13.87
     - 13.87
   * - Differential margin, fast / slow (deg)
     - 80.3 / 105.7
     - 78.7 / 104.8
   * - Common-mode margin, fast / slow (deg)
     - 62.8 / 86.8
     - 62.4 / 85.3
   * - HD3 (dBc)
     - -52.9
     - -52.7
   * - HD3, 16 samples (dBc)
     - -66.0
     - -65.9
   * - Whole circuit, gain error (dB)
     - 0.33
     - 0.33
   * - Start-up (us)
     - 5.1
     - 5.1

The extracted core moves little, because its own wiring (1.68 pF in all) is
small next to the compensation and load capacitors, and it replaces the
estimated loads that the schematic carried. The bias block and the feedback
network keep estimated loads on the nets to the core's pins, sized from the
pin positions at about 0.1 fF/um.

Hold switches on the slow-range capacitors
------------------------------------------

In the fast range the inner plate of each slow-range capacitor used to float
behind its open switch, at whatever level leakage gave it. A small NMOS
(1/0.5 um, gate on fast_h) now shorts each capacitor in the fast range. Both
plates then sit at the output's level, which is the voltage the capacitor
carries in the slow range as well, because the input common mode equals the
output common mode and the differential DC is only the offset. A change of
range therefore moves no charge onto the amplifier's inputs. The range
testbench shows differential kicks under 3 mV at every corner (``signoff run
signoff/coopif.toml``, extracted core). The switches cost a few fF on each
output and add nothing in the slow range, where they are off.

The planted range-switch fault swaps fast_h and fast_l on these switches and
on the series switches, so the fast range runs with the slow capacitors in
(0.93 MHz bandwidth at tt) and the slow range without them (1.05 MHz).

Slow range at a lower current
-----------------------------

The slow range serves a 100 kHz IF, yet it first kept the CMFB of the fast
range. The error pair now runs at 5 uA instead of 20 uA and its offset on x
at 1.45 uA instead of 4.4 uA. In the bias block a quarter of the pair's
source (10 um of 40 um) stays on, and the other three quarters sit behind a
PMOS drain switch. The slow offset is a device of its own behind its own
switch. Twelve of the thirty tail fingers now follow the tail diode in both
ranges (eight to one against the diode's 15 um), and the other eighteen join
them in the fast range, so the fast range keeps 20:1. In the slow range the
tail diode carries about 1 uA and the tail stays near 8 uA. The fast range
draws the same currents within 0.15%. Its common-mode margin rose at ss_cold
(72.3 to 85.0 degrees, loop testbench on the extracted core), because the
range switch now parks 180 um of tail gate instead of 270 um.

The output common mode, both loops, the recovery sinks' idle current, start-up
and the range change hold at every corner and over their samples (``signoff
run signoff/coopif.toml``, extracted core). The slow range's worst start-up is
now the supply ramp at ss_cold, because the high-state sinks are a quarter as
strong and wait for the output PMOS gate to relax through its bias resistor.
It took 4.6 us through 470 kohm of rhigh and takes 2.0 us through the
240 kohm of rppd used now.

Design failures
~~~~~~~~~~~~~~~

- The offset current was first cut from the fast device in 3 um fingers. A
  3 um finger carries about 6% more per um than the 9 um one, which moved
  the fast range's Vocm by 3 mV. The slow offset is now a device of its own.
- The first switches cut the mirror gates rather than the drains. The fast
  range kept its DC exactly, but about 39 um2 of switched gate charge-shared
  onto pb when the range changed, and at ss_cold the outputs latched high
  for 5 us on the change to the fast range. Drain switches fixed it.
- Offset switches with 0.13 um channels let the supply ramp latch the outputs
  high (3 us at ff_cold in the slow range). The switches are now 0.5 and
  1 um long.
- With the slow range's start values left at those of the fast range, one
  ss_hot sample of the ac testbench reached its operating point only by the
  transient fallback. The slow range now has start values of its own (see
  ``benches/operating_point.inc``).
- With the output PMOS gate's bias resistor on rppd, the slow range's
  operating point at ss_cold in the ac and noise testbenches was reached only
  by the transient fallback. From start values of 0.55 to 0.61 V on vb_out
  and the PMOS gates, Newton and every stepping failed there. From 0.62 V
  they converge, and no run or sample uses the fallback (``signoff run
  signoff/coopif.toml``). The outcome does not follow the start value
  smoothly (0.64 V converges, 0.66 V does not), so a change to the output
  stage must be followed by a look for "Transient op" in the run logs.

The output stage in the slow range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output stages take 55 of the slow range's 84 uA, and they are class A
below the 200 kHz coupling corner of the output PMOS gate. The 50 kohm load
draws up to 8.5 uA a side at ss_cold and 0.8 Vppd needs about 11 uA of peak
current a side, so a class-A stage cannot go much under 18 uA a side. The
slow range therefore needs a class-AB stage that works down to its lowest
frequency. Four attempts were made, each run on the schematic in a scratch
copy of the netlists (``signoff sim`` with the ac, loop, current, op,
startup and slow-range HD3 testbenches, and every other testbench for the
fourth). The first three missed a row. The fourth meets the stretch row on
the schematic and waits to be drawn.

1. A translinear class-AB control on each output, in the slow range only: a
   PMOS source of 0.5 uA into the output PMOS gate, and an NMOS and a PMOS
   from that gate to o1 whose gates sit on two diode stacks in the bias
   block, with the 400 kohm bias resistor cut. The output PMOS rested near
   10 uA and the NMOS near 3 uA, for 67 uA at tt with the CMFB still at its
   fast currents. HD3 at 100 kHz was -34.8 dBc at tt and -27.8 dBc at
   ss_cold. The thirteen Miller units load o1 like grounded capacitors for the
   differential signal, and with the output stage's smaller gm the slow loop
   gain at 300 kHz fell from about 3 to 1.5 (loop testbench, tt), so the
   weak-inversion stage's third harmonic was hardly suppressed.
2. The same, with the Miller groups cut to two and one units in the slow
   range (the one-unit difference kept) and the CMFB at a quarter. HD3 at
   100 kHz was -53.5 dBc at tt and the slow range drew 48.4 uA, but the
   common-mode loop had 2.8 degrees of margin at tt and none at ff_hot.
   Three units of common-mode compensation against the scaled CMFB, whose
   internal poles also fell with its currents, put the crossover at 7 MHz.
3. The CMFB at half its current with a 4:1 tail (half of the tail diode
   switched out, which moved its pole up), and 40 um of rppd in series with
   the two and one units that stay. The common-mode margin was 59 to 80
   degrees at the five corners, HD3 at 100 kHz -44.1 dBc at ss_cold and
   -48.4 to -55.6 dBc elsewhere, and the slow range drew 52.6 uA at tt. But
   released from power-down with its outputs held high at ss_cold, the slow
   range stayed latched high. With o1 at vss the control's PMOS clamps the
   output PMOS gate, and at ss_cold the clamp kept the output PMOS on
   harder than the weaker high-state sinks could pull down. A pull-up on the
   output PMOS gate from the high-state path freed the held-high case at
   ss_cold, but the held-low and ramp cases there then ended high, and the
   fast range's start-up ended in a false state at tt.

4. The third attempt's stage with the start-up and current changes of the
   plan, and a few of its own, run on the schematic. The slow range drew
   48.68 uA at tt, and every row we could run on the schematic was met at
   the five corners and over its samples, in both ranges and both gains.
   It is not yet in the netlists, because the drawn core must change with
   it, and the model's rows were not run.

   - Control: in the slow range a PMOS source feeds each output PMOS gate,
     an NMOS (gate vbn) and a PMOS (gate vbp) join that gate to o1, and the
     gate's bias resistor is cut from vb_out by a transmission gate. vbn and
     vbp sit on replica stacks in the CMFB, so no new net runs to the bias
     block. The sources are two 2/20 um devices a side in strong inversion
     on a diode of their own, because their current leaves through o1: as a
     2.4/0.3 um mirror they unbalanced the slow input pair and the low-gain
     common-mode rejection fell to 28.3 dB.
   - Start-up: a mirror of the high-state recovery path, at four times its
     diode, pulls vbn down, so the control's NMOS lets go of the PMOS gate
     while the outputs are high. A 32 um MIM square on vbn holds the release
     about 2 us, since without it one ss_cold sample swung between the
     states for the whole run. Held high at ss_cold the slow range settled
     in 2.39 us, and in 3.15 us in the worst of 16 samples.
   - Output NMOS: a separate 8/0.13 um device serves the slow range. With
     the fast range's 8/0.5 um device at class-AB current, o1 fell until the
     input NMOS left saturation at ff_hot.
   - Current: the replica runs at a quarter (a 2.5 um source and a 1/4 um
     NMOS switched in; a 0.5/2 um one strayed by 11 mV with the corner), the
     output-bias diode carries only the PMOS stack's 0.88 uA, and the CMFB
     stays at a quarter with a 4:1 tail (half of the tail diode added in the
     slow range). Half current with 8:1, as in the plan's budget, gave
     38 degrees of common-mode margin at tt for 49.7 uA; a quarter with 4:1
     gives 71 to 77 degrees, and 66 over the ff_hot samples.
   - Compensation: two direct and two cross Miller units in the slow range,
     behind 40 um more rppd, which lifts the slow loop gain at 300 kHz to
     4.9 to 9.4 (2.4 at tt before). HD3 at 100 kHz at ss_cold came from the
     stacks' current and the ratio of the control devices: -48.4 dBc there
     and -47.7 dBc at ss_hot, the two corners pulling the ratio opposite
     ways.

   Slow-range figures of the fourth attempt on the schematic:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
        - ff_hot
      * - Supply current (uA)
        - 48.68
        - 41.79
        - 45.74
        - 54.46
        - 58.61
      * - Common-mode margin (deg)
        - 74.7
        - 75.9
        - 76.6
        - 72.6
        - 71.0
      * - HD3 at 20 kHz (dBc)
        - -63.5
        - -60.3
        - -70.3
        - -64.2
        - -63.4
      * - HD3 at 100 kHz (dBc)
        - -49.1
        - -48.4
        - -47.7
        - -51.8
        - -52.1
      * - Start-up, held low, held high, ramp (us)
        - 2.86, 0.41, 2.30
        - 5.47, 2.39, 5.97
        - 4.18, 0.41, 4.25
        - 2.52, 0.41, 1.40
        - 2.52, 0.76, 0
      * - Band edge (kHz)
        - 761
        - 767
        - 629
        - 958
        - 874

   Where the 48.68 uA goes at tt: 5.00 reference, 2.45 bias (master, bleed,
   output-bias diode), 1.26 replica, 6.35 CMFB, 8.43 tail and its diodes,
   and 25.18 in the output stages (two output PMOS at 11.55, the control
   sources and the stacks). Against the plan's budget of 48 uA the output
   stages take 8 uA more and the CMFB 6 uA less. The weak points are the
   slow range's common-mode rejection in low gain (43.6 dB in the worst of
   16 samples at tt, and 38.9 dB in one sample of an earlier variant with
   other draws), the slow band edge at ff_cold (958 kHz against 1000 kHz),
   and the fast range, whose crossovers moved by 1 to 3.5% through the new
   series switches (78.3 against 78.7 degrees of common-mode margin at tt).
   The planted coupling-resistor fault no longer fails the slow HD3 row,
   since the resistor is cut in the slow range; it fails the fast HD3 row
   instead (-29.2 dBc at ss_cold).

   These figures come from ``signoff sim`` with the ac, op, loop, current,
   startup, range, agc_step, hd3, hd3_low, hd3_slow, noise, function and
   rejection testbenches on a copy of the models configuration whose core
   is the schematic flattened to the extracted core's net names, with the
   Sparse solver. The testbenches' start values name the extracted core's
   nets, and KLU refuses start values on the schematic's resistor-chain
   nodes, so ``--schematic`` alone cannot run them.

The class-A stage with the scaled CMFB, 83.5 uA at tt, is still the one in
the netlists and the drawn core, and the stretch row stays missed until the
fourth attempt is drawn and holds every row on the extracted blocks.

The output PMOS gate's coupling corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slow-range HD3 rows (0.8 Vppd at 20 kHz and at 100 kHz) first missed at
ss_cold, -32.5 and -44.5 dBc, with the coupling corner at about 150 kHz on
470 kohm of rhigh. The class-A reading of that miss was only half right. At
20 kHz the PMOS gate still follows o1 by about a tenth, and that part of the
PMOS current leads the load current by nearly 90 degrees, so the output NMOS
must cancel it as well as carry the load. At ss_cold the PMOS current swung
from 11 to 28 uA and the NMOS current fell to 27 nA on each cycle (the
hd3_slow testbench's transient on the schematic, device currents saved).

A sweep of the bias resistor (``signoff sim signoff/coopif.toml hd3_slow
--schematic`` at the five corners) showed the two tones pulling opposite
ways:

- 40 kohm, which holds the PMOS current fixed across the slow band, met
  20 kHz at every corner (-48.9 dBc worst) but gave -41.0 dBc at 100 kHz at
  ff_hot, where the class-A stage has too little current for the tone.
- Longer rhigh resistors made 20 kHz worse at ss_cold. At 1.6 Mohm (a corner
  near 50 kHz) the gate had not settled by the end of the testbench.
- 60 to 72 um of rhigh (about 190 to 230 kohm at tt) met both tones, by at
  most 1.5 dB. rhigh spreads 2.1:1 from ss_cold to ff_hot (316 against
  149 kohm for 70 um), and ss_cold wants the corner high while ff_hot wants
  it low.
- rppd spreads 1.2:1 (39 against 32 kohm for 70 um at 0.5 um). 468 um of it,
  about 240 kohm and a corner near 330 kHz at tt, keeps the corner in the
  window at every corner.

On the extracted core the slow-range HD3 became -50.0 dBc at 20 kHz
(ss_cold) and -48.9 dBc at 100 kHz (ff_hot), before the low gain was added,
and at least -48.0 dBc at the crossings (``make crossed``). The fast range's HD3 moved by 0.2 dB, the
slow band edge fell from 387 to 329 kHz at ss_hot, the worst start-up fell
from 4.9 to 2.0 us, and the model's fast bandwidth error rose from 4.8 to
7.2% at ss_hot (``signoff run signoff/coopif.toml``). The resistor is drawn
as thirteen 36 um segments under Ccp. The planted fault
fault_coupling_resistor draws and netlists it in rhigh at the same length,
about six times the resistance, and the 20 kHz row then fails at every
corner (-13.2 dBc at ss_cold).

Low gain for an AGC step
------------------------

The low gain raises the input resistance and leaves the feedback network and
the outputs alone. Each input resistor gets a series section of 3.5 units
(10.15 kohm, three units and a pair in parallel) on its amplifier side, which
an 80/0.13 um NMOS shorts in full gain. A pad of 1.5 units a side, with a
10/0.13 um NMOS at its middle, joins gp and gn in low gain. Each core input
then sees 13.55 kohm in parallel with 4.35 kohm, 3.3 kohm against 3.4 kohm in
full gain, so the noise gain, both loops and both bands move by a few
percent at most. The full-gain switch's channel rests at Vocm. At 40 um it
had 160 ohm at ss_cold, so it is 80 um (80 ohm at ss_cold, 20 ohm at tt),
and the input resistor is drawn 2.85 kohm instead of 2.9 kohm to take up
about its typical resistance. The gain control is a NAND of agc and pd_l,
so power-down holds full gain.

On the extracted core, with the bias block and the network on the schematic
(``signoff run signoff/coopif.toml``), low gain gives 7.91 to 8.08 dB in the
fast range and 7.85 to 8.06 dB in the slow range, band edges of 3.23 to
6.10 MHz and 328 to 640 kHz, phase margins of at least 78.8 deg
(differential) and 64.4 deg (common mode), HD3 of -51.3 dBc at ff_hot and
58.2 nV/rtHz at 1 MHz at ss_hot. A step to low gain and back under a
0.8 Vppd tone settles to 1% within 0.28 us (fast) and 4.21 us (slow), with
kicks of at most 26.1 mV and the output common mode between 0.315 and
0.472 V. The model's low-gain fast band is within 7.6% of the transistors'.
Over the 16 samples at tt the slow range's common-mode rejection is at
least 42.8 dB in low gain and 53.1 dB in full gain. Low gain draws less
supply current than full gain at every corner, but at ss_cold (fast range,
0.9 nA) and ss_hot (slow range, 0.07 nA) only by leakage currents. Every
full-gain row stays met.

Design failures
~~~~~~~~~~~~~~~

- With the gain switches driven straight from the NAND, the step to low gain
  pulled the output common mode down to 0.291 V at ff_hot (window 0.30 V)
  for about 10 ns, from the full-gain switches' channel charge. A slow
  pull-down on agc_l fixed it, and a slow pull-up as well made the step to
  full gain show kicks of 67 to 70 mV at ss_cold and ss_hot, so only the fall
  is slow. agc_l then fell in 63 to 124 ns (90 to 10%, over the corners),
  and the common mode kept 0.315 V at ff_hot. With the resistor pull-down
  below it falls in 101 to 214 ns, and the common mode keeps 0.315 V.
- That pull-down was first the NAND's own stack of two 12 um NMOS. The slow
  range's transient in the gain-step testbench then took 530 s at ss_hot
  against 25 s at the other corners, with few time points. A third stage
  whose single NMOS is 24 um long gives the same edge at 25 to 45 s.
- The supply current in low gain was first read from the transient of the
  current testbench, 10 us after each change. It came out 0.49 uA above full
  gain at ss_cold, while the operating points differ by -0.36 uA there. The
  rows then read ``@vdd[i]`` after each ac sweep of the ac testbench, which
  is not the operating point's current but the supply's small-signal current
  at the sweep's last frequency (0.30 uA against 184.87 uA in the fast range
  at ss_hot), so the figures compared two small-signal currents.
- Read from separate operating points instead, the two gains' currents came
  one from Newton's method and one from ngspice's transient fallback in the
  slow range at ss_hot, and those two methods land 4.4 nA apart at the same
  point (78.1761 and 78.1805 uA in full gain), more than the whole
  difference between the gains. Fix: after each range's full-gain sweep the
  testbench sweeps the agc level from -vdd/8 to vdd in eighths, and the row
  takes the points at 0 and vdd, both from Newton's method continued from
  the point before.
- Read that way, low gain still drew more than full gain in the slow range:
  1.1 nA at ss_hot. A supply split off the gain-control PMOS showed the
  cause: the 0.5/24 um pull-down on agc_l holds its 12 um2 gate at vdd in low
  gain, and its gate current was about 1.2 nA there. A narrow pull-down with
  the same edge (0.2/10.6 um) still left 0.2 nA, and a 0.15/8 um one stopped
  the gain-step testbench at ss_hot with a time step too small. Fix: a
  minimum NMOS behind 100 um of rhigh sets the edge (agc_l falls in 101 to
  214 ns over the corners, 67 to 124 ns before), and its gate leaks next to
  nothing.
- The operating point's transient fallback runs 10 us by default. In the slow
  range at ss_hot that left the point unsettled: 75.77 uA of supply current
  against 78.18 uA from a fallback of 50 us or longer. Fix: the models
  configuration sets the fallback to 50 us (``optran`` in its ``[spice]``
  init).
- The slow range's common-mode rejection in low gain was 37.8 dB in one of
  16 samples at tt. In the slow range the always-on NMOS of each side alone
  takes the input common mode, with its sources at vss, so its mismatch turns
  common mode into a differential current; the pad holds the noise gain, so
  that error stays while the signal gain falls by 12 dB. In that sample the
  figure was 42.2 dB with ideal resistors and 66.6 dB with ideal transistors.
  Fix: a larger always-on device. At 4/4 um (two 2 um fingers, four times a
  unit's area at its W/L) the same sample gave 44.4 dB, but the 4 um channel
  conducts 20% more than a 2 um one at the same Vgs, which raised the slow
  range's current by 2.2 uA and its band at ss_hot from 329 to 382 kHz. It
  was then 3.4/4 um (3.4 times a unit's area), which carries a unit's current
  within 5% at tt and ss_hot. With the blocks drawn that gave 38.9 dB, and
  it is now a stack of two 6.8/4 um devices (The drawn feedback network and
  bias block).
- The feedback network's new nodes started at 0 V, and the slow range's
  operating point at ss_hot was then reached only by the transient fallback
  in the ac, noise and loop testbenches. Start values for those nodes and
  for the range and gain lines cleared it in the loop testbench, but the ac
  testbench at ss_hot (and one of its ss_hot samples) and the noise
  testbench at ss_hot still use the fallback, and a change of the slow
  range's start value for vb_out moved the failures between samples without
  removing them (0.591, 0.62 and 0.64 V tried over five samples at ss_cold
  and ss_hot). Their figures agree with the neighbouring corners and
  samples. After the later changes below, four ss_hot samples of the ac
  testbench and the loop testbench's slow range in low gain at tt take the
  fallback, which now runs 50 us.
- A low-gain pass in the HD3 testbench ran over its 16 mismatch samples too,
  for 2100 s of simulation that no row reads. Low-gain HD3 is now a
  testbench of its own.
- With the low-gain passes, ``signoff run signoff/coopif.toml`` took 23 min
  on eight cores, about 7900 s of simulation. The transient testbenches now
  take larger largest steps: op 200 ns (was 50), hd3 and hd3_low 10 ns (5),
  function, startup and range 50 ns (20). All but range were run both ways
  at one corner first: HD3 -67.795 and -67.771 dBc at tt, -52.131 and
  -52.114 dBc at ff_hot; the function testbench's gain error 0.086825 and
  0.086846 dB at ss_hot; start-up 1.3890 and 1.3911 us at ss_hot; the op
  testbench's common mode equal to 0.01 mV at tt. The range testbench was
  only set against the sign-off run before it (0.047 and 0.043 us to settle
  into the fast range at ss_hot, with the input NMOS changed in between).
  The configuration then ran in 12 min.

Common mode through a change of range
-------------------------------------

The review found the output common mode at 0.295 V at ff_hot on the change
to the fast range with a tone running, under the 0.30 V that the gain steps
hold. The range-step testbench (``benches/range_step.sp``) reproduces it:
a 0.4 Vppd tone at 200 kHz, the change to the slow range at 12.5 us and back
at 32.5 us, each on a zero crossing of the source, and the least and
greatest common mode from 5 us before each change to the next change or
the end, held to the same 0.30 to 0.54 V. Before the fix, edges moved to the
tone's positive or negative peaks gave the same extremes within 1.2 mV at
ff_hot. The kick is over within about 100 ns, over which a 20 kHz tone
stands still at a level that the 200 kHz peaks already cover, so the
testbench has no slow tone.

With each group of range switches given its own ideal gate drive at ff_hot,
the slow-range capacitor switches (XSs_p and XSs_n, 20/1 um, gate fast_l)
alone took the common mode to 0.289 V as they turned off, from their channel
charge on the floating input common mode. The input NMOS switches (XMsw,
fast_h) turning on took 4 mV more. On the change to the slow range the same
switches turning on lift the common mode by 36 mV, and the dip some 70 ns
later comes from the tail and CMFB currents changing, not from switch charge.

Fix: fast_l's inverter pulls down and up through 30 um of rhigh on minimum
devices (XMi1n 0.15/0.13 um on XRi1n, XMi1p 0.15/0.13 um on XRi1p), so
fast_l falls in 52 to 85 ns and rises in 76 to 114 ns over the corners
(10 to 90%), where it took a few ns. fast_h still follows fast_l through
its own fast inverter. On the schematic (``signoff sim signoff/coopif.toml
range_step --corner ... --schematic``):

.. list-table::
   :header-rows: 1

   * - Corner
     - To the fast range, before (V)
     - To the fast range, after (V)
     - To the slow range, before (V)
     - To the slow range, after (V)
   * - tt
     - 0.352 to 0.426
     - 0.373 to 0.447
     - 0.368 to 0.401
     - 0.371 to 0.385
   * - ss_cold
     - 0.408 to 0.468
     - 0.419 to 0.486
     - 0.417 to 0.438
     - 0.420 to 0.435
   * - ss_hot
     - 0.380 to 0.444
     - 0.393 to 0.461
     - 0.390 to 0.416
     - 0.391 to 0.405
   * - ff_cold
     - 0.321 to 0.402
     - 0.350 to 0.428
     - 0.344 to 0.384
     - 0.353 to 0.371
   * - ff_hot
     - 0.292 to 0.380
     - 0.323 to 0.404
     - 0.314 to 0.362
     - 0.325 to 0.346

With the drawn core and feedback network and the bias block on the
schematic, the changes keep 0.323 V (ff_hot) to 0.498 V (ss_cold); with all
three drawn, before the fix, the change to the fast range fell to
0.297 V at ff_hot. Over 16 samples the extremes are 0.312 V at ff_hot and
0.508 V at ss_cold, and at the thirteen crossings 0.323 V (ff_hot_lv) and
0.494 V (ss_cold_hv), all on the schematic. The function testbench's figures
and the supply currents are unchanged, the gain-step testbench's move by
under 1.3 mV and 1%, and the range testbench's settling into the fast range
grows from 0.034 to 0.044 us to 0.075 to 0.164 us.

Design failures
~~~~~~~~~~~~~~~

- Only the fall slowed, through 100 um of rhigh as on agc_l: at ss_cold the
  outputs latched high for 1.5 us on the change to the fast range (1.03 V).
  fast_h rises only when fast_l reaches its inverter's threshold, below the
  tail switch's (XSt, gate fast_l), so both tail switches conduct in between
  and pull vtail towards vdd. A longer resistor gains little at the floor
  and loses at the top: 10, 30, 50 and 70 um gave a least common mode of
  0.316, 0.323, 0.324 and 0.325 V at ff_hot and a greatest of 0.480, 0.486,
  0.501 and 0.511 V at ss_cold. A 4 um PMOS in
  fast_h's inverter, to raise its threshold, moved neither by more than
  1 mV and left the latch at 100 um.
- fast_h from a buffer of its own on fast, so that the parking switch XSp
  opens before XSt closes, latched the outputs high at ss_cold with 30 um as
  well: the input NMOS switches then join before the tail's switched
  fingers.
- With the rise left fast, as agc_l's is, the change to the slow range kept
  only 0.314 V at ff_hot. The slow rise lifts it to 0.325 V and moves the
  change to the fast range by less than 1 mV.

Operating points without the transient fallback
------------------------------------------------

The review found six runs of a sign-off whose operating point came from
ngspice's transient fallback: the ac testbench at four ss_hot samples, the
loop testbench at ff_cold and at one ff_hot sample, and the model
testbench's core runs. Run again by hand, each of those decks reached the
same operating point by Newton's method when its ``op`` stood alone. The
failures were all at the first point of a DC sweep. That point does not start
from the testbench's node values, and from a cold start gmin and source
stepping failed on the feedback network's nodes (a singular matrix at
``xfb.fp1``).

- The ac testbench swept the agc level from -vdd/8 to vdd after each range's
  full-gain sweep, to read the supply current in both gains. In the slow
  range at ss_cold the sweep's first point needed the fallback, and so did
  one of the 16 samples at ss_hot. It now reads each range's and each
  gain's supply current from an ``op`` of its own after the ac sweep, which
  starts from the node values. Both low-gain rows give the same figures as
  the sweep did at the corners where the sweep converged (-0.84 and -0.11 nA
  at ss_cold), and no run or sample takes the fallback.
- The model testbench's swing sweeps ran from -65 or -260 mV to the same
  positive value. In low gain at ss_hot the first point, with the outputs
  driven to a clipped state, took the fallback. Each swing now runs out from
  zero in two halves, and the cubic term is fitted over both. The model's
  rows read as before (7.62% worst, ss_hot).
- A second sweep moved ngspice's names for the noise plots, so the model
  testbench takes the spectrum with ``setplot previous`` instead of a
  numbered name.

The loop testbench's earlier fallbacks came at samples whose draws moved
with the layout, and no log of a row's run in any of the six configurations
holds "Transient op" now (``signoff run`` of each). One run of a planted
fault still takes the fallback: the range-switch fault's model testbench at
ss_hot, for the fast range in low gain. With the switches' polarity swapped,
Newton's method, gmin and source stepping all fail from the testbench's node
values there (more iterations or steps did not help), and the model's row
fails as the fault needs, so the fault is caught. It is on the pending list.

Common mode after release from power-down
-----------------------------------------

Released from power-down with its outputs free, the amplifier's output
common mode rises for about 1.5 us, overshoots to about 0.52 V and rings at
5 to 6 MHz for about 1 us before it settles (fast range, every corner). We
traced it with the internal nodes and the sink currents saved through the
release, at tt and ff_hot on the schematic. While the outputs rise, the
sense side of the CMFB error pair takes its whole current, so node x sits at
vss, vtail at vdd and the tail is off. When the sense node comes within
about 40 mV of the replica, the tail goes from nothing to 235 uA in 100 ns,
three times its settled 81 uA. o1 jumps from 0.02 to 0.24 V while the output
NMOS is still off, and the 13 common-mode Miller units carry that jump onto
the outputs.

Each swing after that switches the error pair fully, and the tail swings
between 1.6 and 315 uA. At low tail current the common-mode loop has little
margin (78.7 degrees at 81 uA, 55.7 at 28 uA and 29.1 at 7.5 uA, at tt, with
the tail held low by an offset on the sense input), and at 7.5 uA its
crossover is 5.9 MHz, the ringing frequency. So the ringing is the common-mode
loop in large signal, through the low-current part of each swing. The
recovery sinks are not its cause: with all four sink gates tied to vss the
peak is 0.526 V at tt and the settling no sooner, and with them in place the
high-state sinks trim the first peak (0.547 V without them).

Damping it needs the CMFB's large-signal drive of the tail bounded near its
operating level in both directions, so that recovery from the high latched
state rests on the high-state sinks alone. That is a change of the CMFB
currents and recovery paths with every start-up, range and loop row run
again, and it is not made. The smaller changes tried, at tt (0.522 V before):

.. list-table::
   :header-rows: 1

   * - Change
     - Outcome
   * - 1 pF on hi and lo (slower sinks)
     - 0.548 V, worse
   * - A floor of 0.5, 1 or 2 uA on the tail diode
     - 0.526, 0.507 or 0.472 V, still ringing, and Vocm 6, 11 or 21 mV lower
   * - 0.3 pF on vtail, or 10 pF on vb_out
     - 0.517 and 0.525 V
   * - Tail diode doubled, with the gain from x to the tail kept
     - 0.527 V
   * - Tail mirror at 10:1
     - no ringing (0.455 V), but with the offset set for tt the outputs drift
       into the high latched state at tt, ss_cold and ss_hot, because the
       CMFB's upward reach is halved
   * - High-state sinks at 10/0.5 um
     - peaks 14 to 22 mV lower, but start-up from the latched states two to
       three times slower (4.40 against 2.09 us, ss_cold, slow range ramp)

The release testbench (``benches/release.sp``) holds the peak under the
window's 0.54 V top and the settled common mode over its 0.30 V floor in
each range at every corner, and over 16 samples at ss_cold. Its third case
releases the slow range with its outputs held high, the start-up case in
which the third class-AB attempt latched, over the same samples. The peak
keeps little margin: on the schematic 0.525 V at tt and 0.537 V in the worst
of the 16 samples at ss_cold, and 16 samples at tt or ss_hot, which no row
runs, reach 0.5395 V. On the drawn blocks the sign-off run gives 0.527 V at
ss_hot and 0.534 V over the samples at ss_cold.

Design failures
~~~~~~~~~~~~~~~

- The start-up testbench read the replica only by its extracted name
  (``xdut.xcore.xcm_vrep``), so it could not run on the schematic. It now
  saves both names and its measure code reads whichever was written.

The model
---------

The Verilog-A model takes every parameter from block runs at the corner it
serves (the model testbench, ``python3 -m measure model``). The core is run
inside the real loop with a zero-volt source in series with each core input,
so the ratio of the differential output to the voltage across the core's
inputs is the core's gain with its real loads, and the current in those
sources is its input admittance.

Design failures in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt below is the model's fast-range bandwidth against the
transistors, from ``signoff sim signoff/coopif.toml model`` on the extracted
core.

- A two-pole fit over the whole sweep (1 kHz to 20 MHz) put the model 15.6%
  high at tt. The fast-range gain is no two-pole response. Its phase dips to
  -102 deg near 2 MHz and climbs back to -70 deg at 10 MHz, a pole and zero
  pair of the compensation network (Cc with Rz, Cx with Rx).
- A fit over a band about the loop's crossover, with the core's input
  capacitance added as a plain capacitor, was 31.8% high at tt, and 18.6%
  with a series R and C, which also carries the input's conductance. The
  core's inputs load each side with about 2 pF (the input pairs' Cgs and
  Miller capacitance), which peaks the closed loop by 0.4 dB near 1.7 MHz, so
  the band edge depends on the gain's phase well below the crossover. With the
  measured gain in place of the fit, the series R and C fitted at the
  crossover reproduced the transistor bandwidth within 1%.
- Two poles fitted with each frequency weighted by 1/|1 + T|, the closed
  loop's sensitivity to the open-loop gain, met at four corners but was 13.4%
  high at ss_cold, and moved by up to 20% with the top of the fit band.
- Two poles and a zero with the same weight, up to three times the crossover,
  and the best of a fixed grid of starting points: 0.5 to 4.8% at the five
  corners, with the slow range within 3.5%. The zero is the compensation's.

The model testbench first ran both ranges' noise in one loop and wrote the
plot noise1 each time, so the slow range's file held the fast range's
spectrum (13.5 against 23.3 nV/rtHz at 100 kHz, tt). Each noise run adds two
plots, so the slow range's spectrum is now taken from noise3, and the model
gives 23.6 nV/rtHz there.

The cubic term was first placed at the output, after the poles, and gave HD3
11 to 19 dB worse than the transistors at 500 kHz, because there it is
suppressed only by the loop gain at the tone. The DC swing sweep measures the
extra core input that the swing needs, and used that way (a cubic term of
the output added at the core's input) the model is within 3 dB of the hd3
testbench at every corner.

With the always-on input NMOS as a stack, the slow range's core has more DC
gain (515 against 385 at ss_hot) and its first pole fell to 9.9 kHz, which
the fit refused as too near the sweep's start at 1 kHz. The core runs now
sweep from 100 Hz.

Crossed corners
---------------

The five locked corners pair slow transistors with the low supply and
high-R, high-C passives, and fast transistors with the high supply and low-R,
low-C passives. ``make crossed`` runs every testbench except rejection (whose
rows are mismatch rows at tt) at thirteen crossings that the locked corners
leave out, listed in ``crossed/corners.toml``:

- ss at 1.32 V and -20 C (ss_cold_hv)
- ss with low-R, low-C passives at -20 and 85 C (ss_cold_bcs, ss_hot_bcs)
- ff at 1.08 V, hot with either passive corner and cold (ff_hot_lv,
  ff_hot_lv_wcs, ff_cold_lv)
- ff at -20 C with high-R, high-C passives (ff_cold_wcs)
- sf and fs cold at 1.08 V, and hot at 1.08 and 1.32 V

The amplifier testbenches run on the three drawn and extracted blocks with
the wires between them (``signoff sim crossed/coopif.toml``, which takes the
models configuration), and the headroom testbench on the schematic
(``signoff sim crossed/coopif_schematic.toml headroom``), with no mismatch.
The same commands run the locked corners beside them, and the common-mode
loop is run again over 16 mismatch samples at its weakest crossing. The run
takes about 30 minutes on eight cores, too long for CI, so its table is kept
here. The table below is from ``make crossed`` on the compacted core.

Not every row holds at the crossings. Three things miss, and the target
ends with an error after writing the table:

- The fast range's common-mode phase margin at ff_cold_wcs is 46.98 deg
  (62.27 deg at ff_cold), and 40.5 deg in the worst of 16 mismatch samples
  there, 6 of them under 45 deg. The earlier table, run with the bias block
  and the feedback network on the schematic, gave 59.8 deg and 50.5 deg. On
  the drawn amplifier before the compaction the same loop runs gave 47.26 deg
  and 35.9 deg (``signoff sim crossed/coopif.toml loop --corner ff_cold_wcs
  --samples 16``), so the fall came with the drawn blocks, not with the
  compaction. Which change took it is not found yet; the crossover there
  lies at 25 to 32 MHz over the samples.
- The model's rows are not measured at the crossings: the model testbench
  stops at ss_cold_bcs on its own check that the feedback network reads the
  same in both ranges, because the low-gain pad reads 8440 ohm in one range
  and 8339 ohm in the other, 1.2% apart against the 1% it allows.
- The low-gain supply rows read +3.9 nA at ss_cold_bcs and +1.0 nA at
  sf_hot_lv, below what the operating point resolves (Simulation time).

Of the rest, these are the margins that shrink most against the locked
corners: the slow-range HD3 is -46.6 dBc at 20 kHz and -46.5 dBc at 100 kHz
at ff_hot_lv (-48.1 and -47.3 dBc at the locked corners); the fast-range HD3
is -49.7 dBc at ff_hot_lv_wcs (-51.7 dBc at ff_hot); the differential margin
is 71.7 deg at ss_hot_bcs (75.9 deg at ff_hot); and the input NMOS keeps
25 mV above vdss in the slow range at ff_hot_lv_wcs (30 mV at ff_hot).

Earlier records of this section, on the earlier tables:

- Before the CMFB was scaled with the range the least fast common-mode
  margin was at ss_cold_bcs, 52.7 deg, and 48.3 deg over its 16 samples. The
  slow range's tail switch now parks 180 um of tail gate behind its
  on-resistance in the fast range instead of 270 um, which lifted the
  tail-diode pole, and ss_cold_bcs then kept 66.8 deg, and 61.5 deg in the
  worst of its 16 samples (run by hand with the same command at
  ss_cold_bcs). The locked corners gained 0.7 to 12.7 deg (loop testbench on
  the extracted core, before and after). With the output PMOS gate's bias
  on rhigh, ff_cold_wcs had 48.1 deg over its samples.
- Each Miller group's zero (4.5 kohm of rppd with its MIM units) sits near
  the crossover and supplies much of the phase. Low-R, low-C passives move it
  about 20% higher while the slow transistors hold the crossover. With both
  zero resistors drawn 20 um long instead of 17 um in a copy of the output
  stage (loop testbench, ``signoff sim crossed/coopif.toml loop
  --schematic``, before the CMFB was scaled), ss_cold_bcs gained 5.5 deg
  (56.3 against 50.7 deg on the schematic), but the common-mode crossover at
  ff_cold_wcs moved from 22 to 30 MHz and its margin fell from 63.2 to
  45.4 deg.

  A zero resistor that tracks the transistors was tried next, in a scratch
  copy of the schematic: 12.4 um of rppd in series with a 1.5/0.5 um NMOS in
  triode whose gate is on vdd. The NMOS falls from 3.7 kohm at ss_cold to
  1.2 kohm at ff_cold as the crossover rises, so the zero keeps nearer one
  ratio to it. The worst of the 16 samples at ss_cold_bcs rose from 45.9 to
  61.7 deg, ff_cold_wcs rose from 63.2 to 65.6 deg, every crossing kept at
  least 65.6 deg, and no locked corner lost margin (``signoff sim
  crossed/coopif.toml loop --schematic``, before the CMFB was scaled). It
  did not land, because the model then missed its row. At ss_cold the
  model's fast bandwidth was 5.10 MHz against the transistors' 4.48 MHz,
  13.9% apart against 10% (``signoff run`` on the same copy, against 0.2%
  without the NMOS). The larger zero resistance at ss_cold moves the
  compensation's pole and zero into the band the model fits with two poles
  and one zero. A model with a second pole and zero is the next step, and
  with it the tracking resistor for ff_cold_wcs's samples.
- On the earlier table the differential margin was least at ss_hot_bcs,
  73.5 deg, the fast HD3 -50.6 dBc at ff_hot_lv_wcs (high-R, high-C
  passives take the fast bandwidth down against ff_hot_lv, and with it about
  2 dB of loop gain at the tone), the model's fast bandwidth 6.3% from the
  transistors' at fs_hot_hv, and the input NMOS 55 mV above vdss in the slow
  range at ff_hot_lv_wcs, before the stacks.

.. crossed-corner table, written by make crossed

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Locked corners, worst
     - Crossings, worst
     - At the crossings
   * - Gain from the source EMF, fast range, 200 kHz
     - at least 19.4, at most 20.6 dB
     - 19.896 (ff_hot)
     - 19.745 (ss_cold_bcs)
     - met
   * - Gain from the source EMF, slow range, 20 kHz
     - at least 19.4, at most 20.6 dB
     - 19.889 (ff_hot)
     - 20.283 (ff_cold_wcs)
     - met
   * - Fast-range -3 dB bandwidth
     - at least 2.5, at most 8 MHz
     - 3.2528 (ss_hot)
     - 3.6454 (ff_hot_lv_wcs)
     - met
   * - Slow-range -3 dB bandwidth
     - at least 250, at most 1000 kHz
     - 320.41 (ss_hot)
     - 363.65 (sf_hot_lv)
     - met
   * - Input-referred noise at 1 MHz, fast range
     - at most 16 nV/rtHz
     - 13.92 (ss_hot)
     - 13.628 (ff_hot_lv_wcs)
     - met
   * - Input-referred noise at 100 kHz, slow range
     - at most 40 nV/rtHz
     - 27.201 (ss_hot)
     - 26.308 (sf_hot_lv)
     - met (stretch)
   * - Differential loop phase margin, fast range
     - at least 55 deg
     - 75.852 (ff_hot)
     - 71.686 (ss_hot_bcs)
     - met
   * - Differential loop phase margin, slow range
     - at least 55 deg
     - 105.66 (ff_hot)
     - 104.81 (ss_hot_bcs)
     - met
   * - Common-mode loop phase margin, fast range
     - at least 45 deg
     - 62.27 (ff_cold)
     - 46.98 (ff_cold_wcs)
     - met
   * - Common-mode loop phase margin, slow range
     - at least 45 deg
     - 69.54 (ff_hot)
     - 71.134 (ff_hot_lv)
     - met
   * - HD3 at 0.8 Vppd output, 500 kHz, fast range
     - at most -45 dBc
     - -51.66 (ff_hot)
     - -49.739 (ff_hot_lv_wcs)
     - met
   * - Supply current, fast range
     - at most 240 uA
     - 218.21 (ff_hot)
     - 214.98 (ff_cold_wcs)
     - binds at tt only
   * - Supply current, slow range
     - at most 50 uA
     - 90.949 (ff_hot)
     - 90.459 (ff_cold_wcs)
     - binds at tt only
   * - Whole-circuit transient, worst gain error of the two ranges, typical corner
     - at most 0.6 dB
     - 0.13489 (ff_hot)
     - 0.27882 (ff_cold_wcs)
     - binds at tt only
   * - Whole-circuit transient, worst gain error of the two ranges
     - at most 0.6 dB
     - 0.13489 (ff_hot)
     - 0.27882 (ff_cold_wcs)
     - met
   * - Outputs settled after power-down is released, worst of the starting states
     - at most 20 us
     - 2.11 (ss_cold)
     - 2.1299 (ss_cold_hv)
     - met
   * - Model fast-range bandwidth against the transistors
     - at most 10 %
     - 7.6163 (ss_hot)
     - not measured
     - not measured
   * - HD3 at 0.8 Vppd output, 20 kHz, slow range
     - at most -45 dBc
     - -48.079 (ss_cold)
     - -46.589 (ff_hot_lv)
     - met
   * - HD3 at 0.8 Vppd output, 100 kHz, slow range
     - at most -45 dBc
     - -47.33 (ff_hot)
     - -46.522 (ff_hot_lv)
     - met
   * - Whole-circuit transient, gain from the source EMF in low gain, fast range, 200 kHz
     - at least 7.4, at most 8.6 dB
     - 7.9114 (ff_hot)
     - 7.8961 (ff_hot_lv)
     - met
   * - Low-frequency common-mode loop gain, fast range
     - at least 20 dB
     - 52.076 (ss_hot)
     - 52.077 (ss_hot_bcs)
     - met
   * - Low-frequency common-mode loop gain, slow range
     - at least 20 dB
     - 61.285 (ff_hot)
     - 59.553 (ff_hot_lv_wcs)
     - met
   * - Low-frequency common-mode loop phase, fast range (0 for negative feedback)
     - at least -30, at most 30 deg
     - -0.041867 (ss_cold)
     - -0.044582 (ss_cold_hv)
     - met
   * - Low-frequency common-mode loop phase, slow range (0 for negative feedback)
     - at least -30, at most 30 deg
     - -0.69335 (ss_cold)
     - -0.72941 (ss_cold_hv)
     - met
   * - Output common mode, fast range
     - at least 0.3, at most 0.54 V
     - 0.33026 (ff_hot)
     - 0.33061 (ff_hot_lv)
     - met
   * - Output common mode, slow range
     - at least 0.3, at most 0.54 V
     - 0.32756 (ff_hot)
     - 0.32641 (ff_hot_lv)
     - met
   * - Settling after release, outputs held low, fast range
     - at most 20 us
     - 1.8819 (ss_cold)
     - 2.0254 (ss_cold_hv)
     - met
   * - Settling after release, outputs held high, fast range
     - at most 20 us
     - 1.7267 (ss_cold)
     - 1.7754 (ss_cold_hv)
     - met
   * - Settling after release, supply ramp, fast range
     - at most 20 us
     - 2.0514 (ss_cold)
     - 2.1299 (ss_cold_hv)
     - met
   * - Settling after release, outputs held low, slow range
     - at most 20 us
     - 1.0298 (ff_cold)
     - 1.2272 (ff_cold_wcs)
     - met
   * - Settling after release, outputs held high, slow range
     - at most 20 us
     - 0.99598 (ss_hot)
     - 0.9267 (fs_hot_lv)
     - met
   * - Settling after release, supply ramp, slow range
     - at most 20 us
     - 2.11 (ss_cold)
     - 2.0306 (ss_cold_hv)
     - met
   * - Model fast-range -3 dB bandwidth
     - at least 2.5, at most 8 MHz
     - 3.0027 (ss_hot)
     - not measured
     - not measured
   * - Model slow-range -3 dB bandwidth
     - at least 250, at most 1000 kHz
     - 326.66 (ss_hot)
     - not measured
     - not measured
   * - Model fast-range -3 dB bandwidth in low gain
     - at least 2.5, at most 8 MHz
     - 3.0097 (ss_hot)
     - not measured
     - not measured
   * - Model slow-range -3 dB bandwidth in low gain
     - at least 250, at most 1000 kHz
     - 332.05 (ss_hot)
     - not measured
     - not measured
   * - Model fast-range bandwidth in low gain against the transistors
     - at most 10 %
     - 7.5515 (ss_hot)
     - not measured
     - not measured
   * - Outputs settled after the change to the slow range
     - at most 20 us
     - 0.0040839 (ff_hot)
     - 0 (ss_cold_hv)
     - met
   * - Outputs settled after the change to the fast range
     - at most 20 us
     - 0.049195 (ss_hot)
     - 0.062764 (ss_hot_bcs)
     - met
   * - Supply current in power-down, reference current excluded
     - at most 1 uA
     - 0.32916 (ff_hot)
     - 0.25895 (ff_hot_lv)
     - met
   * - Output within 1% of its new tone after the step to low gain, fast range, 200 kHz
     - at most 10 us
     - 0.26885 (ss_hot)
     - 0.34016 (ss_hot_bcs)
     - met
   * - Output within 1% of its new tone after the step back to full gain, fast range, 200 kHz
     - at most 10 us
     - 0.042784 (ss_hot)
     - 0.033716 (sf_hot_hv)
     - met
   * - Output within 1% of its new tone after the step to low gain, slow range, 20 kHz
     - at most 50 us
     - 4.288 (ss_hot)
     - 3.5128 (ff_hot_lv_wcs)
     - met
   * - Output within 1% of its new tone after the step back to full gain, slow range, 20 kHz
     - at most 50 us
     - 2.0135 (ss_hot)
     - 1.521 (sf_hot_lv)
     - met
   * - Differential kick at the step to low gain, fast range
     - at most 50 mV
     - 14.764 (ss_hot)
     - 27.133 (ff_cold_wcs)
     - met
   * - Differential kick at the step back to full gain, fast range
     - at most 50 mV
     - 14.747 (ss_hot)
     - 12.946 (sf_hot_lv)
     - met
   * - Differential kick at the step to low gain, slow range
     - at most 50 mV
     - 26.804 (ss_hot)
     - 23.067 (sf_hot_lv)
     - met
   * - Differential kick at the step back to full gain, slow range
     - at most 50 mV
     - 26.828 (ss_hot)
     - 23.105 (sf_hot_lv)
     - met
   * - Least output common mode through both gain steps, fast range
     - at least 0.3 V
     - 0.31932 (ff_hot)
     - 0.32134 (ff_hot_lv)
     - met
   * - Greatest output common mode through both gain steps, fast range
     - at most 0.54 V
     - 0.46843 (ss_cold)
     - 0.48282 (ss_cold_hv)
     - met
   * - Least output common mode through both gain steps, slow range
     - at least 0.3 V
     - 0.32583 (ff_hot)
     - 0.32492 (ff_hot_lv)
     - met
   * - Greatest output common mode through both gain steps, slow range
     - at most 0.54 V
     - 0.43211 (ss_cold)
     - 0.43928 (ss_cold_hv)
     - met
   * - Gain from the source EMF in low gain, fast range, 200 kHz
     - at least 7.4, at most 8.6 dB
     - 7.9117 (ff_hot)
     - 7.8965 (ff_hot_lv)
     - met
   * - Gain from the source EMF in low gain, slow range, 20 kHz
     - at least 7.4, at most 8.6 dB
     - 8.1053 (ss_cold)
     - 8.1198 (ff_cold_wcs)
     - met
   * - Fast-range -3 dB bandwidth in low gain
     - at least 2.5, at most 8 MHz
     - 3.2582 (ss_hot)
     - 3.6258 (ff_hot_lv_wcs)
     - met
   * - Slow-range -3 dB bandwidth in low gain
     - at least 250, at most 1000 kHz
     - 323.02 (ss_hot)
     - 362.43 (sf_hot_lv)
     - met
   * - Differential loop phase margin in low gain, fast range
     - at least 55 deg
     - 76.766 (ff_hot)
     - 72.425 (ss_hot_bcs)
     - met
   * - Differential loop phase margin in low gain, slow range
     - at least 55 deg
     - 105.98 (ff_hot)
     - 105.04 (ss_hot_bcs)
     - met
   * - Common-mode loop phase margin in low gain, fast range
     - at least 45 deg
     - 62.639 (ff_cold)
     - 47.793 (ff_cold_wcs)
     - met
   * - Common-mode loop phase margin in low gain, slow range
     - at least 45 deg
     - 69.507 (ff_hot)
     - 71.1 (ff_hot_lv)
     - met
   * - HD3 at 0.8 Vppd output in low gain, 500 kHz, fast range
     - at most -45 dBc
     - -51.175 (ff_hot)
     - -50.395 (ff_hot_lv_wcs)
     - met
   * - Input-referred noise at 1 MHz in low gain, fast range
     - at most 64 nV/rtHz
     - 58.156 (ss_hot)
     - 57.828 (ff_hot_lv_wcs)
     - met
   * - Supply current in low gain above that in full gain, fast range
     - at most 0 uA
     - -0.0008453 (ss_cold)
     - 0.0039037 (ss_cold_bcs)
     - missed
   * - Supply current in low gain above that in full gain, slow range
     - at most 0 uA
     - -6.296e-05 (ss_hot)
     - 0.0010371 (sf_hot_lv)
     - missed
   * - Output common mode in low gain, fast range
     - at least 0.3, at most 0.54 V
     - 0.33021 (ff_hot)
     - 0.3306 (ff_hot_lv_wcs)
     - met
   * - Output common mode in low gain, slow range
     - at least 0.3, at most 0.54 V
     - 0.32754 (ff_hot)
     - 0.32641 (ff_hot_lv)
     - met
   * - Vds above vdss of the tail, fast range
     - at least 0 V
     - 0.10368 (ss_cold)
     - 0.10368 (ss_cold_bcs)
     - met
   * - Vds above vdss of the input PMOS, fast range
     - at least 0 V
     - 0.25518 (ff_hot)
     - 0.22913 (ff_hot_lv)
     - met
   * - Vds above vdss of the input NMOS, fast range
     - at least 0 V
     - 0.061659 (ff_hot)
     - 0.055567 (ff_hot_lv_wcs)
     - met
   * - Vds above vdss of the tail, slow range
     - at least 0 V
     - 0.17078 (ss_cold)
     - 0.17078 (ss_cold_bcs)
     - met
   * - Vds above vdss of the input PMOS, slow range
     - at least 0 V
     - 0.21329 (ff_hot)
     - 0.1806 (sf_hot_lv)
     - met
   * - Vds above vdss of the input NMOS, slow range
     - at least 0 V
     - 0.029828 (ff_hot)
     - 0.025205 (ff_hot_lv_wcs)
     - met
   * - Current in the high-state recovery sink at the operating point, fast range
     - at most 1 uA
     - 0.52296 (ff_hot)
     - 0.5478 (ff_hot_lv_wcs)
     - met
   * - Current in the low-state recovery sink at the operating point, fast range
     - at most 1 uA
     - 0.39807 (ff_hot)
     - 0.35579 (ff_hot_lv)
     - met
   * - Current in the high-state recovery sink at the operating point, slow range
     - at most 1 uA
     - 0.39125 (ff_hot)
     - 0.4023 (ff_hot_lv_wcs)
     - met
   * - Current in the low-state recovery sink at the operating point, slow range
     - at most 1 uA
     - 0.3371 (ff_hot)
     - 0.30224 (ff_hot_lv)
     - met

Over 16 mismatch samples at ff_cold_wcs:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Least to greatest
     - Status
   * - Low-frequency common-mode loop gain, fast range, every mismatch sample
     - at least 20 dB
     - 55.509 (ff_cold_wcs sample 15)
     - 55.509 to 60.415
     - met
   * - Low-frequency common-mode loop phase, fast range, every mismatch sample
     - at least -30, at most 30 deg
     - -0.042526 (ff_cold_wcs sample 11)
     - -0.042526 to -0.032059
     - met
   * - Common-mode loop phase margin, fast range, every mismatch sample
     - at least 45 deg
     - 40.455 (ff_cold_wcs sample 9)
     - 40.455 to 61.704
     - missed
   * - Low-frequency common-mode loop gain, slow range, every mismatch sample
     - at least 20 dB
     - 66.123 (ff_cold_wcs sample 15)
     - 66.123 to 70.552
     - met
   * - Low-frequency common-mode loop phase, slow range, every mismatch sample
     - at least -30, at most 30 deg
     - -0.7343 (ff_cold_wcs sample 11)
     - -0.7343 to -0.52234
     - met
   * - Common-mode loop phase margin, slow range, every mismatch sample
     - at least 45 deg
     - 80.843 (ff_cold_wcs sample 16)
     - 80.843 to 85.289
     - met

.. end of crossed-corner table

Currents
--------

The supply current comes from the current testbench on the extracted core, a
transient average after settling (``signoff run signoff/coopif.toml``, tt):
198 uA in the fast range and 83.6 uA in the slow range, iref included. The
branch currents are in the operating-point table below. The tail runs at
81 uA rather than the planned 100 uA because Vocm settles about 10 mV below
the replica level at tt, where the NMOS pair draws less.

The slow range's current by branch, from the headroom testbench on the
schematic at tt (DC operating point), before and after the CMFB was scaled
with the range:

.. list-table::
   :header-rows: 1

   * - Branch
     - Before (uA)
     - After (uA)
   * - iref
     - 5.00
     - 5.00
   * - PMOS master
     - 1.03
     - 1.03
   * - Replica
     - 4.64
     - 4.64
   * - CMFB error pair
     - 18.70
     - 4.71
   * - Error-pair offset on x
     - 4.38
     - 1.45
   * - Bleed
     - 0.54
     - 0.54
   * - Tail diode
     - 3.98
     - 0.96
   * - Input tail
     - 8.09
     - 7.85
   * - Output-bias diode
     - 2.63
     - 2.63
   * - Output PMOS, both sides (the loads' current included)
     - 54.74
     - 54.77
   * - Total, from the supply
     - 103.75
     - 83.58

The output stages now take two thirds of the slow range's current, and the
slow range still misses its stretch row (50 uA). The next section says why
the output stage is still class A there.

Operating point
---------------

The table is the headroom testbench at the five corners on the schematic, run
by ``make headroom`` (``signoff sim signoff/coopif_schematic.toml headroom``).
It reads devices by instance name, which the extracted core does not keep,
and the extraction adds only capacitance, so the DC figures stand for the
drawn core too. A margin is Vds less vdss. Every stack device keeps a positive
margin at ss_cold, 1.08 V, in both ranges.

.. headroom table, written by make headroom

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt fast
     - tt slow
     - ss_cold fast
     - ss_cold slow
     - ss_hot fast
     - ss_hot slow
     - ff_cold fast
     - ff_cold slow
     - ff_hot fast
     - ff_hot slow
   * - Vocm (V)
     - 0.379
     - 0.376
     - 0.425
     - 0.419
     - 0.401
     - 0.396
     - 0.354
     - 0.353
     - 0.330
     - 0.329
   * - Vrep (V)
     - 0.390
     - 0.390
     - 0.426
     - 0.426
     - 0.409
     - 0.409
     - 0.368
     - 0.368
     - 0.350
     - 0.350
   * - PMOS Vsg (V)
     - 0.412
     - 0.345
     - 0.451
     - 0.394
     - 0.393
     - 0.314
     - 0.416
     - 0.358
     - 0.359
     - 0.281
   * - Tail Vds (V)
     - 0.409
     - 0.480
     - 0.204
     - 0.266
     - 0.286
     - 0.370
     - 0.549
     - 0.608
     - 0.631
     - 0.710
   * - Tail margin (V)
     - 0.291
     - 0.369
     - 0.104
     - 0.174
     - 0.150
     - 0.242
     - 0.446
     - 0.511
     - 0.491
     - 0.578
   * - Input PMOS margin (V)
     - 0.314
     - 0.276
     - 0.359
     - 0.324
     - 0.288
     - 0.244
     - 0.324
     - 0.297
     - 0.255
     - 0.216
   * - Input NMOS margin (V)
     - 0.192
     - 0.166
     - 0.278
     - 0.259
     - 0.174
     - 0.142
     - 0.197
     - 0.172
     - 0.092
     - 0.060
   * - Output NMOS margin (V)
     - 0.232
     - 0.240
     - 0.304
     - 0.307
     - 0.236
     - 0.243
     - 0.222
     - 0.232
     - 0.155
     - 0.166
   * - Output PMOS margin (V)
     - 0.673
     - 0.685
     - 0.529
     - 0.542
     - 0.513
     - 0.528
     - 0.832
     - 0.842
     - 0.818
     - 0.830
   * - CMFB source margin (V)
     - 0.266
     - 0.330
     - 0.067
     - 0.121
     - 0.101
     - 0.174
     - 0.443
     - 0.500
     - 0.485
     - 0.560
   * - High sink (uA)
     - 0.021
     - 0.015
     - 0.000
     - 0.000
     - 0.067
     - 0.048
     - 0.008
     - 0.006
     - 0.524
     - 0.395
   * - Low sink (uA)
     - 0.011
     - 0.009
     - 0.000
     - 0.000
     - 0.030
     - 0.024
     - 0.006
     - 0.005
     - 0.397
     - 0.327
   * - Tail (uA)
     - 80.805
     - 7.847
     - 71.138
     - 6.658
     - 76.379
     - 7.403
     - 86.165
     - 8.607
     - 88.925
     - 9.399
   * - Tail diode (uA)
     - 4.043
     - 0.962
     - 3.928
     - 0.869
     - 3.939
     - 0.924
     - 4.140
     - 1.027
     - 4.202
     - 1.095
   * - Output PMOS, each side (uA)
     - 37.643
     - 27.385
     - 32.843
     - 24.645
     - 34.705
     - 24.385
     - 41.587
     - 29.681
     - 41.461
     - 29.424
   * - Output NMOS, each side (uA)
     - 30.046
     - 19.857
     - 24.350
     - 16.261
     - 26.614
     - 16.471
     - 34.498
     - 22.614
     - 34.328
     - 22.474
   * - Error pair (uA)
     - 18.684
     - 4.706
     - 14.914
     - 3.792
     - 17.027
     - 4.309
     - 20.915
     - 5.258
     - 21.574
     - 5.440
   * - Error-pair offset on x (uA)
     - 4.381
     - 1.452
     - 3.633
     - 1.198
     - 4.023
     - 1.321
     - 4.883
     - 1.645
     - 4.979
     - 1.666
   * - PMOS master (uA)
     - 1.027
     - 1.027
     - 0.855
     - 0.854
     - 0.940
     - 0.940
     - 1.159
     - 1.159
     - 1.175
     - 1.175
   * - Replica (uA)
     - 4.644
     - 4.643
     - 3.676
     - 3.676
     - 4.206
     - 4.206
     - 5.207
     - 5.207
     - 5.373
     - 5.373
   * - Bleed (uA)
     - 0.544
     - 0.540
     - 0.445
     - 0.442
     - 0.488
     - 0.484
     - 0.635
     - 0.630
     - 0.635
     - 0.627
   * - Output-bias diode (uA)
     - 3.641
     - 2.633
     - 3.272
     - 2.439
     - 3.452
     - 2.511
     - 3.909
     - 2.771
     - 3.946
     - 2.788
   * - Supply, iref included (uA)
     - 198.056
     - 83.584
     - 172.547
     - 74.220
     - 184.869
     - 75.874
     - 215.191
     - 90.682
     - 218.768
     - 91.476

.. end of headroom table
