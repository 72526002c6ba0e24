* coopif closed-loop gain and bandwidth, both ranges, full gain and low gain
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

.param fastsel=1

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
.param agcsel=0
Vagc agc_s 0 {vdd*agcsel}
Ragc agc_s agc 1k

Vemf emf_p emf_n dc 0 ac 1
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

.include $ROOT/benches/nodeset.inc

.control
* Supply current in each range and gain from an operating point of its own
* A DC sweep of the agc level served before, but its first point does not
* start from the nodesets, and in the slow range at ss_cold it reached its
* operating point only by ngspice's transient fallback.
save outp outn vdd#branch
ac dec 40 10k 100Meg
let out = v(outp) - v(outn)
meas ac gain_fast_db find vdb(out) at=200k
meas ac gain_if_fast_db find vdb(out) at=1.75Meg
write ac_fast.raw out
op
let idd = -vdd#branch
set idd_fast = "$&idd"

alterparam fastsel=0
reset
ac dec 40 1k 10Meg
let out = v(outp) - v(outn)
meas ac gain_slow_db find vdb(out) at=20k
meas ac gain_if_slow_db find vdb(out) at=100k
write ac_slow.raw out
op
let idd = -vdd#branch
set idd_slow = "$&idd"

* low gain, both ranges
alterparam agcsel=1
reset
ac dec 40 1k 10Meg
let out = v(outp) - v(outn)
meas ac gain_slow_low_db find vdb(out) at=20k
write ac_slow_low.raw out
op
let excess = (-vdd#branch - $idd_slow) * 1e6
set excess_slow = "$&excess"

alterparam fastsel=1
reset
ac dec 40 10k 100Meg
let out = v(outp) - v(outn)
meas ac gain_fast_low_db find vdb(out) at=200k
write ac_fast_low.raw out
op
let excess = (-vdd#branch - $idd_fast) * 1e6
set excess_fast = "$&excess"

* supply current of low gain above full gain, in each range
echo "idd_fast_low_excess_ua = $excess_fast"
echo "idd_slow_low_excess_ua = $excess_slow"
.endc
.end
