* coopif supply current, both ranges
* iref comes from the same supply, so i(vdd) includes it.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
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
save i(vdd)
tran 10n 60u 0 50n
meas tran idd_fast avg i(vdd) from=20u to=30u
meas tran idd_slow avg i(vdd) from=50u to=60u
let idd_fast_ua = -idd_fast*1e6
let idd_slow_ua = -idd_slow*1e6
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_slow_ua = $&idd_slow_ua"
.endc
.end
