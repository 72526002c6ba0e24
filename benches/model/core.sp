* coopif core with its real loads, for the model: open-loop gain, noise, swing in each gain
* The top level is composed here so that a zero-volt source sits in series
* with each core input. The core's open-loop gain is the differential output
* over the voltage across the core's own inputs, read in the closed loop.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.options sparse

.param fastsel=1 core_ac=0

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
.param agcsel=0
Vagc agc_s 0 {vdd*agcsel}
Ragc agc_s agc 1k

Vemf emf_p emf_n dc 0 ac {1-core_ac}
Rs_p emf_p inp 500 noisy=0
Rs_n emf_n inn 500 noisy=0
Cs inp inn 2p

Cl_p outp 0 2p
Cl_n outn 0 2p
Rl_p outp 0 50k
Rl_n outn 0 50k

Xbias vdd 0 iref fast pd agc fast_h fast_l pd_h pd_l agc_h agc_l vb_out ib_rep ib_cmt ib_zero vtail coopif_bias
Xcore vdd 0 core_p core_n outp outn outp outn fast_h fast_l pd_h pd_l vb_out ib_rep ib_cmt ib_zero vtail coopif_core
Xfb 0 inp inn gp gn outp outn fast_h fast_l agc_h agc_l coopif_feedback

* series sources at the core inputs
Vcore_p core_p gp dc 0 ac {core_ac}
Vcore_n core_n gn dc 0

* start of the operating point, flat names of the extracted core
.include $ROOT/benches/operating_point.inc
.nodeset v(outp)={op_out} v(outn)={op_out} v(inp)={op_out} v(inn)={op_out}
+ v(gp)={op_out} v(gn)={op_out} v(core_p)={op_out} v(core_n)={op_out}
+ v(xcore.o1p)={op_o1} v(xcore.o1n)={op_o1}
+ v(xcore.xin_tail)={op_tail} v(xcore.xin_vtailx)={op_vtailx} v(vtail)={op_vtail}
+ v(ib_cmt)={op_ib_cmt} v(ib_rep)={op_ib_rep} v(ib_zero)={op_ib_zero}
+ v(vb_out)={op_vb_out} v(xcore.xop_pg)={op_vb_out} v(xcore.xon_pg)={op_vb_out}
+ v(xbias.pb)={op_pb} v(xbias.o_f)={op_o_f} v(iref)={op_iref}
+ v(xcore.xcm_dr)={op_dr} v(xcore.xcm_ds)={op_ds} v(xcore.xcm_hi)={op_sink}
+ v(xcore.xcm_lo)={op_sink} v(xcore.xcm_vrep)={op_vrep} v(xcore.xcm_vsense)={op_out}
+ v(xcore.xin_sw_p)={op_sw} v(xcore.xin_sw_n)={op_sw} v(xcore.xin_st_p)={op_st} v(xcore.xin_st_n)={op_st}
+ v(xfb.cs_p)={op_out} v(xfb.cs_n)={op_out}
+ v(xfb.ga_p)={op_out} v(xfb.ga_n)={op_out} v(xfb.sa_p1)={op_out} v(xfb.sa_n1)={op_out} v(xfb.sa_p2)={op_out} v(xfb.sa_n2)={op_out}
+ v(xfb.sa_p3)={op_out} v(xfb.sa_n3)={op_out} v(xfb.da_p)={op_out} v(xfb.da_n)={op_out} v(xfb.dm_p)={op_out} v(xfb.dm_n)={op_out}
+ v(xcore.xop_cz)={op_o1} v(xcore.xon_cz)={op_o1} v(xcore.xop_cx)={op_o1} v(xcore.xon_cx)={op_o1}

.control
* From 100 Hz: the slow range's first pole lies near 10 kHz at ss_hot.
op
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
write op_fast.raw vocm idd
ac dec 40 100 200Meg
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
let input = (i(vcore_n) - i(vcore_p)) / 2
write ac_fast.raw out core input
* Each swing sweep runs out from zero in two halves. A sweep from -260 mV
* reached its first point in low gain at ss_hot only by ngspice's transient
* fallback.
dc vemf 0 -65m -2.5m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_fast_down.raw out core
dc vemf 0 65m 2.5m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_fast_up.raw out core

alterparam core_ac=1
reset
noise v(outp,outn) vcore_p dec 20 1k 20Meg 1
setplot previous
write noise_fast.raw all

alterparam core_ac=0
alterparam fastsel=0
reset
op
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
write op_slow.raw vocm idd
ac dec 40 100 200Meg
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
let input = (i(vcore_n) - i(vcore_p)) / 2
write ac_slow.raw out core input
dc vemf 0 -65m -2.5m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_slow_down.raw out core
dc vemf 0 65m 2.5m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_slow_up.raw out core

alterparam core_ac=1
reset
noise v(outp,outn) vcore_p dec 20 1k 20Meg 1
setplot previous
write noise_slow.raw all

* low gain, both ranges
* The EMF sweep is four times wider for the same output swing at a quarter
* of the gain.
alterparam core_ac=0
alterparam agcsel=1
alterparam fastsel=1
reset
op
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
write op_fast_low.raw vocm idd
ac dec 40 100 200Meg
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
let input = (i(vcore_n) - i(vcore_p)) / 2
write ac_fast_low.raw out core input
dc vemf 0 -260m -10m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_fast_low_down.raw out core
dc vemf 0 260m 10m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_fast_low_up.raw out core

alterparam core_ac=1
reset
noise v(outp,outn) vcore_p dec 20 1k 20Meg 1
setplot previous
write noise_fast_low.raw all

alterparam core_ac=0
alterparam fastsel=0
reset
op
let vocm = (v(outp) + v(outn)) / 2
let idd = -i(vdd)
write op_slow_low.raw vocm idd
ac dec 40 100 200Meg
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
let input = (i(vcore_n) - i(vcore_p)) / 2
write ac_slow_low.raw out core input
dc vemf 0 -260m -10m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_slow_low_down.raw out core
dc vemf 0 260m 10m
let out = v(outp) - v(outn)
let core = v(core_p) - v(core_n)
write swing_slow_low_up.raw out core

alterparam core_ac=1
reset
noise v(outp,outn) vcore_p dec 20 1k 20Meg 1
setplot previous
write noise_slow_low.raw all
.endc
.end
