* coopif model: third harmonic against output amplitude, one range and gain
* The last eight of twelve periods are sampled coherently.
.control
pre_osdi $OSDI
.endc
.include $SIGNOFF_HEADER
.include $MODEL_CARD

.param fastsel=$FASTSEL agcsel=$AGCSEL emf=10m tone=$TONE

Vdd vdd 0 {vdd}
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
Vagc agc_s 0 {vdd*agcsel}
Ragc agc_s agc 1k

Vemf emf_p emf_n dc 0 sin(0 {emf} {tone})
Rs_p emf_p inp 500
Rs_n emf_n inn 500
Cs inp inn 2p

Cl_p outp 0 2p
Cl_n outn 0 2p
Rl_p outp 0 50k
Rl_n outn 0 50k

Ndut vdd 0 inp inn outp outn fast pd agc coopif_model

.control
foreach emf $EMF_PEAKS
  alterparam emf=$emf
  reset
  tran $STEP $STOP 0 $STEP
  write hd3_${RANGE}_{$emf}.raw v(outp) v(outn)
end
.endc
.end
