* coopif range change with no input: fast to slow and back, and the power-down current
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 pwl(0 {vdd} 30u {vdd} 30.001u 0 90u 0 90.001u {vdd})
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

.control
save outp outn i(vdd)
tran 10n 150u 0 50n
write range.raw v(outp) v(outn)

* power-down current
* i(vdd) also carries the 5 uA reference, which enters at iref and leaves at
* vss; the pin current is the total less the reference.
meas tran idd_pd avg i(vdd) from=0.1u to=0.8u
let idd_pd_total_ua = -idd_pd*1e6
let idd_pd_ua = idd_pd_total_ua - 5
echo "idd_pd_total_ua = $&idd_pd_total_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
