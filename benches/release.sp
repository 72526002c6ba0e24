* coopif release from power-down: outputs free in each range, then held high in the slow range
* Power-down ends at 1 us. In the held case the outputs are let go at 6 us,
* as in the start-up testbench, and the run ends 20 us later, the settling limit.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

.param fastsel=1 held=0

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_s pd 1k
.param agcsel=0
Vagc agc_s 0 {vdd*agcsel}
Ragc agc_s agc 1k

Vemf emf_p emf_n dc 0
Rs_p emf_p inp 500
Rs_n emf_n inn 500
Cs inp inn 2p

Cl_p outp 0 2p
Cl_n outn 0 2p
Rl_p outp 0 50k
Rl_n outn 0 50k

Xdut vdd 0 inp inn outp outn iref fast pd agc coopif
Xwires 0 xdut.gp xdut.gn outp outn xdut.vb_out xdut.pd_h xdut.pd_l xdut.fast_h xdut.fast_l
+ xdut.ib_rep xdut.ib_cmt xdut.ib_zero xdut.vtail xdut.agc_h xdut.agc_l coopif_wires

* output hold
Vrail rail 0 {vdd}
Vlet let 0 pwl(0 {vdd*held} 6u {vdd*held} 6.001u 0)
Shold_p outp rail let 0 hold_switch
Shold_n outn rail let 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.05 ron=100 roff=1e12

.control
* outputs free, fast range
* The ringing after release is near 6 MHz, so the step is held to 20 ns for its peaks.
save outp outn
tran 10n 8u 0 20n
write release_fast.raw v(outp) v(outn)

* outputs free, slow range
alterparam fastsel=0
reset
save outp outn
tran 10n 10u 0 20n
write release_slow.raw v(outp) v(outn)

* outputs held high, slow range
* The replica is xcm_vrep in the extracted core and xcm.vrep in the schematic.
* save passes over the one that does not exist, and write takes what was saved.
alterparam held=1
reset
save outp outn xdut.xcore.xcm_vrep xdut.xcore.xcm.vrep
tran 10n 26u 0 50n
write release_high_slow.raw
.endc
.end
