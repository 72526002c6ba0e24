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
150 kHz and takes its DC level from a range mirror through 400 kohm of rhigh.
The gain is set by rppd resistors, 2.9 kohm in and twelve units (34.8 kohm)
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

The slow range does three things. It opens nine tenths of each NMOS pair
(a switch in the source of nine fingers), it parks nine tenths of the tail at
vdd, and it adds 4.7 pF of band-limit capacitance through a 1 um NMOS switch on
the amplifier-input side. The pair keeps its current density, so Vocm is the
same in both ranges, and the CMFB currents are not scaled, so its poles stay
where they are.

We use one figure for the headroom throughout: the margin of a device is its
Vds less the saturation voltage PSP reports (vdss). ``make headroom`` writes
the table at the end of these notes from the headroom testbench.

Changes from the plan
---------------------

- The slow range switches NMOS width instead of scaling the input current
  in the same devices. Scaling the current moved Vocm by about 0.1 V, which
  did not fit the window at ff_hot.
- The tail ratio, not the CMFB currents, changes with the range. Scaling the
  CMFB currents by ten put the tail-diode pole near 5 MHz in the slow range
  and the common-mode loop had no phase margin.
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
- The input resistor is 2.9 kohm, not 2.5 kohm, to centre the gain (see
  above). It stays under the 3 kohm that the noise allows.
- The NMOS pair is 20/2 um a side, in ten 2 um fingers. Its Vgs puts Vocm
  between 0.33 V (ff_hot) and 0.42 V (ss_cold), from the table below.
- The output PMOS is 24/0.3 um and its bias resistor 400 kohm. Gate leakage
  of a 40/0.5 um device through 800 kohm moved its gate by 30 mV at ss_cold,
  which halved its current and left the output NMOS with none in the slow
  range.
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
size generated once by its own KLayout process (``make layout``). The output
stages sit on top with their capacitor arrays, the input stage in the middle
and the CMFB at the bottom, each drawn by a group module of its own. Two
channels of Metal3 tracks run between the groups. A group brings every net it
shares to a Metal2 stub on its edge, the stubs of the upper group end on
tracks in the upper half of the channel and those of the lower group in the
lower half, and a Metal4 column joins the two tracks of a net. The core is
372 x 289 um (0.107 mm2), and most of it is capacitor.

.. image:: coopif_core_layout.png
   :width: 100%

Matching follows the floorplan of the plan:

- The input PMOS pair is eight pieces of ten 10 um fingers, ABBA over BAAB,
  with two-finger dummies at the row ends.
- The input NMOS pair is two rows of single 2/2 um fingers with both sides'
  centroid at the centre. The always-on fingers flank the replica NMOS on the
  centre line, so the slow range and the replica share the pair's centroid.
- The tail mirror is one row with the diode's two fingers beside its centre.
- Cc and Cx of each side are one checkerboard array of 26 um units, and the
  two sides mirror about the centre line.
- The error-pair slices are one row of 5 um fingers, and the sense resistors
  are eleven straight 35 um rppd segments each, interleaved.

Every dummy has its gate and both diffusions on one net, so that LVS drops
it. The core passes the kit's DRC and LVS and is extracted for capacitance
only (1.68 pF of wiring), by ``signoff run signoff/coopif_core.toml``.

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
  from power-down. No run or sample uses the fallback now.
- Larger CMFB mirrors (2 um channels, four times the area) were tried against
  the bw_fast spread at ss_hot. The spread fell only from 0.18 to 0.17 MHz and
  the common-mode margin at ff_hot fell by 9 degrees, so they were dropped.
  Lowering Cc and Cx to seven and six units did the job instead.

Schematic and extracted core
----------------------------

Each figure is the worst over the five corners from ``signoff run
signoff/coopif.toml``, first on the schematic with estimated wire loads in
the core (before the core's layout key was added), then on the extracted
core with the bias block and the feedback network as schematic.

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

Currents
--------

The supply current comes from the current testbench on the extracted core, a
transient average after settling (``signoff run signoff/coopif.toml``, tt):
198 uA in the fast range and 104 uA in the slow range, iref included. The
branch currents are in the operating-point table below. The tail runs at
81 uA rather than the planned 100 uA because Vocm settles about 10 mV below
the replica level at tt, where the NMOS pair draws less. The slow-range
current misses its stretch row (50 uA) because the CMFB keeps its fast-range
currents.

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
     - 0.378
     - 0.425
     - 0.423
     - 0.401
     - 0.401
     - 0.354
     - 0.354
     - 0.330
     - 0.333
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
     - 0.395
     - 0.393
     - 0.315
     - 0.416
     - 0.358
     - 0.359
     - 0.282
   * - Tail Vds (V)
     - 0.409
     - 0.477
     - 0.204
     - 0.261
     - 0.286
     - 0.365
     - 0.550
     - 0.608
     - 0.631
     - 0.705
   * - Tail margin (V)
     - 0.291
     - 0.359
     - 0.104
     - 0.162
     - 0.150
     - 0.229
     - 0.446
     - 0.504
     - 0.491
     - 0.564
   * - Input PMOS margin (V)
     - 0.314
     - 0.280
     - 0.359
     - 0.329
     - 0.288
     - 0.246
     - 0.324
     - 0.297
     - 0.255
     - 0.222
   * - Input NMOS margin (V)
     - 0.192
     - 0.165
     - 0.278
     - 0.256
     - 0.174
     - 0.143
     - 0.197
     - 0.172
     - 0.092
     - 0.056
   * - Output NMOS margin (V)
     - 0.232
     - 0.243
     - 0.304
     - 0.311
     - 0.236
     - 0.247
     - 0.222
     - 0.232
     - 0.155
     - 0.171
   * - Output PMOS margin (V)
     - 0.673
     - 0.682
     - 0.529
     - 0.537
     - 0.513
     - 0.522
     - 0.832
     - 0.841
     - 0.818
     - 0.825
   * - CMFB source margin (V)
     - 0.266
     - 0.266
     - 0.067
     - 0.068
     - 0.101
     - 0.101
     - 0.443
     - 0.443
     - 0.484
     - 0.483
   * - High sink (uA)
     - 0.021
     - 0.021
     - 0.000
     - 0.000
     - 0.067
     - 0.066
     - 0.008
     - 0.008
     - 0.524
     - 0.540
   * - Low sink (uA)
     - 0.011
     - 0.011
     - 0.000
     - 0.000
     - 0.030
     - 0.030
     - 0.006
     - 0.006
     - 0.397
     - 0.365
   * - Tail (uA)
     - 80.793
     - 8.090
     - 71.055
     - 7.058
     - 76.354
     - 7.676
     - 86.159
     - 8.657
     - 88.918
     - 9.830
   * - Tail diode (uA)
     - 4.042
     - 3.983
     - 3.923
     - 3.791
     - 3.937
     - 3.876
     - 4.140
     - 4.104
     - 4.202
     - 4.548
   * - Output PMOS, each side (uA)
     - 37.642
     - 27.372
     - 32.843
     - 24.621
     - 34.705
     - 25.573
     - 41.586
     - 29.679
     - 41.460
     - 29.408
   * - Output NMOS, each side (uA)
     - 30.045
     - 19.785
     - 24.352
     - 16.151
     - 26.614
     - 17.495
     - 34.496
     - 22.601
     - 34.328
     - 22.225
   * - Error pair (uA)
     - 18.695
     - 18.696
     - 14.932
     - 14.935
     - 17.044
     - 17.045
     - 20.926
     - 20.926
     - 21.585
     - 21.583
   * - Supply, iref included (uA)
     - 198.055
     - 103.747
     - 172.483
     - 91.079
     - 184.861
     - 96.940
     - 215.194
     - 112.716
     - 218.776
     - 114.792

.. end of headroom table
