* coopif range change under a 0.4 Vppd tone: fast to slow and back
* Each edge of fast falls on a zero crossing of the source.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

.param tslow=12.5u tfast=32.5u

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 pwl(0 {vdd} {tslow} {vdd} {tslow+1n} 0 {tfast} 0 {tfast+1n} {vdd})
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_s pd 1k
Vagc agc_s 0 0
Ragc agc_s agc 1k

* 20 mV peak differential, 0.2 V peak at the output in full gain
Vemf emf_p emf_n dc 0 sin(0 20m 200k)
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
tran 100n 42.5u 0 100n
write range_step.raw v(outp) v(outn)
.endc
.end
