* coopif model in the AC and noise testbench of the transistors
.control
pre_osdi $OSDI
.endc
.include $SIGNOFF_HEADER
.include $MODEL_CARD
.options sparse

.param fastsel=1 agcsel=0

Vdd vdd 0 {vdd}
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

Ndut vdd 0 inp inn outp outn fast pd agc coopif_model

.control
* Each noise run adds two plots, so the spectra are noise1, noise3, noise5 and noise7.
ac dec 40 1k 200Meg
let out = v(outp) - v(outn)
write model_ac_fast.raw out
noise v(outp,outn) vemf dec 20 1k 20Meg
setplot noise1
write model_noise_fast.raw inoise_spectrum onoise_spectrum
setplot const

alterparam fastsel=0
reset
ac dec 40 1k 200Meg
let out = v(outp) - v(outn)
write model_ac_slow.raw out
noise v(outp,outn) vemf dec 20 1k 20Meg
setplot noise3
write model_noise_slow.raw inoise_spectrum onoise_spectrum

* low gain, both ranges
alterparam agcsel=1
alterparam fastsel=1
reset
ac dec 40 1k 200Meg
let out = v(outp) - v(outn)
write model_ac_fast_low.raw out
noise v(outp,outn) vemf dec 20 1k 20Meg
setplot noise5
write model_noise_fast_low.raw inoise_spectrum onoise_spectrum
setplot const

alterparam fastsel=0
reset
ac dec 40 1k 200Meg
let out = v(outp) - v(outn)
write model_ac_slow_low.raw out
noise v(outp,outn) vemf dec 20 1k 20Meg
setplot noise7
write model_noise_slow_low.raw inoise_spectrum onoise_spectrum
.endc
.end
