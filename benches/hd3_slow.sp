* coopif third harmonic at 0.8 Vppd output, slow range, 100 kHz and 20 kHz
* Power-down ends at 1 us. Each tone runs from the start and the last whole
* periods are sampled coherently, 40 us of 100 kHz and 50 us of 20 kHz.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 0
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_s pd 1k
.param agcsel=0
Vagc agc_s 0 {vdd*agcsel}
Ragc agc_s agc 1k

* 40 mV peak differential for 0.4 V peak (0.8 Vppd) at the output
Vemf emf_p emf_n dc 0 sin(0 40m 100k)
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
tran 20n 50u 0 20n
write hd3_slow_100k.raw v(outp) v(outn)
destroy all
alter @vemf[sin] = [ 0 40m 20k ]
tran 50n 60u 0 50n
write hd3_slow_20k.raw v(outp) v(outn)
.endc
.end
