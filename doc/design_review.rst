Design review
=============

The plan was read against the specification before any design work, by
reviewers who had no part in it. They worked concrete cases through the plan
by hand and reported only faults they could show. A second reading of the plan
added three more cases (C1 to C3). A third reading, of the circuit as built and
of the layout plan, added R8 to R14, each checked by a run or against the
kit's files. A fourth reading, of the plan beyond the specification against
the circuit as built, added R15 to R19, checked against the netlists and the
last sign-off run. A fifth reading, of the plan's next steps (the slow range
at its stretch current and the IF strip), added R20 to R25 by arithmetic and
small time-step models. A sixth, of the amplifier with all three blocks
drawn, added R26 to R29, each seen in a run of the reviewers' own
testbenches. Each row gives the failing case, how bad it was, what was done,
the run that covers it and where it stands now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 15 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - One CMFB line drove the tail and the output PMOS in opposite senses, so
       the amplifier stayed dead after power-down release, or latched high.
     - blocking
     - The output PMOS takes its bias from a range mirror of its own. The
       CMFB drives the whole tail and has recovery paths for both latched
       states (see C1).
     - startup, function, function_tt
     - startup met at every corner on the schematic
   * - R2
     - A fixed output-to-tail ratio left the output NMOS without current in
       the slow range, or broke the current row in the fast range.
     - blocking
     - Range-switched output bias (36 uA fast, 26 uA slow per side).
     - gain_slow; branch currents printed by the current testbench
     - met at every corner on the schematic
   * - R3
     - The band edge ignored the loop's own time constant, so bw_fast fell to
       2.1 MHz and bw_slow to 200 kHz at ss_hot.
     - blocking
     - Both time constants sized together. Cf is 0.15 pF in the fast range,
       with 35 kohm of Rf, and 4.7 pF more is switched in for the slow range
       (3.2 pF before the repair of R8).
     - bw_fast, bw_slow
     - met at every corner on the schematic
   * - R4
     - The output common-mode window did not close at ss_cold.
     - blocking
     - Long-channel PMOS pair in weak inversion (400/0.5 um), and the window
       taken from the five-corner operating-point table.
     - make headroom, hd3, op testbench
     - met at every corner on the schematic, table in the design notes
   * - R5
     - With probes at the core pins the CMFB sat on the near side of the
       break, so the common-mode margin had no meaning.
     - blocking
     - The core brings its sense inputs out (senp, senn) and the loop
       testbench breaks between the core outputs and all they drive.
     - pm_cm_fast, pm_cm_slow, cm_loop_gain_fast/slow, cm_loop_sign_fast/slow
     - met at every corner on the schematic
   * - R6
     - HD3 suppression was taken at the fundamental, not at 1.5 MHz.
     - serious
     - Output stage budget set at -41 dBc open loop, and Vocm kept at 0.33 V
       or more at ff_hot so that the output NMOS stays saturated.
     - hd3, hd3_mismatch
     - met at every corner and over 16 samples on the schematic
   * - R7
     - Range-switch channel charge kicked the floating input common mode.
     - serious
     - Switch channels of 1 um. Hold switches short the slow-range
       capacitors in the fast range, so they keep their slow-range voltage.
     - function (range changes in both directions), range_settle_to_slow and
       range_settle_to_fast (kicks under 3 mV)
     - met at every corner on the extracted core
   * - C1
     - With the common mode above the replica level, the tail runs out of
       headroom and the second CMFB path (into o1) had to lift o1 against the
       whole NMOS pair, so the amplifier could rest latched high.
     - blocking
     - The high-state path sinks current at the outputs, where only the output
       PMOS opposes it. It is ratiometric and engages about 30 mV above the
       replica level, before the tail loses headroom at ss_cold.
     - startup (held-high case), op testbench (sink currents)
     - fixed
   * - C2
     - The held-high startup case decayed to the low state before release,
       and the row named no target level.
     - serious
     - The outputs are held at the rail until the bias and replica have
       settled, then let go. Settling is timed to 30 mV around the replica
       level, in both ranges, for every case.
     - startup
     - fixed
   * - C3
     - The Vocm window did not close once the slow range cut the input
       current, because the NMOS Vgs dropped by about 0.1 V.
     - serious
     - The slow range switches off nine tenths of each NMOS pair, so the pair
       keeps its current density and Vocm does not move with the range.
     - op testbench in both ranges, function
     - fixed
   * - R8
     - Mismatch took bw_fast under its floor at ss_hot (2.49 MHz in one of 16
       samples on the schematic), and extraction would lower it again.
     - blocking
     - Cc and Cx went from 9 and 8 pF to seven and six 1 pF units, which
       raises the differential crossover. The replica NMOS sits at the
       centroid of the NMOS pair in the layout. Larger CMFB mirrors were
       tried and dropped (see the design notes).
     - bw_fast_mismatch (16 samples at ss_hot, extracted core)
     - met, 3.07 MHz worst sample
   * - R9
     - At ss_cold the operating point of some testbenches converged only
       through ngspice's transient fallback, which can leave a latched state.
       On the extracted core the loop testbench did land in a false state.
     - serious
     - The transient testbenches (op, hd3, current, function, startup) start
       from power-down. The AC testbenches start Newton from one shared set
       of node values for each range and each kind of silicon.
     - the notes of every signoff run
     - see R26: the fallback came back with the drawn blocks, at the first
       point of DC sweeps, and is gone again
   * - R10
     - Only HD3 ran mismatch samples, while the common mode, the recovery
       thresholds and the common-mode loop rest on matching.
     - serious
     - Rows for Vocm (ss_cold and ff_hot), the recovery sinks (ff_hot) and
       the common-mode loop gain, sign and margin (ff_hot) over 16 samples.
       The op testbench prints the output offset in both ranges.
     - vocm_*_mismatch, cm_loop_*_mismatch, pm_cm_*_mismatch,
       recovery_*_mismatch
     - met
   * - R11
     - Cc (77.5 um square) was larger than one MIM device may be.
     - blocking
     - Cc and Cx are built from one 26 um unit in the schematic and the
       layout, interleaved in one array per side.
     - drc on the drawn core
     - met
   * - R12
     - Device probes by instance name fail on the extracted core.
     - blocking
     - Testbenches under the layout read nets and supply currents only. The
       device table moved to the headroom testbench in its own schematic
       configuration.
     - every row of signoff/coopif.toml on the extracted core
     - met
   * - R13
     - Row-end dummies that share live diffusion stay in LVS.
     - serious
     - Every dummy has its gate and both diffusions on one net.
     - lvs on the drawn core
     - met
   * - R14
     - No wire loads remained outside the core once it was drawn.
     - serious
     - The feedback network and the bias block carry loads on the nets to
       the core's pins, sized from the pin positions at about 0.1 fF/um.
     - every row on the extracted core
     - in place
   * - R15
     - A class-A output stage cannot meet the slow-range stretch current. Below
       the 200 kHz coupling corner the output PMOS current is fixed, so at
       11 uA a side the output NMOS cuts off on each half cycle of a 20 kHz
       tone, and a class-A stage needs about 18 uA a side.
     - blocking for the stretch row
     - The CMFB currents now scale with the range (104 to 83.6 uA at tt). A
       class-AB slow-range stage was tried three times and held no design
       with every row (design notes, Slow range at a lower current), so the
       output stage stays as it is and the stretch row stays missed. The
       slow-range HD3 at 20 kHz was missed at ss_cold because the partly
       coupled PMOS current leads the load current by nearly 90 degrees; the
       coupling corner now sits at about 330 kHz on rppd (design notes, The
       output PMOS gate's coupling corner).
     - idd_slow; hd3_slow_20k and hd3_slow_100k at every corner; gain_slow,
       function and startup at every corner; fault_coupling_resistor
     - idd_slow 83.5 uA, missed, on the pending list (a fourth attempt at
       48.7 uA on the schematic, see R24); slow-range HD3 with a 40 mV
       peak EMF met at every corner (-48.1 dBc at 20 kHz, ss_cold; -47.3 dBc
       at 100 kHz, ff_hot), and the fault caught
   * - R16
     - Tapping Rf for the low gain would make the outputs drive 8.7 kohm
       instead of 34.8 kohm, which doubles their peak current at 0.8 Vppd and
       takes HD3 at ff_hot to about -38 dBc.
     - blocking
     - The low gain raises the input resistance instead: a 10.15 kohm series
       section on each input, shorted by an NMOS in full gain, and an 8.7 kohm
       pad between gp and gn, so the outputs see the same network in both
       gains.
     - hd3_low, gain_fast_low, gain_slow_low, bw_fast_low and bw_slow_low at
       every corner
     - met (-51.3 dBc worst in low gain, ff_hot)
   * - R17
     - A model with only its network values switched cannot follow a
       low-gain core.
     - serious
     - The model testbench characterises the core in low gain too, and the
       model blends the four parameter sets with the range and gain pins.
     - model_bw_low, model_bw_fast_low and model_bw_slow_low at every corner
     - met (7.5% worst, ss_hot)
   * - R18
     - A wide 1 um gain switch would put about 0.7 pC into the floating
       input common mode on a gain step and throw the amplifier toward its
       low latched state.
     - serious
     - The gain switches have 0.13 um channels. With those the output common
       mode still dipped to 0.29 V at ff_hot on the step to low gain, so
       agc_l now falls in 0.1 to 0.2 us
       (90 to 10%, 101 to 214 ns over the corners).
     - the gain-step rows (settling, kick, output common mode throughout) at
       every corner
     - met (0.315 V least, ff_hot)
   * - R19
     - Estimated wires between the blocks in the top-level netlist would
       break the top level's LVS, since that netlist is its schematic, and
       without them the models configuration has no wiring between blocks.
     - serious
     - The top-level netlist holds devices only. The wires between the blocks
       are a testbench include (``benches/wires.inc``) with the capacitance
       that the whole amplifier's extraction adds to each net, written by
       ``python tools/wires.py`` from the four configurations' extractions
       and used by every testbench of the models configuration.
     - lvs of ``signoff/coopif_top.toml``, and every row of
       ``signoff/coopif.toml`` with the include in place
     - met (LVS match of 147 devices and 10 ports)
   * - R20
     - The weights' own capacitance (about 25 fF on a 120 kohm side weight)
       hands charge to the summing node each time a switch closes, so the
       3rd and 5th mixing terms no longer cancel (HR3 43.5 dB against 45 dB).
     - blocking
     - Weights of about 50 kohm with short rppd units, which the same
       time-step model puts at 56.9 dB (fast) and 55.1 dB (slow).
     - the strip's HR3 and HR5 rows at every corner in both ranges, and the
       planted centre-weight fault
     - open: the IF strip is not built yet
   * - R21
     - The mixer's noise budget left out Rf, which alone gives 76 nV/rtHz
       differential at 174 kohm.
     - blocking
     - Weights of about 50 kohm and Rf of 73 kohm, with each baseband
       amplifier held to about 23 nV/rtHz, and an estimate with one line for
       each source.
     - the strip's noise row (estimate) at every corner
     - open: the IF strip is not built yet
   * - R22
     - The slow-range conversion gain falls to about 18.4 dB at ss_hot,
       from the amplifier's 19.24 dB and a baseband pole in the band.
     - blocking
     - The slow weight set's Rf is trimmed so that the slow-range gain
       centres on 20 dB, with the baseband edge near 70 kHz and the test tone
       5 kHz from the IF.
     - the strip's conversion-gain and function rows in the slow range at
       ss_hot and ff_hot
     - open: the IF strip is not built yet
   * - R23
     - Baseband loads to vss would draw 7.5 uA of the 8 uA budgeted for both
       baseband amplifiers in the slow range.
     - serious
     - The next stage's input is 2 pF a pin and 200 kohm across each pair,
       and the baseband amplifiers are budgeted from their loads up, with
       class-AB outputs and one replica and bias branch for both.
     - the strip's current row at tt in both ranges; baseband start-up from
       both rails at ss_cold
     - open: the IF strip is not built yet
   * - R24
     - The fourth attempt's budget gave the CMFB 5 uA, less than the
       quarter-current CMFB that left 2.8 degrees of common-mode margin.
     - serious
     - The budget starts from the third attempt's 52.6 uA less the two
       savings (replica at a quarter, output-bias diode at 1:20), about
       48 uA with the CMFB at 12 uA.
     - idd_slow with pm_cm_slow and its samples at every corner
     - open: the fourth attempt draws 48.7 uA at tt on the schematic with
       every row run there met, with the CMFB at a quarter and a 4:1 tail
       (71 to 77 degrees) instead of half; not yet drawn (design notes, The
       output stage in the slow range)
   * - R25
     - The strip's clocked function runs would cost about ten minutes a
       corner on the extracted amplifier, 50 core-minutes for five corners.
     - serious
     - A 5 us whole-strip run at ss_cold is timed first and the strip's
       configuration budgeted from it. Tones at different offsets share one
       run, and the rows over mismatch drive the mixer alone.
     - the processor time of ``.ci/run``, within 150 core-minutes
     - open: the IF strip is not built yet
   * - R26
     - Six runs of the sign-off on the drawn blocks reached their operating
       point only by ngspice's transient fallback (ac at four ss_hot
       samples, loop at ff_cold and one ff_hot sample, the model's core
       runs), while R9's row said there was none.
     - serious
     - Each came at the first point of a DC sweep, which does not start from
       the testbench's node values. The ac testbench reads the supply
       current from an operating point of its own for each range and gain,
       and the model testbench sweeps its swing out from zero in two halves
       (design notes, Operating points without the transient fallback).
     - the logs of every run of every configuration
     - met for every row's run of all six configurations; the planted range-
       switch fault's model run at ss_hot still takes the fallback, on the
       pending list
   * - R27
     - Released from power-down, the output common mode overshoots to about
       0.52 V and rings at 5 to 7 MHz for about 1 us at every corner.
     - serious
     - The cause is the common-mode loop in large signal: the tail starts
       from nothing, overshoots to three times its current, and every swing
       then passes through low tail current, where the loop's margin falls
       to 29 degrees at 7.5 uA. The recovery sinks are not the cause (peak
       0.526 V with them disabled), so they stay as they are. Damping it
       needs a bounded large-signal CMFB drive and is not done (design
       notes, Common mode after release from power-down).
     - release_vocm_max_fast and _slow, release_vocm_settled_fast and _slow
       at every corner, and the same with release_settle_high_slow over 16
       samples at ss_cold (``benches/release.sp``)
     - cause found and recorded, not damped; rows met (0.527 V greatest at
       ss_hot, 0.534 V over the samples at ss_cold)
   * - R28
     - The whole amplifier's noise testbench loaded the wires between the
       blocks that its extraction already holds.
     - minor
     - ``signoff/coopif_top.toml`` runs ``benches/noise_top.sp``, which
       loads no wires.
     - noise_fast in ``signoff/coopif_top.toml``
     - met (13.92 nV/rtHz worst, ss_hot)
   * - R29
     - A change to the fast range under a tone took the output common mode to
       0.295 V at ff_hot, under the gain steps' 0.30 V floor.
     - serious
     - fast_l's inverter switches through 30 um of rhigh each way, so the
       slow-range capacitor switches release their channel charge over 52
       to 114 ns (design notes, Common mode through a change of range).
     - range_vocm_min_to_fast, range_vocm_max_to_fast, range_vocm_min_to_slow
       and range_vocm_max_to_slow at every corner (``benches/range_step.sp``)
     - met (0.319 V least, ff_hot, to the slow range; 0.323 V to the fast
       range)
