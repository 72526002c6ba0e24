# coopif

coopif is a low-noise, fully differential IF amplifier for the receiver of a
wireless sensor node, on IHP SG13G2 sg13_lv transistors at 1.2 V. It takes the
floating output of a passive mixer and gives 20 dB of closed-loop gain from the
source EMF, in a fast range for a 1.75 MHz IF or a slow range for a 100 kHz IF,
chosen by a pin. The input stage reuses its current: each input drives a
stacked NMOS and PMOS, so one tail current gives gmn + gmp. The input-referred
noise is 16 nV/rtHz or less at 1 MHz. A third pin drops the gain by 12 dB, to
8 dB, for the AGC step of the receiver.

```
              Rf (12 units) || Cf, + Cs through a switch in the slow range
           +-------/\/\/\-------||-------+
  inp --/\/\/--+                         |       +------------ coopif_core ------------+
        Rin    +--> gp ----------------------->  | current-reuse pair --> o1p, o1n     |--> outp
  inn --/\/\/--+--> gn ----------------------->  | class-AB output stage, Miller Cc    |--> outn
        Rin    |                         |       | CMFB: sense R, replica, error pair  |
           +-------/\/\/\-------||-------+       +-------------------------------------+
              coopif_feedback                        ^ bias currents, range, power-down
  iref, fast, pd, agc --> coopif_bias -------------------+
```

## Results

The figures are from `signoff run signoff/coopif.toml`, the worst over the
five corners unless a corner is named. They are simulated on the three
drawn blocks (core, feedback network and bias block), each extracted with
its capacitance by Magic, with the wires between the blocks loaded as the
extraction of the whole amplifier gives them (`benches/wires.inc`). The
model row compares the Verilog-A model with those transistors at each
corner. The datasheet, `doc/datasheet.rst`,
gives the full table with typical values, the figures over mismatch, and the
model's sweeps.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Gain from the EMF, fast range, 200 kHz | 19.4 to 20.6 dB | 19.90 to 20.09 dB | ff_hot, ss_hot |
| Gain from the EMF, slow range, 20 kHz | 19.4 to 20.6 dB | 19.89 to 20.11 dB | ff_hot, tt |
| Fast-range -3 dB bandwidth | 2.5 to 8 MHz | 3.25 to 6.39 MHz | ss_hot, ff_cold |
| Fast-range bandwidth, 16 mismatch samples | 2.5 to 8 MHz | 3.05 MHz | ss_hot |
| Slow-range -3 dB bandwidth | 250 to 1000 kHz | 320 to 645 kHz | ss_hot, ff_cold |
| Input-referred noise, 1 MHz, fast | 16 nV/rtHz | 13.9 nV/rtHz | ss_hot |
| Input-referred noise, 100 kHz, slow (stretch) | 40 nV/rtHz | 27.2 nV/rtHz | ss_hot |
| Differential phase margin, fast / slow | 55 deg | 75.9 / 105.7 deg | ff_hot |
| Common-mode phase margin, fast / slow | 45 deg | 62.2 / 69.5 deg | ff_cold, ff_hot |
| Common-mode phase margin, 16 samples, fast / slow | 45 deg | 58.1 / 66.0 deg | ff_hot |
| HD3, 0.8 Vppd, 500 kHz, fast | -45 dBc | -51.7 dBc | ff_hot |
| HD3, 16 mismatch samples | -45 dBc | -65.0 dBc | tt |
| Supply current, fast, tt | 240 uA | 198 uA | tt |
| Supply current, slow, tt (stretch) | 50 uA | 83.5 uA, missed | tt |
| Whole circuit, worst gain error | 0.6 dB | 0.13 dB | ff_hot |
| Output common mode settled, from the outputs' release, worst starting state | 20 us | 2.1 us | ss_cold |
| Model bandwidth against transistors | 10 % | 7.6 % | ss_hot |

The start-up row (output common mode settled) times the common mode alone,
from the outputs' release 5 us after power-down ends (or from the end of a 5
us supply ramp). The differential output settles several microseconds later,
slowest in the slow range at ss_cold.

The project adds rows of its own. In `signoff/coopif.toml`, on the extracted
core: the output common mode in its 0.30 to 0.54 V window (over 16 samples
at ss_cold and ff_hot as well), the common-mode loop gain and sign seen by
the loop probe (over 16 samples at ff_hot as well), each start-up case in
each range, settling after a change of range (20 us), the output common mode
through a change of range each way under a 0.4 Vppd tone and after release
from power-down in each range (the same 0.30 to 0.54 V, after release over
16 samples at ss_cold as well, with the slow range's start-up from its
outputs held high), the power-down current in the fast range (1 uA), and
over 16 samples at tt the output offset (50 mV) and the supply and
common-mode rejection at each range's IF (40 dB). The model's own fast and
slow bandwidths are held to the specification's windows, and HD3 in the slow
range with a 40 mV peak EMF at 20 kHz (0.8 Vppd output) and at 100 kHz (0.73
to 0.78 Vppd output, since the gain there is below 20 dB), -45 dBc at every
corner (-48.1 dBc at 20 kHz at ss_cold and -47.3 dBc at 100 kHz at ff_hot).
At a full 0.8 Vppd output the HD3 at 100 kHz exceeds -45 dBc at ff_hot. In
`signoff/coopif_schematic.toml`, on the schematic because they read devices
by name: the saturation of the stack devices in both ranges and the recovery
sinks idle at the operating point (over 16 samples at ff_hot as well).
Every one of these rows, driven as its testbench drives it, is met at every
corner.

`signoff run signoff/coopif_core.toml` holds the drawn core alone: zero
errors in the kit's KLayout DRC, an LVS match, and the noise row on the
extracted core at every corner (13.9 nV/rtHz worst, ss_hot). The feedback
network and the bias block have configurations of their own in the same way
(`signoff/coopif_feedback.toml` with the fast-range gain, 19.89 to
20.09 dB, and `signoff/coopif_bias.toml` with the fast-range supply current,
198 uA at tt), and so has the whole amplifier (see Layout).

Six planted faults are caught, each a patch in `tests/faults/` applied to a
copy: the CMFB error pair with swapped inputs (the output common-mode row
fails), the range switches on the wrong polarity (two entries: the fast
bandwidth fails on the transistors, and the model's own fast bandwidth fails
too, because the model takes its feedback values from the same network), the
output PMOS gate's bias resistor in rhigh instead of rppd (the slow-range HD3
at 20 kHz fails), the gain switches on the wrong polarity of agc (the
low-gain gain row fails), one finger of the input pair drawn to the wrong
side (LVS of the core fails), and one feedback unit of the positive side
wired into the negative side's string (LVS of the feedback network fails).
The range and gain faults change the netlist and the drawn network alike.

## Low gain

With agc high the gain from the EMF is 8 dB in both ranges. Each input
resistor gets a series section of 10.15 kohm on its amplifier side, which an
80/0.13 um NMOS shorts in full gain, and a pad of 8.7 kohm joins gp and gn in
low gain. The core then sees about the same source resistance in both gains,
so both loops and both bands stay as they are and the outputs drive the same
network. The project's rows in low gain are in `signoff/coopif.toml`: the
gain at 200 kHz and 20 kHz (8 dB +-0.6 dB), the band edges in the
specification's windows, both loops' phase margins, HD3 at 0.8 Vppd and
500 kHz, the noise at 1 MHz (64 nV/rtHz, the full-gain limit times the
step), the supply current against full gain, a step to low gain and back
under a running tone in each range (settling to 1%, kick, output common mode
throughout), the model's low-gain band, and the offset, common-mode window
and rejection over the same mismatch samples as in full gain. The datasheet
gives their figures. Every one is met at every corner and over its samples.
The slow range's common-mode rejection in low gain rests on the always-on
input NMOS, which alone takes the input common mode in that range. Each side's
is a stack of two 6.8/4 um devices, 13.6 times a unit's area, and the
rejection is at least 49.7 dB over the 16 samples at tt (38.9 dB at 3.4 times
a unit's area, on the first drawn core). The supply current in low gain stays below full gain at every
corner, but at ss_cold only by leakage currents that lie below what the
operating point resolves (about 6 nA, design notes, Simulation time).

## Slow-range current

The slow range serves a 100 kHz IF. Its CMFB error pair and offset current
run at a quarter of their fast-range values, with the tail mirror at 8:1
instead of 20:1, which took the slow range from 104 to 83.6 uA at tt. The
branch currents, from the headroom testbench on the schematic at tt:

| Branch | Before (uA) | After (uA) |
|---|---|---|
| iref | 5.00 | 5.00 |
| PMOS master | 1.03 | 1.03 |
| Replica | 4.64 | 4.64 |
| CMFB error pair | 18.70 | 4.71 |
| Error-pair offset on x | 4.38 | 1.45 |
| Bleed | 0.54 | 0.54 |
| Tail diode | 3.98 | 0.96 |
| Input tail | 8.09 | 7.85 |
| Output-bias diode | 2.63 | 2.63 |
| Output PMOS, both sides (loads included) | 54.74 | 54.77 |
| Total | 103.75 | 83.58 |

The output stages now take two thirds of it. Below the coupling corner of
the output PMOS gate they are class A, and a class A stage needs about 18 uA
a side to drive the 50 kohm loads through 0.8 Vppd. Four attempts at a
class-AB stage for the slow range are recorded in the design notes (Slow
range at a lower current). The first three each missed a row. The fourth
draws 48.7 uA at tt and holds every row we could run on the schematic, but
it is not yet drawn, so the netlists keep the class-A stage and the stretch
row stays missed. The coupling corner itself now sits at about 330 kHz, on an rppd
bias resistor, between the slow range's 20 kHz tone, where a partly coupled
PMOS current would lead the load current and cut off the output NMOS at
ss_cold, and its 100 kHz tone, where the stage needs some of the PMOS's push.

## Pending

The pending list (`signoff/pending`) holds every row and part not met or not
built yet, and CI prints it: the stretch row on the slow-range current, the
project's aim of 52 degrees for the fast range's common-mode margin over
mismatch at its weakest crossing (`make crossed`: 40.5 degrees at
ff_cold_wcs, under the specification's 45 there too), the model testbench
that stops at one crossing on its check of the feedback network, a
measurement that resolves the low-gain supply rows at ss_cold, one planted
fault's run whose operating point still comes from ngspice's transient
fallback, schematic runs of the models configuration, and the IF strip,
which is not built yet.

## Model

`model/coopif.va` is a Verilog-A model of the amplifier, with the range,
power-down and gain pins read as voltages. It contains the core's DC gain, two
poles and a zero, its input admittance, a cubic term, white and flicker input
noise, the feedback network's resistors and its capacitance in each range, and
the series resistors and pad of low gain. The core's parameters are fitted in
each range and gain.
`make model` compiles it with OpenVAF into `build/model/coopif.osdi`. Its
parameters are fitted at each corner by the model testbench (`python3 -m
measure model`), from runs of the core with its real loads and of the
feedback network alone, and the testbench then compares the model's
bandwidth with the transistors' in both gains. `make sweeps` runs the model's
HD3 against amplitude in both gains and its integrated noise at the five
corners.

## Logic

coopif has no logic. The range, power-down and gain pins drive
transistor-level inverters and one NAND in the bias block, so the verification's logic parts (a
self-checking testbench, a reset test in Icarus, the OpenROAD flow and a
logic fault) do not apply.

## Layout

Each block is drawn by its own gdstk script from the kit's KLayout PCells and
built into `build/layout/` by `make layout`. No GDS is committed.

| Block | Script | Size | Area |
|---|---|---|---|
| coopif_core (both stages, CMFB, compensation) | `layout/coopif_core.py` and three group modules | 355.6 x 202.1 um | 0.072 mm2 |
| coopif_feedback (resistors, capacitors, range and gain switches) | `layout/coopif_feedback.py` | 120.6 x 110.2 um | 0.013 mm2 |
| coopif_bias (mirrors, control gates) | `layout/coopif_bias.py` | 101.6 x 50.0 um | 0.005 mm2 |
| coopif, the whole amplifier | `layout/coopif.py` | 355.6 x 341.4 um | 0.121 mm2 |

![coopif_core layout](doc/coopif_core_layout.png)

`layout/coopif.py` places the core, the feedback network and the bias block
and wires them into `build/layout/coopif.gds` (cell `coopif`), also by `make
layout`. The core has all its pins on its bottom edge; under it, a band of
wiring rows, and under the band the bias block (left) and the feedback
network (right). The inputs, the control pins and the supplies are on the
bottom edge, the outputs on the top edge. `signoff run
signoff/coopif_top.toml` holds it to zero DRC errors, an LVS match and the
fast-range noise row on the fully extracted amplifier (13.92 nV/rtHz worst,
ss_hot). The wires between the blocks that the models configuration loads
(`benches/wires.inc`) are written by `python tools/wires.py` from the
extractions of the four drawn configurations (`signoff extract`). The whole
amplifier's own noise testbench (`benches/noise_top.sp`) loads none, since
its extraction already holds them.

![coopif layout](doc/coopif_layout.png)

## Use

On a fresh machine, with the tools below installed:

```
make          # the amplifier characterised at the typical corner, with its results table
make check    # the layout, then the tests: pytest, then signoff run on each configuration in signoff/
```

`make headroom` writes the five-corner operating-point table into
`doc/design_notes.rst`, and `make picture` renders the core and the whole
amplifier into `doc/coopif_core_layout.png` and `doc/coopif_layout.png`.
`make sweeps` runs the model's sweeps (too long for CI). `make crossed` runs every testbench except rejection once at the
thirteen crossings of supply, temperature and process in
`crossed/corners.toml`, which the locked corners leave out, beside the locked
corners, and writes the table into `doc/design_notes.rst`, misses included;
it ends with an error while any row misses or goes unmeasured at a crossing,
which it does now (Pending). After `make sweeps` and `make signoff`, `make datasheet` writes
the datasheet's tables and plots from their results. CI runs `.ci/run`, which installs what it uses
and then runs `make check`.

## Tools

- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`
- `signoff`, the project's sign-off command. Only a run whose last line is
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
  failed stands on the pending list.
- Python 3.11 or newer. `make` installs numpy, pytest and gdstk, pinned in
  `requirements.txt`, into `build/venv`.
- KLayout's Python module, for the kit's PCells and the layout picture. The
  layout script runs it as `$PYTHON_EXE`. Unset, `make` takes the `python3`
  on PATH before it puts its own venv first, and `make kit-python` (which
  `.ci/run` calls too) stops with one line if that interpreter has no klayout.
- KLayout, Magic and Netgen, which signoff runs for DRC, extraction and LVS.
- OpenVAF, which compiles the Verilog-A model.
- matplotlib, for the datasheet's plots only. `make datasheet` installs it
  from `requirements-doc.txt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlists/` | one SPICE subcircuit a file, named as its cell, and the top level `coopif.spice` |
| `layout/` | the layout scripts of the core (with its group modules), the feedback network, the bias block and the whole amplifier, and the PCell generator |
| `benches/` | ngspice testbenches, one for each group of rows, the shared starting node values, and in `benches/model/` the model testbench's decks |
| `measure/` | Python that turns the testbenches' raw files into figures, fits the model and runs its sweeps |
| `model/` | the Verilog-A model |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of `measure/`, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `tools/` | the operating-point table, the layout picture and the datasheet's tables and plots |
| `doc/` | datasheet, design review and design notes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inp, inn | input | floating mixer output, 1 kohm differential with 2 pF |
| outp, outn | output | 2 pF and 50 kohm to vss on each side |
| iref | input | 5 uA sunk into the pin from a source on vdd |
| fast | input | 1 selects the fast range, 0 the slow range |
| pd | input | 1 powers the amplifier down |
| agc | input | 1 selects low gain (8 dB), 0 full gain (20 dB) |
