* coopif whole circuit: power-up, fast tone, change to slow, slow tone, back to fast, low gain
* Both tones run throughout. Each full-gain window holds whole periods of both,
* so the other tone drops out of the fit. The low-gain window from 310 us holds
* whole periods of the fast tone only, and the slow tone is fitted alongside.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 pwl(0 {vdd} 80u {vdd} 80.001u 0 220u 0 220.001u {vdd})
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rpd pd_s pd 1k
Vagc agc_s 0 pwl(0 0 300u 0 300.001u {vdd})
Ragc agc_s agc 1k

* 20 mV peak differential each, 0.2 V peak at the output in full gain
Vtone_fast emf_p mid dc 0 sin(0 20m 200k)
Vtone_slow mid emf_n dc 0 sin(0 20m 20k)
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
save outp outn emf_p emf_n
tran 20n 330u 0 50n
write function.raw v(outp) v(outn) v(emf_p) v(emf_n)
.endc
.end
