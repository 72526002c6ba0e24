coopif datasheet
================

coopif is a low-noise, fully differential IF amplifier for the receiver of a
wireless sensor node, on IHP SG13G2 sg13_lv transistors at 1.2 V. It takes
the floating output of a passive mixer and gives 20 dB of gain from the
source EMF, in a fast range for a 1.75 MHz IF or a slow range for a 100 kHz
IF. The input stage reuses its current: each input drives a stacked NMOS and
PMOS, so one tail current gives the sum of both transconductances, and the
input-referred noise stays under 16 nV/rtHz at 1 MHz on 0.2 mA.

Design
------

The amplifier is an inverting feedback stage around a two-stage, fully
differential core. The gain is set by rppd resistors (2.85 kohm in, 34.8 kohm
back) with the 500 ohm source of the mixer. A 0.15 pF MIM capacitor across
each feedback resistor limits the fast band. In the slow range a 4.7 pF MIM
capacitor is switched across each feedback resistor by an NMOS on the
amplifier-input side, which lowers the band edge to about 500 kHz. Nine
tenths of each input NMOS and of the tail current are switched off, and the
CMFB runs at a quarter of its fast-range current. Hold
switches short these capacitors in the fast range, so they carry their
slow-range voltage and a change of range does not kick the amplifier.

For the low gain (agc high) each input resistor gets a series section of
10.15 kohm (3.5 units) on its amplifier side, which an 80/0.13 um NMOS
shorts in full gain, and a pad of 8.7 kohm (1.5 units a side, with a switch
at its middle) joins gp and gn. The gain from the EMF falls by 12 dB to
8 dB, while the core sees about the same source resistance as in full gain,
so the feedback factor, both loops and both bands stay where they are. The
outputs drive the same network in both gains.

The core's output stage is a class-AB common-source pair with cross-coupled
Miller compensation. A continuous-time CMFB senses the outputs through
resistors and compares their midpoint with a replica of the input NMOS, so
the output common mode follows the input devices' operating point. Because
the mixer floats, the input common mode equals the output common mode. A
bias block mirrors the reference current and switches its ratios with the
range. Range select, power-down and gain are pins into transistor gates, and
coopif has no logic.

::

                 Rf || Cf, and Cs through a switch in the slow range
              +-------/\/\/\-------||-------+
     inp --/\/\/--+                         |     +----------- coopif_core -----------+
           Rin    +--> gp ----------------------> | current-reuse pair, Miller stages  |--> outp
     inn --/\/\/--+--> gn ----------------------> | class-AB output, CMFB with replica |--> outn
           Rin    |                         |     +-----------------------------------+
              +-------/\/\/\-------||-------+              ^ bias, range, power-down
                    coopif_feedback                        |
     iref, fast, pd, agc --------------------> coopif_bias --+

Pins
----

=========  =========  =====================================================
Pin        Direction  Function
=========  =========  =====================================================
vdd, vss   supply     1.08 to 1.32 V
inp, inn   input      floating mixer output, 500 ohm a side, 2 pF across
outp, outn output     differential output about a common mode of 0.33 to 0.43 V
iref       input      5 uA reference current sunk into the pin from vdd
fast       input      high selects the fast range, low the slow range
pd         input      high powers the amplifier down
agc        input      high selects low gain (8 dB), low full gain (20 dB)
=========  =========  =====================================================

fast, pd and agc are CMOS inputs that switch at about half the supply. In
power-down the bias mirrors are cut off, iref is pulled to vss (the
reference source keeps its 5 uA flowing into the pin), both outputs rest at
vss and the gain switches hold full gain.

Operating conditions
--------------------

=====================  ====================================================
Condition              Range
=====================  ====================================================
Supply                 1.08 to 1.32 V
Temperature            -20 to 85 C
Reference current      5 uA into iref
Source                 500 ohm a side, 2 pF across the inputs, DC-floating
Load                   2 pF and 50 kohm to vss on each output
=====================  ====================================================

The characteristics below are simulated at five corners: typical (tt, 1.2 V,
27 C) and slow and fast silicon at each end of supply and temperature
(ss_cold and ss_hot at 1.08 V, -20 and 85 C, high-R, high-C passives;
ff_cold and ff_hot at 1.32 V, -20 and 85 C, low-R, low-C passives).
Every testbench except rejection has also been run once at thirteen
crossings of these ranges (``make crossed``: ss at 1.32 V, ff at 1.08 V, each
process against the opposite passive corner, and sf and fs). Not every limit
holds there. The common-mode phase margin in the fast range at ff with
high-R, high-C passives and -20 C is 47.0 deg, and 40.5 deg in the worst of
16 mismatch samples, 6 of them under 45 deg. The model's testbench stops at
one crossing on its own check of the feedback network, and the low-gain
supply current reads a few nA above full gain at two crossings, below what
the operating point resolves. The table is in the design notes, under
Crossed corners.

Electrical characteristics
--------------------------

The table holds the least, typical and greatest value over the five corners.
Every figure comes from ``signoff run signoff/coopif.toml``, whose testbenches
simulate the three drawn blocks (core, feedback network and bias block) as
extracted by Magic, with their wiring capacitance, and the wires between
them as the whole amplifier's extraction gives them. The model row compares
the Verilog-A model with those transistors at each corner. A limit is the
specification's, or the project's own where it says so. Supply and
common-mode rejection are given over mismatch only, in the next table,
because on the nominal circuit they depend only on the layout's small
asymmetry.

.. begin characteristics

===========================================================================  =====  =====  =====  ======================  =======
Parameter                                                                    Min    Typ    Max    Limit                   Unit
===========================================================================  =====  =====  =====  ======================  =======
Gain from the EMF, fast range, 200 kHz                                       19.90  20.07  20.09  19.4 to 20.6            dB
Gain from the EMF, fast range, 1.75 MHz                                      20.22  20.44  20.44  none                    dB
Gain from the EMF, slow range, 20 kHz                                        19.89  20.11  20.11  19.4 to 20.6            dB
Gain from the EMF, slow range, 100 kHz                                       19.27  19.64  19.77  none                    dB
-3 dB bandwidth, fast range                                                  3.25   4.53   6.39   2.5 to 8                MHz
-3 dB bandwidth, slow range                                                  320    458    645    250 to 1000             kHz
Input-referred noise, 1 MHz, fast range                                      10.2   11.9   13.9   16 max                  nV/rtHz
Input-referred noise, 100 kHz, slow range                                    17.5   21.6   27.2   40 max (stretch)        nV/rtHz
HD3, 0.8 Vppd output, 500 kHz, fast range                                    -70.1  -67.3  -51.7  -45 max                 dBc
HD3, 0.8 Vppd output, 20 kHz, slow range                                     -66.7  -60.7  -48.1  -45 max (project)       dBc
HD3, 40 mV peak EMF (0.73 to 0.78 Vppd output), 100 kHz, slow range          -57.3  -56.2  -47.3  -45 max (project)       dBc
Differential phase margin, fast range                                        75.9   83.8   91.6   55 min                  deg
Differential phase margin, slow range                                        105.7  108.9  112.8  55 min                  deg
Common-mode phase margin, fast range                                         62.2   75.6   88.3   45 min                  deg
Common-mode phase margin, slow range                                         69.5   75.9   82.5   45 min                  deg
Output common mode, fast range                                               0.330  0.379  0.425  0.30 to 0.54 (project)  V
Output common mode, slow range                                               0.328  0.375  0.421  0.30 to 0.54 (project)  V
Supply current, fast range, tt only                                          198    198    198    240 max                 uA
Supply current, slow range, tt only                                          83     83     83     50 max (stretch)        uA
Supply current in power-down, fast range, reference current excluded         0.001  0.012  0.326  1 max (project)         uA
Output common mode settled, from the outputs' release, worst starting state  0.8    1.3    2.1    20 max                  us
Settling after a change to the slow range                                    0.00   0.00   0.00   20 max (project)        us
Settling after a change to the fast range                                    0.08   0.11   0.25   20 max (project)        us
Output common mode, change to the slow range, least                          0.319  0.371  0.420  0.30 min (project)      V
Output common mode, change to the slow range, most                           0.345  0.385  0.438  0.54 max (project)      V
Output common mode, change to the fast range, least                          0.323  0.373  0.419  0.30 min (project)      V
Output common mode, change to the fast range, most                           0.409  0.453  0.505  0.54 max (project)      V
Output common mode after release, fast range, most                           0.439  0.527  0.527  0.54 max (project)      V
Output common mode after release, slow range, most                           0.370  0.423  0.444  0.54 max (project)      V
Output common mode after release, fast range, settled                        0.330  0.379  0.425  0.30 min (project)      V
Output common mode after release, slow range, settled                        0.328  0.376  0.422  0.30 min (project)      V
Whole circuit, worst gain error of the ranges                                0.04   0.10   0.13   0.6 max                 dB
Model fast-range bandwidth against the transistors                           0.5    4.5    7.6    10 max                  %
===========================================================================  =====  =====  =====  ======================  =======

.. end characteristics

Three of the rows cover less than a user might assume. The start-up row
(output common mode settled) counts until the common mode is within 30 mV of
the replica's level. In the worst of three starting states the outputs are
held at a rail (low or high) and let go 5 us after power-down ends, or the
supply ramps up over 5 us and the time runs from the ramp's end. The slow
range's HD3 at 100 kHz is driven by the same 40 mV peak EMF as at 20 kHz.
The gain at 100 kHz is 0.2 to 0.7 dB below 20 dB, so the output is 0.73 to
0.78 Vppd. At a full 0.8 Vppd output the HD3 at 100 kHz exceeds the
project's -45 dBc at ff_hot. The power-down current is measured in the fast
range only, with the 5 uA reference taken off, and the slow range's
power-down current is not in the table.

The slow-range supply current misses its stretch target of 50 uA. The
output stages are class A below the coupling corner of the output PMOS gate
(about 330 kHz) and take two thirds of the slow range's current (the 50 kohm
loads' own current included). The corner sits between the slow range's two
HD3 tones, so that at 20 kHz the PMOS current stays nearly fixed and at
100 kHz it takes part of the swing. The slow range's current by branch at
tt, from the headroom testbench on the schematic:

=======================================  ====
Branch                                   uA
=======================================  ====
iref                                     5.00
PMOS master                              1.03
Replica                                  4.64
CMFB error pair                          4.71
Error-pair offset on x                   1.45
Bleed                                    0.54
Tail diode                               0.96
Input tail                               7.85
Output-bias diode                        2.63
Output PMOS, both sides, loads included  54.77
Total                                    83.58
=======================================  ====

Before the CMFB was scaled with the range the slow range drew 103.75 uA, of
which 18.70 uA in the error pair, 4.38 uA in its offset and 3.98 uA in the
tail diode.

Low gain
--------

With agc high the gain from the EMF is 8 dB in both ranges. The rows are the
project's own, from the same run (``signoff run signoff/coopif.toml``, all
three blocks drawn and extracted). The
output noise stays about as in full gain, so the input-referred noise rises
by about the 12 dB step. Low gain draws no more supply current than full
gain, though at ss_cold only by leakage currents, which lie below what the
operating point resolves there (about 6 nA). The slow range's common-mode
rejection is lowest in low gain, because the noise gain stays while the
signal gain falls. It rests on the always-on input NMOS, a stack of two
6.8/4 um devices a side, and holds 40 dB over the 16 samples.
The gain
steps run under a 0.8 Vppd tone (200 kHz
fast, 20 kHz slow), and settling is to 1% of the new amplitude about the new
steady tone. The kick holds a part that no circuit can remove: the output lags
the source by a few degrees, so at the edge the old and the new tone differ
by about 10 mV (fast) and 17 mV (slow) at tt.

.. begin characteristics_low

==================================================  ======  ======  ======  ============  =======
Parameter                                           Min     Typ     Max     Limit         Unit
==================================================  ======  ======  ======  ============  =======
Gain from the EMF, fast range, 200 kHz              7.91    8.01    8.08    7.4 to 8.6    dB
Gain from the EMF, slow range, 20 kHz               7.90    8.05    8.11    7.4 to 8.6    dB
-3 dB bandwidth, fast range                         3.26    4.46    6.19    2.5 to 8      MHz
-3 dB bandwidth, slow range                         323     454     634     250 to 1000   kHz
Input-referred noise, 1 MHz, fast range             43.6    50.4    58.2    64 max        nV/rtHz
HD3, 0.8 Vppd output, 500 kHz, fast range           -70.1   -67.4   -51.2   -45 max       dBc
Differential phase margin, fast range               76.8    84.7    92.7    55 min        deg
Differential phase margin, slow range               106.0   109.1   113.1   55 min        deg
Common-mode phase margin, fast range                62.6    75.7    88.1    45 min        deg
Common-mode phase margin, slow range                69.5    75.8    82.4    45 min        deg
Output common mode, fast range                      0.330   0.379   0.425   0.30 to 0.54  V
Output common mode, slow range                      0.328   0.375   0.421   0.30 to 0.54  V
Supply current above full gain, fast range          -0.162  -0.013  -0.001  0 max         uA
Supply current above full gain, slow range          -0.018  -0.001  -0.000  0 max         uA
Gain in the function testbench, fast range          7.91    8.01    8.08    7.4 to 8.6    dB
Step to low gain, settling to 1%, fast range        0.19    0.20    0.27    10 max        us
Step to full gain, settling to 1%, fast range       0.01    0.02    0.04    10 max        us
Step to low gain, settling to 1%, slow range        1.45    2.61    4.30    50 max        us
Step to full gain, settling to 1%, slow range       0.43    0.94    2.01    50 max        us
Step to low gain, differential kick, fast range     11.0    12.5    14.8    50 max        mV
Step to full gain, differential kick, fast range    7.5     10.6    14.7    50 max        mV
Step to low gain, differential kick, slow range     12.5    18.3    26.8    50 max        mV
Step to full gain, differential kick, slow range    12.5    18.4    26.8    50 max        mV
Output common mode during the steps, fast, least    0.319   0.371   0.417   0.30 min      V
Output common mode during the steps, fast, most     0.370   0.421   0.469   0.54 max      V
Output common mode during the steps, slow, least    0.326   0.374   0.419   0.30 min      V
Output common mode during the steps, slow, most     0.347   0.391   0.433   0.54 max      V
Model fast-range bandwidth against the transistors  0.1     4.5     7.6     10 max        %
==================================================  ======  ======  ======  ============  =======

.. end characteristics_low

Over mismatch
-------------

Sixteen mismatch samples with fixed seeds at the typical corner, from the
same run (``signoff run signoff/coopif.toml``, extracted core).

.. begin mismatch

=====================================================  =======  =====  =====  =====  =====  ===================  ====
Parameter                                              Samples  Min    Mean   Max    Sigma  Limit                Unit
=====================================================  =======  =====  =====  =====  =====  ===================  ====
Output offset, fast range                              16       -4.2   0.0    7.6    2.8    -50 to 50 (project)  mV
Output offset, slow range                              16       -3.5   0.2    5.1    2.6    -50 to 50 (project)  mV
HD3, 0.8 Vppd output, 500 kHz, fast range              16       -69.7  -67.4  -65.0  1.5    -45 max              dBc
Supply rejection, fast range, 1.75 MHz                 16       58.2   71.0   88.1   9.8    40 min (project)     dB
Supply rejection, slow range, 100 kHz                  16       66.5   76.2   96.1   8.3    40 min (project)     dB
Common-mode rejection, fast range, 1.75 MHz            16       55.6   67.8   82.9   5.9    40 min (project)     dB
Common-mode rejection, slow range, 100 kHz             16       58.9   67.3   84.5   7.2    40 min (project)     dB
Output offset, low gain, fast range                    16       -4.2   0.0    7.7    2.8    -50 to 50 (project)  mV
Output offset, low gain, slow range                    16       -3.5   0.2    5.2    2.7    -50 to 50 (project)  mV
Supply rejection, low gain, fast range, 1.75 MHz       16       45.0   60.5   80.9   12.0   40 min (project)     dB
Supply rejection, low gain, slow range, 100 kHz        16       54.5   63.8   82.7   7.9    40 min (project)     dB
Common-mode rejection, low gain, fast range, 1.75 MHz  16       45.3   57.9   67.3   5.4    40 min (project)     dB
Common-mode rejection, low gain, slow range, 100 kHz   16       49.7   58.7   80.2   9.8    40 min (project)     dB
=====================================================  =======  =====  =====  =====  =====  ===================  ====

.. end mismatch

The run also holds the fast-range bandwidth over 16 samples at ss_hot (3.05
MHz least), the output common mode over 16 samples at ss_cold and ff_hot
(0.319 to 0.438 V), and the common-mode loop over 16 samples at ff_hot
(58.1 deg least phase margin in the fast range, 66.0 deg in the slow range).
Over 16 samples at ss_cold, released from power-down, the output common mode
peaks at 0.534 V at most in the fast range and 0.453 V in the slow range,
and in the slow range released with its outputs held high the output common
mode settles within 0.98 us of their release.

The core alone is held in ``signoff run signoff/coopif_core.toml``: zero
DRC errors in the kit's KLayout deck, an LVS match, and the fast-range noise
on the extracted core at every corner.

Behavioural model
-----------------

``model/coopif.va`` is a Verilog-A model of the whole amplifier for system
simulation, compiled by OpenVAF (``make model`` writes
``build/model/coopif.osdi``). Its pins are vdd, vss, inp, inn, outp, outn,
fast, pd and agc. The range, power-down and gain pins are voltages, read
through a smooth step at half the supply, so the model needs no events. It
holds:

- the core's DC gain, two poles and a zero, as ddt() on internal nodes
- a series R and C on each core input, the core's input admittance
- a cubic term, the extra input that the output's swing asks for
- white and flicker input noise of the core
- the feedback network's resistors, with their thermal noise, and its
  band-limit capacitance in each range
- in low gain, the series resistor in each input path and the pad between
  the core's inputs
- the output common mode and the supply current of each range

Every core parameter has a set for each range and gain (a0_fast, a0_slow,
a0_fast_low and a0_slow_low, for example), and the model blends the four
sets with the range and gain pins. Power-down holds full gain, as in the
circuit.

The model testbench (``python3 -m measure model``, run by signoff at each
corner) fits every parameter to block simulations at that corner. The core
with its real loads gives the open-loop gain, the input admittance and the
noise (the noise of the core and bias devices, referred to the core's input)
and a DC sweep of the output swing gives the cubic term. The feedback network
alone gives its admittances in each range and gain, and in low gain the
admittance between the core's inputs gives the pad. The poles and the zero are fitted
with each frequency weighted by the closed loop's sensitivity to the gain
there, up to three times the loop's crossover. A pole or zero that the
response does not need is put far above the band (f2_fast at tt, for
example). The testbench then runs the
model in the AC testbench of the transistors. The fitted parameters are
written to ``model_parameters.json`` and ``model_card.spice`` in each corner's
run folder.

The model is placed as an N device after its library is loaded, with the
card of the wanted corner. The card of the typical corner, from the same
run, is:

.. begin model_card

::

    .model coopif_model coopif
    + a0_fast=422.871
    + a0_fast_low=422.869
    + a0_slow=680.287
    + a0_slow_low=680.275
    + c3_fast=0.000838746
    + c3_fast_low=0.00082747
    + c3_slow=0.000996147
    + c3_slow_low=0.000992775
    + cf_fast=1.4552e-13
    + cf_slow=4.8598e-12
    + cin_fast=2.47739e-12
    + cin_fast_low=2.43377e-12
    + cin_slow=1.43842e-12
    + cin_slow_low=1.42332e-12
    + f1_fast=126629
    + f1_fast_low=125941
    + f1_slow=11517
    + f1_slow_low=11603.7
    + f2_fast=1.15485e+11
    + f2_fast_low=1.10631e+08
    + f2_slow=1.94183e+06
    + f2_slow_low=1.823e+06
    + fz_fast=4.51457e+07
    + fz_fast_low=2.87823e+07
    + fz_slow=9.5188e+06
    + fz_slow_low=7.68872e+06
    + idd_fast=0.000197869
    + idd_fast_low=0.000197856
    + idd_slow=8.34868e-05
    + idd_slow_low=8.34853e-05
    + kf_fast=3.55167e-12
    + kf_fast_low=3.55204e-12
    + kf_slow=3.13442e-12
    + kf_slow_low=3.13443e-12
    + rcin_fast=4331.96
    + rcin_fast_low=3641.98
    + rcin_slow=45474.5
    + rcin_slow_low=37468.4
    + rf=34690.4
    + rin=2858.41
    + rpad=8826.74
    + rser=10098.8
    + sw_fast=2.56222e-17
    + sw_fast_low=2.56101e-17
    + sw_slow=2.84193e-16
    + sw_slow_low=2.84213e-16
    + vocm_fast=0.378743
    + vocm_fast_low=0.378738
    + vocm_slow=0.375481
    + vocm_slow_low=0.375479

.. end model_card

::

    .control
    pre_osdi build/model/coopif.osdi
    .endc
    Namp vdd vss inp inn outp outn fast pd agc coopif_model

The table compares the model with the transistors (extracted core) at each
corner: the bandwidths from the model testbench, HD3 at 0.8 Vppd and 500 kHz
in the fast range from the hd3 testbench and ``make sweeps``, and the
input-referred noise (1 MHz fast, 100 kHz slow) from the noise testbench and
``make sweeps``.

.. begin model

=======  =============  =====  =============  =====  =========  =====  ====================  =====  ====================  =====
Corner   BW fast (MHz)  model  BW slow (kHz)  model  HD3 (dBc)  model  Noise fast (nV/rtHz)  model  Noise slow (nV/rtHz)  model
=======  =============  =====  =============  =====  =========  =====  ====================  =====  ====================  =====
tt       4.52           4.32   458            460    -67.3      -69.0  11.9                  11.9   21.6                  22.0
ss_cold  4.26           4.22   432            433    -70.1      -70.6  11.3                  11.3   19.6                  19.9
ss_hot   3.25           3.00   320            327    -63.2      -66.8  13.9                  14.0   27.2                  27.4
ff_cold  6.38           6.25   645            644    -69.9      -67.8  10.2                  10.2   17.5                  18.0
ff_hot   4.72           4.74   490            494    -51.7      -52.2  12.7                  12.7   24.0                  24.7
=======  =============  =====  =============  =====  =========  =====  ====================  =====  ====================  =====

.. end model

HD3 against amplitude
~~~~~~~~~~~~~~~~~~~~~

From the model at each corner (``make sweeps``), in dBc, against the output
amplitude in Vppd. The fast range is driven at 500 kHz and the slow range
at 50 kHz. The model has no clipping. In the slow range at ss_cold the
transistors' output stops at about 1.13 Vppd (the DC swing sweep of the model
testbench), so the model's last point there is beyond what the circuit can
give.

Fast range, 500 kHz:

.. begin hd3_fast

=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   0.1     0.2    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -105.0  -93.0  -86.0  -81.0  -77.1  -73.9  -71.3  -69.0  -66.9  -65.1  -63.5  -62.0
ss_cold  -106.7  -94.7  -87.6  -82.6  -78.8  -75.6  -72.9  -70.6  -68.6  -66.8  -65.1  -63.6
ss_hot   -103.0  -91.0  -83.9  -79.0  -75.1  -71.9  -69.3  -67.0  -64.9  -63.1  -61.5  -60.0
ff_cold  -104.0  -92.0  -84.9  -79.9  -76.1  -72.9  -70.2  -67.9  -65.9  -64.1  -62.4  -60.9
ff_hot   -88.2   -76.1  -69.1  -64.1  -60.3  -57.2  -54.5  -52.3  -50.3  -48.5  -47.0  -45.5
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. end hd3_fast

Fast range in low gain, 500 kHz:

.. begin hd3_low_fast

=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   0.1     0.2    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -105.2  -93.1  -86.1  -81.1  -77.2  -74.1  -71.4  -69.1  -67.1  -65.3  -63.6  -62.1
ss_cold  -106.9  -94.8  -87.8  -82.8  -78.9  -75.7  -73.1  -70.8  -68.7  -66.9  -65.3  -63.8
ss_hot   -102.6  -90.5  -83.5  -78.5  -74.6  -71.5  -68.8  -66.5  -64.5  -62.6  -61.0  -59.5
ff_cold  -105.2  -93.2  -86.1  -81.1  -77.3  -74.1  -71.4  -69.1  -67.1  -65.3  -63.6  -62.1
ff_hot   -87.7   -75.7  -68.6  -63.7  -59.8  -56.7  -54.1  -51.8  -49.9  -48.1  -46.5  -45.1
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. end hd3_low_fast

Slow range, 50 kHz:

.. begin hd3_slow

=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   0.1     0.2    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -103.4  -91.4  -84.3  -79.3  -75.5  -72.3  -69.6  -67.3  -65.3  -63.5  -61.8  -60.3
ss_cold  -101.0  -89.0  -81.9  -76.9  -73.1  -69.9  -67.2  -64.9  -62.9  -61.1  -59.5  -58.0
ss_hot   -98.7   -86.7  -79.6  -74.6  -70.8  -67.6  -65.0  -62.7  -60.6  -58.8  -57.2  -55.7
ff_cold  -106.8  -94.7  -87.7  -82.7  -78.8  -75.7  -73.0  -70.7  -68.6  -66.8  -65.2  -63.7
ff_hot   -84.7   -72.7  -65.7  -60.7  -56.9  -53.8  -51.2  -49.0  -47.0  -45.3  -43.7  -42.4
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. end hd3_slow

All five corners ran. At ff_hot the model's HD3 rises above -45 dBc beyond
about 1.0 Vppd in the slow range and at 1.2 Vppd in the fast range. The
specification sets HD3 only at 0.8 Vppd in the fast range, where the worst
corner (ff_hot) gives -52.8 dBc in the model and -52.7 dBc on the transistors.

Integrated noise
~~~~~~~~~~~~~~~~

From the model at each corner (``make sweeps``), differential, in uVrms. The
fast range is integrated from 10 kHz to 2.5 MHz and the slow range from
1 kHz to 250 kHz, each up to the least bandwidth that the specification
allows. The input figure is referred to the source EMF.

.. begin noise

=======  ====================  ===================  ====================  ===================
Corner   Fast, output (uVrms)  Fast, input (uVrms)  Slow, output (uVrms)  Slow, input (uVrms)
=======  ====================  ===================  ====================  ===================
tt       184                   19.1                 112                   11.5
ss_cold  174                   18.1                 102                   10.4
ss_hot   208                   22.4                 134                   14.2
ff_cold  160                   16.4                 93                    9.5
ff_hot   206                   20.4                 123                   12.8
=======  ====================  ===================  ====================  ===================

.. end noise

Curves
------

Gain from the source EMF at the five corners in full gain and in low gain,
fast range solid and slow range dashed (ac testbench of ``signoff run
signoff/coopif.toml``, extracted core):

.. image:: coopif_gain.png

Input-referred noise density in full gain and, fast range only, in low gain
(noise testbench of the same run, extracted core):

.. image:: coopif_noise.png

The gain steps at tt, to low gain and back under a 0.8 Vppd tone (agc_step
testbench of the same run, extracted core):

.. image:: coopif_agc_step.png

HD3 against output amplitude, from the model (``make sweeps``); the cross is
the specification's limit at 0.8 Vppd in the fast range:

.. image:: coopif_hd3.png

The tables and plots are written by ``python tools/datasheet.py
build/signoff/coopif build/sweeps/sweeps.json build/signoff/coopif_core``
(``make datasheet``) after ``make sweeps`` and a sign-off run of both
configurations.

Layout
------

.. begin area

The drawn core is 71,867 um2.

.. end area

It holds both stages, the CMFB with its replica and the compensation
capacitors, in 355.6 x 202.1 um. The input PMOS pair is common-centroid, the
NMOS pair and the replica are interleaved, and the two output stages with
their Miller capacitor arrays stand on either side of the input stage,
mirrored. The feedback network (120.6 x 110.2 um) and the bias block
(101.6 x 50.0 um) are drawn as blocks of their own and sit under the core,
so the whole amplifier (``build/layout/coopif.gds``) is 355.6 x 341.4 um
(0.121 mm2). The inputs and the control pins are on the bottom edge, the
outputs on the top edge, and the supplies run on two 2 um Metal4 straps to
the bottom edge. The pictures are rendered by ``make picture``
(``tools/render_layout.py``).

.. image:: coopif_layout.png

Application notes
-----------------

- The inputs must float. coopif sets its own input common mode through the
  feedback resistors, equal to the output common mode.
- The start-up figure times the output common mode alone. The differential
  gain settles several microseconds later, slowest in the slow range at
  ss_cold, so allow for this before the output is used after power-down.
- With no input, a change of range needs no wait: the outputs stay within
  5 mV (differential) and 30 mV (common mode) of their final values, or
  settle within 0.1 us.
- The output offset changes with the range, by up to 6.8 mV over the 16
  mismatch samples at tt (op testbench, sign-off run), because nine tenths of
  each input NMOS are switched off in the slow range. A receiver that removes the offset should do so
  again after a change of range.
- The gain step belongs at the start of an AGC loop, ahead of the
  harmonic-reject mixer, whose linear input range is limited. Switch to low
  gain once the output nears 0.8 Vppd and back to full gain only about 14 dB
  below that, so that the loop does not toggle on a signal at the threshold.
  The step settles within 0.3 us in the fast range and 5 us in the slow range,
  so it can be taken between symbols. The input-referred noise rises by about
  the step (58 nV/rtHz at 1 MHz at ss_hot), which is tolerable because low
  gain is used only with signals at least 12 dB above sensitivity.
- The step to low gain turns the full-gain switches off slowly (in about 0.1 us)
  to keep their channel charge from pulling the output common mode down.
  agc should not toggle faster than every few microseconds.
- coopif has no logic. Range, power-down and gain go straight into
  transistor inverters, so no logic testbench, reset test, OpenROAD flow or
  logic fault applies.
