* coopif input-referred noise, both ranges
* The source resistors are noiseless, so the figure is the amplifier's own
* noise referred to the source EMF.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc
.options sparse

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
Rs_p emf_p inp 500 noisy=0
Rs_n emf_n inn 500 noisy=0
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
noise v(outp,outn) vemf dec 20 10k 10Meg
setplot noise1
write noise_fast.raw inoise_spectrum

alterparam fastsel=0
reset
noise v(outp,outn) vemf dec 20 1k 2Meg
setplot noise3
write noise_slow.raw inoise_spectrum

* low gain, fast range
alterparam fastsel=1
alterparam agcsel=1
reset
noise v(outp,outn) vemf dec 20 10k 10Meg
setplot noise5
write noise_fast_low.raw inoise_spectrum
.endc
.end
