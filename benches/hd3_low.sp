* coopif third harmonic at 0.8 Vppd output in low gain, 500 kHz, fast range
* Power-down ends at 1 us and the last eight whole periods are sampled coherently.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd}
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_s pd 1k
Vagc agc_s 0 {vdd}
Ragc agc_s agc 1k

* 0.16 V peak differential for 0.4 V peak (0.8 Vppd) at the output
Vemf emf_p emf_n dc 0 sin(0 160m 500k)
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
tran 10n 30u 0 10n
write hd3_low.raw v(outp) v(outn)
.endc
.end
