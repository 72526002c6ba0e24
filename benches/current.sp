* coopif supply current, both ranges and gains
* iref comes from the same supply, so i(vdd) includes it.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 60u 0 60.001u {vdd})
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_s pd 1k
* low gain from 40 us, slow range and then fast
Vagc agc_s 0 pwl(0 0 40u 0 40.001u {vdd})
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

.control
save i(vdd)
tran 10n 80u 0 50n
meas tran idd_fast avg i(vdd) from=10u to=20u
meas tran idd_slow avg i(vdd) from=30u to=40u
meas tran idd_slow_low avg i(vdd) from=50u to=60u
meas tran idd_fast_low avg i(vdd) from=70u to=80u
let idd_fast_ua = -idd_fast*1e6
let idd_slow_ua = -idd_slow*1e6
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_slow_ua = $&idd_slow_ua"
let idd_fast_low_excess_ua = (idd_fast - idd_fast_low)*1e6
let idd_slow_low_excess_ua = (idd_slow - idd_slow_low)*1e6
echo "idd_fast_low_excess_ua = $&idd_fast_low_excess_ua"
echo "idd_slow_low_excess_ua = $&idd_slow_low_excess_ua"
.endc
.end
