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

The amplifier testbenches run on the extracted core inside the schematic bias
block and feedback network (``signoff sim crossed/coopif.toml``), and the
headroom testbench on the schematic (``signoff sim
crossed/coopif_schematic.toml headroom``), with no mismatch. The same
commands run the locked corners beside them, and the common-mode loop is run
again over 16 mismatch samples at its weakest crossing. The run takes about
12 minutes on eight cores, too long for CI, so its table is kept here.

No row that binds at every corner is missed at a crossing, and no block
stops working. The table below gives every row, and these are the margins
that shrink most against the locked corners:

- The fast range's common-mode phase margin is 52.7 deg at ss_cold_bcs
  (62.3 deg at ff_hot), and 48.3 deg in the worst of 16 mismatch samples
  there (mean 51.1 deg, sigma 1.7 deg). Each Miller group's zero (4.5 kohm of
  rppd with its MIM units) sits near the crossover and supplies much of the
  phase. Low-R, low-C passives move it about 20% higher while the slow
  transistors hold the crossover, so less lead arrives. The differential
  margin falls the same way (73.5 deg at ss_hot_bcs, 84.2 deg at ss_hot). We
  leave the zero where it is. With both zero resistors drawn 20 um long
  instead of 17 um in a copy of the output stage (loop testbench, ``signoff
  sim crossed/coopif.toml loop --schematic``), ss_cold_bcs gains 5.5 deg
  (56.3 against 50.7 deg on the schematic), but the common-mode crossover at
  ff_cold_wcs moves from 22 to 30 MHz and its margin falls from 63.2 to
  45.4 deg.
- HD3 at 0.8 Vppd and 500 kHz is -50.6 dBc at ff_hot_lv_wcs (-52.7 dBc at
  ff_hot). High-R, high-C passives take the fast bandwidth from 4.59 to
  3.64 MHz against ff_hot_lv, and with it about 2 dB of loop gain at the
  tone.
- The model's fast bandwidth is 6.6% from the transistors' at ss_cold_hv
  (4.8% at ss_hot).
- The input NMOS keeps 50 mV above vdss in the slow range at ff_hot_lv_wcs
  (56 mV at ff_hot).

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
     - 20.179 (ss_cold)
     - 19.81 (ff_hot_lv)
     - met
   * - Gain from the source EMF, slow range, 20 kHz
     - at least 19.4, at most 20.6 dB
     - 19.688 (ff_hot)
     - 19.659 (ff_hot_lv)
     - met
   * - Fast-range -3 dB bandwidth
     - at least 2.5, at most 8 MHz
     - 3.2433 (ss_hot)
     - 3.5389 (ss_cold_hv)
     - met
   * - Slow-range -3 dB bandwidth
     - at least 250, at most 1000 kHz
     - 397.99 (ss_hot)
     - 452.1 (sf_hot_lv)
     - met
   * - Input-referred noise at 1 MHz, fast range
     - at most 16 nV/rtHz
     - 13.871 (ss_hot)
     - 13.637 (ff_hot_lv_wcs)
     - met
   * - Input-referred noise at 100 kHz, slow range
     - at most 40 nV/rtHz
     - 28.408 (ss_hot)
     - 28.084 (ss_hot_bcs)
     - met (stretch)
   * - Differential loop phase margin, fast range
     - at least 55 deg
     - 78.652 (ff_hot)
     - 73.485 (ss_hot_bcs)
     - met
   * - Differential loop phase margin, slow range
     - at least 55 deg
     - 104.84 (ff_hot)
     - 102.92 (ss_hot_bcs)
     - met
   * - Common-mode loop phase margin, fast range
     - at least 45 deg
     - 62.336 (ff_hot)
     - 52.663 (ss_cold_bcs)
     - met
   * - Common-mode loop phase margin, slow range
     - at least 45 deg
     - 85.335 (ff_hot)
     - 86.036 (ff_hot_lv)
     - met
   * - HD3 at 0.8 Vppd output, 500 kHz, fast range
     - at most -45 dBc
     - -52.689 (ff_hot)
     - -50.607 (ff_hot_lv_wcs)
     - met
   * - Supply current, fast range
     - at most 240 uA
     - 218.77 (ff_hot)
     - 214.29 (ff_cold_wcs)
     - binds at tt only
   * - Supply current, slow range
     - at most 50 uA
     - 114.79 (ff_hot)
     - 112.75 (ff_cold_wcs)
     - binds at tt only
   * - Whole-circuit transient, worst gain error of the two ranges, typical corner
     - at most 0.6 dB
     - 0.32842 (ff_hot)
     - 0.36224 (ff_hot_lv)
     - binds at tt only
   * - Whole-circuit transient, worst gain error of the two ranges
     - at most 0.6 dB
     - 0.32842 (ff_hot)
     - 0.36224 (ff_hot_lv)
     - met
   * - Outputs settled after power-down is released, worst of the starting states
     - at most 20 us
     - 5.1084 (ss_cold)
     - 5.1357 (ss_cold_hv)
     - met
   * - Model fast-range bandwidth against the transistors
     - at most 10 %
     - 4.7801 (ss_hot)
     - 6.6273 (ss_cold_hv)
     - met
   * - Low-frequency common-mode loop gain, fast range
     - at least 20 dB
     - 51.632 (ss_hot)
     - 51.633 (ss_hot_bcs)
     - met
   * - Low-frequency common-mode loop gain, slow range
     - at least 20 dB
     - 50.109 (ss_hot)
     - 49.374 (ff_hot_lv_wcs)
     - met
   * - Low-frequency common-mode loop phase, fast range (0 for negative feedback)
     - at least -30, at most 30 deg
     - -0.035765 (ss_cold)
     - -0.038209 (ss_cold_hv)
     - met
   * - Low-frequency common-mode loop phase, slow range (0 for negative feedback)
     - at least -30, at most 30 deg
     - -0.34641 (ss_cold)
     - -0.37227 (ss_cold_hv)
     - met
   * - Output common mode, fast range
     - at least 0.3, at most 0.54 V
     - 0.33045 (ff_hot)
     - 0.33088 (ff_hot_lv_wcs)
     - met
   * - Output common mode, slow range
     - at least 0.3, at most 0.54 V
     - 0.33305 (ff_hot)
     - 0.33339 (ff_hot_lv)
     - met
   * - Settling after release, outputs held low, fast range
     - at most 20 us
     - 4.3093 (ss_cold)
     - 4.1808 (ss_cold_hv)
     - met
   * - Settling after release, outputs held high, fast range
     - at most 20 us
     - 3.9097 (ss_cold)
     - 3.8704 (ss_cold_hv)
     - met
   * - Settling after release, supply ramp, fast range
     - at most 20 us
     - 5.1084 (ss_cold)
     - 5.1357 (ss_cold_hv)
     - met
   * - Settling after release, outputs held low, slow range
     - at most 20 us
     - 0.8626 (ss_cold)
     - 0.79842 (ss_cold_hv)
     - met
   * - Settling after release, outputs held high, slow range
     - at most 20 us
     - 0.76287 (ss_hot)
     - 0.7044 (sf_hot_hv)
     - met
   * - Settling after release, supply ramp, slow range
     - at most 20 us
     - 0 (tt)
     - 1.767 (ss_cold_bcs)
     - met
   * - Model fast-range -3 dB bandwidth
     - at least 2.5, at most 8 MHz
     - 3.3984 (ss_hot)
     - 3.5684 (ff_hot_lv_wcs)
     - met
   * - Model slow-range -3 dB bandwidth
     - at least 250, at most 1000 kHz
     - 390.56 (ss_hot)
     - 445.12 (sf_hot_lv)
     - met
   * - Outputs settled after the change to the slow range
     - at most 20 us
     - 0.0041602 (ff_hot)
     - 0.0044722 (fs_hot_hv)
     - met
   * - Outputs settled after the change to the fast range
     - at most 20 us
     - 0.082821 (ss_cold)
     - 0.10676 (ss_cold_bcs)
     - met
   * - Supply current in power-down, reference current excluded
     - at most 1 uA
     - 0.26221 (ff_hot)
     - 0.23417 (ff_hot_lv_wcs)
     - met
   * - Vds above vdss of the tail, fast range
     - at least 0 V
     - 0.10436 (ss_cold)
     - 0.10436 (ss_cold_bcs)
     - met
   * - Vds above vdss of the input PMOS, fast range
     - at least 0 V
     - 0.25545 (ff_hot)
     - 0.22933 (sf_hot_lv)
     - met
   * - Vds above vdss of the input NMOS, fast range
     - at least 0 V
     - 0.092308 (ff_hot)
     - 0.086066 (ff_hot_lv_wcs)
     - met
   * - Vds above vdss of the tail, slow range
     - at least 0 V
     - 0.16175 (ss_cold)
     - 0.16175 (ss_cold_bcs)
     - met
   * - Vds above vdss of the input PMOS, slow range
     - at least 0 V
     - 0.2223 (ff_hot)
     - 0.18797 (sf_hot_lv)
     - met
   * - Vds above vdss of the input NMOS, slow range
     - at least 0 V
     - 0.05612 (ff_hot)
     - 0.050231 (ff_hot_lv_wcs)
     - met
   * - Current in the high-state recovery sink at the operating point, fast range
     - at most 1 uA
     - 0.52416 (ff_hot)
     - 0.5497 (ff_hot_lv_wcs)
     - met
   * - Current in the low-state recovery sink at the operating point, fast range
     - at most 1 uA
     - 0.39663 (ff_hot)
     - 0.35417 (ff_hot_lv)
     - met
   * - Current in the high-state recovery sink at the operating point, slow range
     - at most 1 uA
     - 0.54009 (ff_hot)
     - 0.56728 (ff_hot_lv_wcs)
     - met
   * - Current in the low-state recovery sink at the operating point, slow range
     - at most 1 uA
     - 0.36534 (ff_hot)
     - 0.32843 (ff_hot_lv)
     - met

Over 16 mismatch samples at ss_cold_bcs:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Least to greatest
     - Status
   * - Low-frequency common-mode loop gain, fast range, every mismatch sample
     - at least 20 dB
     - 49.921 (ss_cold_bcs sample 16)
     - 49.921 to 55.015
     - met
   * - Low-frequency common-mode loop phase, fast range, every mismatch sample
     - at least -30, at most 30 deg
     - -0.034691 (ss_cold_bcs sample 7)
     - -0.034691 to -0.0291
     - met
   * - Common-mode loop phase margin, fast range, every mismatch sample
     - at least 45 deg
     - 48.268 (ss_cold_bcs sample 9)
     - 48.268 to 53.833
     - met
   * - Low-frequency common-mode loop gain, slow range, every mismatch sample
     - at least 20 dB
     - 49.332 (ss_cold_bcs sample 16)
     - 49.332 to 54.181
     - met
   * - Low-frequency common-mode loop phase, slow range, every mismatch sample
     - at least -30, at most 30 deg
     - -0.31936 (ss_cold_bcs sample 7)
     - -0.31936 to -0.25516
     - met
   * - Common-mode loop phase margin, slow range, every mismatch sample
     - at least 45 deg
     - 86.052 (ss_cold_bcs sample 14)
     - 86.052 to 88.822
     - met

.. end of crossed-corner table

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
