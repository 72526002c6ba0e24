* coopif input-referred noise at 1 MHz, fast range, on the whole amplifier as drawn
* The extraction of the whole amplifier holds the wiring between its blocks,
* so this deck loads no wires of its own.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.options sparse

.param fastsel=1 agcsel=0

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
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

.include $ROOT/benches/nodeset.inc

.control
noise v(outp,outn) vemf dec 20 10k 10Meg
setplot noise1
write noise_fast.raw inoise_spectrum
.endc
.end
