* coopif gain step under a 0.8 Vppd tone: to low gain and back, fast range then slow range
* Each edge of agc falls on a zero crossing of the source, where the old and the
* new output differ least, so the error after the edge is mostly the kick.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

.param fastsel=1 tone=200k tlow=12.5u tfull=32.5u

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_s pd 1k
Vagc agc_s 0 pwl(0 0 {tlow} 0 {tlow+1n} {vdd} {tfull} {vdd} {tfull+1n} 0)
Ragc agc_s agc 1k

* 40 mV peak differential, 0.4 V peak at the output in full gain
Vemf emf_p emf_n dc 0 sin(0 40m {tone})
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

.control
save outp outn

* fast range, 200 kHz
tran 100n 52.5u 0 100n
write agc_step_fast.raw v(outp) v(outn)

* slow range, 20 kHz
alterparam fastsel=0
alterparam tone=20k
alterparam tlow=25u
alterparam tfull=125u
reset
tran 500n 225u 0 500n
write agc_step_slow.raw v(outp) v(outn)
.endc
.end
