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
process against the opposite passive corner, and sf and fs). Every limit
holds there. The least common-mode phase margin in the fast range is at ff
with high-R, high-C passives and -20 C, 59.8 deg, and 50.5 deg in the worst
of 16 mismatch samples. The table is
in the design notes, under Crossed corners.

Electrical characteristics
--------------------------

The table holds the least, typical and greatest value over the five corners.
Every figure comes from ``signoff run signoff/coopif.toml``, whose testbenches
simulate the drawn core as extracted by Magic (with its wiring capacitance)
inside the schematic bias block and feedback network. The model row compares
the Verilog-A model with those transistors at each corner. A limit is the
specification's, or the project's own where it says so. Supply and
common-mode rejection are given over mismatch only, in the next table,
because on the nominal circuit they depend only on the layout's small
asymmetry.

.. begin characteristics

==================================================  =====  =====  =====  ======================  =======
Parameter                                           Min    Typ    Max    Limit                   Unit
==================================================  =====  =====  =====  ======================  =======
Gain from the EMF, fast range, 200 kHz              19.89  20.06  20.09  19.4 to 20.6            dB
Gain from the EMF, fast range, 1.75 MHz             20.13  20.38  20.38  none                    dB
Gain from the EMF, slow range, 20 kHz               19.79  20.02  20.02  19.4 to 20.6            dB
Gain from the EMF, slow range, 100 kHz              19.19  19.58  19.71  none                    dB
-3 dB bandwidth, fast range                         3.21   4.46   6.28   2.5 to 8                MHz
-3 dB bandwidth, slow range                         328    470    661    250 to 1000             kHz
Input-referred noise, 1 MHz, fast range             10.2   11.9   13.9   16 max                  nV/rtHz
Input-referred noise, 100 kHz, slow range           19.2   23.6   29.3   40 max (stretch)        nV/rtHz
HD3, 0.8 Vppd output, 500 kHz, fast range           -70.3  -67.5  -51.9  -45 max                 dBc
HD3, 0.8 Vppd output, 20 kHz, slow range            -64.0  -59.9  -50.0  -45 max (project)       dBc
HD3, 0.8 Vppd output, 100 kHz, slow range           -57.6  -56.6  -48.4  -45 max (project)       dBc
Differential phase margin, fast range               78.5   86.6   94.6   55 min                  deg
Differential phase margin, slow range               106.9  110.3  113.7  55 min                  deg
Common-mode phase margin, fast range                65.1   78.6   88.6   45 min                  deg
Common-mode phase margin, slow range                71.0   76.8   82.3   45 min                  deg
Output common mode, fast range                      0.331  0.379  0.425  0.30 to 0.54 (project)  V
Output common mode, slow range                      0.329  0.376  0.419  0.30 to 0.54 (project)  V
Supply current, fast range, tt only                 198    198    198    240 max                 uA
Supply current, slow range, tt only                 84     84     84     50 max (stretch)        uA
Supply current in power-down                        0.001  0.013  0.331  1 max (project)         uA
Start-up from power-down, worst starting state      0.8    1.2    2.1    20 max                  us
Settling after a change to the slow range           0.00   0.00   0.00   20 max (project)        us
Settling after a change to the fast range           0.04   0.04   0.05   20 max (project)        us
Whole circuit, worst gain error of the ranges       0.06   0.06   0.23   0.6 max                 dB
Model fast-range bandwidth against the transistors  0.7    4.5    7.6    10 max                  %
==================================================  =====  =====  =====  ======================  =======

.. end characteristics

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
project's own, from the same run (``signoff run signoff/coopif.toml``,
extracted core, bias block and feedback network on the schematic). The
output noise stays about as in full gain, so the input-referred noise rises
by about the 12 dB step. The slow range's supply current in low gain is
3.3 nA above full gain at ss_hot, and its common-mode rejection falls to
37.8 dB in one of 16 mismatch samples; both stand on the pending list. The gain steps run under a 0.8 Vppd tone (200 kHz
fast, 20 kHz slow), and settling is to 1% of the new amplitude about the new
steady tone. The kick holds a part that no circuit can remove: the output lags
the source by a few degrees, so at the edge the old and the new tone differ
by about 10 mV (fast) and 17 mV (slow) at tt.

.. begin characteristics_low

==================================================  ======  ======  ======  ============  =======
Parameter                                           Min     Typ     Max     Limit         Unit
==================================================  ======  ======  ======  ============  =======
Gain from the EMF, fast range, 200 kHz              7.90    8.01    8.07    7.4 to 8.6    dB
Gain from the EMF, slow range, 20 kHz               7.80    7.96    8.02    7.4 to 8.6    dB
-3 dB bandwidth, fast range                         3.22    4.40    6.08    2.5 to 8      MHz
-3 dB bandwidth, slow range                         331     466     649     250 to 1000   kHz
Input-referred noise, 1 MHz, fast range             43.6    50.4    58.2    64 max        nV/rtHz
HD3, 0.8 Vppd output, 500 kHz, fast range           -70.2   -67.5   -51.4   -45 max       dBc
Differential phase margin, fast range               79.3    87.6    96.0    55 min        deg
Differential phase margin, slow range               107.3   110.5   114.0   55 min        deg
Common-mode phase margin, fast range                64.1    77.9    87.3    45 min        deg
Common-mode phase margin, slow range                71.0    76.7    82.2    45 min        deg
Output common mode, fast range                      0.330   0.379   0.425   0.30 to 0.54  V
Output common mode, slow range                      0.329   0.376   0.419   0.30 to 0.54  V
Supply current above full gain, fast range          -0.621  -0.425  -0.264  0 max         uA
Supply current above full gain, slow range          -0.013  -0.004  0.003   0 max         uA
Gain in the function testbench, fast range          7.90    8.01    8.07    7.4 to 8.6    dB
Step to low gain, settling to 1%, fast range        0.14    0.20    0.28    10 max        us
Step to full gain, settling to 1%, fast range       0.01    0.02    0.04    10 max        us
Step to low gain, settling to 1%, slow range        1.33    2.46    4.13    50 max        us
Step to full gain, settling to 1%, slow range       0.39    0.85    1.87    50 max        us
Step to low gain, differential kick, fast range     7.4     10.4    14.6    50 max        mV
Step to full gain, differential kick, fast range    7.4     10.4    14.5    50 max        mV
Step to low gain, differential kick, slow range     12.0    17.5    25.5    50 max        mV
Step to full gain, differential kick, slow range    12.0    17.5    25.6    50 max        mV
Output common mode during the steps, fast, least    0.315   0.364   0.409   0.30 min      V
Output common mode during the steps, fast, most     0.382   0.432   0.476   0.54 max      V
Output common mode during the steps, slow, least    0.326   0.373   0.417   0.30 min      V
Output common mode during the steps, slow, most     0.350   0.392   0.432   0.54 max      V
Model fast-range bandwidth against the transistors  0.2     4.4     7.6     10 max        %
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
Output offset, fast range                              16       -5.7   0.5    6.6    3.9    -50 to 50 (project)  mV
Output offset, slow range                              16       -11.7  -0.4   6.1    5.3    -50 to 50 (project)  mV
HD3, 0.8 Vppd output, 500 kHz, fast range              16       -69.6  -67.4  -65.3  1.2    -45 max              dBc
Supply rejection, fast range, 1.75 MHz                 16       61.5   69.8   79.2   5.0    40 min (project)     dB
Supply rejection, slow range, 100 kHz                  16       64.6   73.8   84.3   4.5    40 min (project)     dB
Common-mode rejection, fast range, 1.75 MHz            16       59.6   67.8   86.6   6.3    40 min (project)     dB
Common-mode rejection, slow range, 100 kHz             16       48.3   63.5   81.0   10.4   40 min (project)     dB
Output offset, low gain, fast range                    16       -5.7   0.5    6.6    3.9    -50 to 50 (project)  mV
Output offset, low gain, slow range                    16       -11.8  -0.4   6.1    5.3    -50 to 50 (project)  mV
Supply rejection, low gain, fast range, 1.75 MHz       16       51.0   58.5   71.9   6.5    40 min (project)     dB
Supply rejection, low gain, slow range, 100 kHz        16       52.0   61.4   72.4   4.6    40 min (project)     dB
Common-mode rejection, low gain, fast range, 1.75 MHz  16       48.0   56.6   67.8   5.6    40 min (project)     dB
Common-mode rejection, low gain, slow range, 100 kHz   16       37.8   52.7   70.6   10.3   40 min (project)     dB
=====================================================  =======  =====  =====  =====  =====  ===================  ====

.. end mismatch

The run also holds the fast-range bandwidth over 16 samples at ss_hot (3.04
MHz least), the output common mode over 16 samples at ss_cold and ff_hot
(0.320 to 0.441 V), and the common-mode loop over 16 samples at ff_hot
(58.6 deg least phase margin in the fast range, 68.5 deg in the slow range).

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
    + a0_fast=408.228
    + a0_fast_low=408.226
    + a0_slow=410.772
    + a0_slow_low=410.761
    + c3_fast=0.000868446
    + c3_fast_low=0.000855828
    + c3_slow=0.00165955
    + c3_slow_low=0.00180648
    + cf_fast=1.40911e-13
    + cf_slow=4.85384e-12
    + cin_fast=2.06836e-12
    + cin_fast_low=2.0222e-12
    + cin_slow=1.06266e-12
    + cin_slow_low=1.04196e-12
    + f1_fast=132108
    + f1_fast_low=131443
    + f1_slow=19603.9
    + f1_slow_low=19742.8
    + f2_fast=1.16222e+11
    + f2_fast_low=1.26013e+08
    + f2_slow=1.88576e+06
    + f2_slow_low=1.77681e+06
    + fz_fast=4.16519e+07
    + fz_fast_low=2.81984e+07
    + fz_slow=8.31446e+06
    + fz_slow_low=6.93567e+06
    + idd_fast=0.000198069
    + idd_fast_low=0.000198061
    + idd_slow=8.3586e-05
    + idd_slow_low=8.35905e-05
    + kf_fast=3.6537e-12
    + kf_fast_low=3.654e-12
    + kf_slow=1.07537e-11
    + kf_slow_low=1.07542e-11
    + rcin_fast=5976.12
    + rcin_fast_low=5026.73
    + rcin_slow=84123
    + rcin_slow_low=69970.5
    + rf=34690.4
    + rin=2858.41
    + rpad=8826.74
    + rser=10098.8
    + sw_fast=2.55163e-17
    + sw_fast_low=2.55073e-17
    + sw_slow=3.0116e-16
    + sw_slow_low=3.01184e-16
    + vocm_fast=0.378814
    + vocm_fast_low=0.378809
    + vocm_slow=0.375682
    + vocm_slow_low=0.375679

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
tt       4.46           4.26   470            471    -67.5      -68.7  11.9                  11.9   23.6                  24.4
ss_cold  4.17           4.13   423            424    -70.3      -70.3  11.3                  11.3   22.1                  22.8
ss_hot   3.21           2.97   328            333    -63.4      -66.6  13.9                  14.0   29.3                  30.2
ff_cold  6.28           6.16   661            660    -70.1      -67.6  10.2                  10.2   19.2                  19.9
ff_hot   4.68           4.71   521            523    -51.9      -52.1  12.7                  12.7   25.5                  26.5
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
tt       -104.8  -92.8  -85.7  -80.7  -76.9  -73.7  -71.0  -68.7  -66.7  -64.9  -63.2  -61.8
ss_cold  -106.4  -94.4  -87.4  -82.4  -78.5  -75.3  -72.7  -70.4  -68.3  -66.5  -64.9  -63.4
ss_hot   -102.8  -90.8  -83.7  -78.7  -74.9  -71.7  -69.0  -66.7  -64.7  -62.9  -61.2  -59.7
ff_cold  -103.8  -91.8  -84.7  -79.7  -75.9  -72.7  -70.0  -67.7  -65.7  -63.9  -62.2  -60.7
ff_hot   -88.1   -76.1  -69.1  -64.1  -60.3  -57.1  -54.5  -52.3  -50.3  -48.5  -46.9  -45.5
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. end hd3_fast

Fast range in low gain, 500 kHz:

.. begin hd3_low_fast

=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   0.1     0.2    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -105.0  -92.9  -85.9  -80.9  -77.0  -73.9  -71.2  -68.9  -66.8  -65.0  -63.4  -61.9
ss_cold  -106.6  -94.5  -87.5  -82.5  -78.6  -75.5  -72.8  -70.5  -68.5  -66.6  -65.0  -63.5
ss_hot   -102.3  -90.3  -83.3  -78.3  -74.4  -71.2  -68.6  -66.3  -64.2  -62.4  -60.8  -59.3
ff_cold  -103.2  -91.1  -84.1  -79.1  -75.3  -72.1  -69.4  -67.1  -65.1  -63.3  -61.6  -60.1
ff_hot   -87.7   -75.6  -68.6  -63.7  -59.8  -56.7  -54.1  -51.8  -49.8  -48.1  -46.5  -45.1
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

.. end hd3_low_fast

Slow range, 50 kHz:

.. begin hd3_slow

=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner   0.1     0.2    0.3    0.4    0.5    0.6    0.7    0.8    0.9    1.0    1.1    1.2
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt       -99.2   -87.2  -80.1  -75.2  -71.3  -68.1  -65.5  -63.2  -61.2  -59.3  -57.7  -56.2
ss_cold  -95.6   -83.5  -76.5  -71.5  -67.7  -64.5  -61.9  -59.6  -57.5  -55.7  -54.1  -52.6
ss_hot   -94.6   -82.5  -75.5  -70.5  -66.6  -63.5  -60.8  -58.6  -56.5  -54.8  -53.1  -51.7
ff_cold  -101.6  -89.6  -82.5  -77.5  -73.7  -70.5  -67.9  -65.5  -63.5  -61.7  -60.1  -58.6
ff_hot   -86.3   -74.3  -67.2  -62.3  -58.5  -55.3  -52.7  -50.5  -48.5  -46.8  -45.2  -43.8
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
tt       184                   19.1                 134                   13.7
ss_cold  174                   18.2                 124                   12.8
ss_hot   207                   22.4                 158                   16.7
ff_cold  160                   16.4                 111                   11.3
ff_hot   205                   20.4                 140                   14.7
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

The drawn core is 107,417 um2.

.. end area

It holds both stages, the CMFB with its replica and the compensation
capacitors. The bias block and the feedback network are placed beside it and
are not drawn yet, so their area is not included. The input PMOS pair is
common-centroid, the NMOS pair and the replica are interleaved, and the
Miller capacitor arrays are mirrored. The picture is rendered from
``build/layout/coopif_core.gds`` by ``make picture`` (``tools/render_layout.py``).

.. image:: coopif_core_layout.png

Application notes
-----------------

- The inputs must float. coopif sets its own input common mode through the
  feedback resistors, equal to the output common mode.
- Start-up from power-down takes at most about 2 us (ss_cold). A change of
  range needs no wait: the outputs stay within 5 mV (differential) and 30 mV
  (common mode) of their final values, or settle within 0.1 us.
- The output offset changes with the range, by -15.8 to +6.3 mV over the 16
  mismatch samples at tt, because nine tenths of each input NMOS are switched
  off in the slow range. A receiver that removes the offset should do so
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
