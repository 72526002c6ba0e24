* coopif start-up: release with the outputs held low, held high, and a supply ramp
* In the held cases the bias and replica settle first (power-down ends at 1 us)
* and the outputs are let go at 6 us. The ramp brings vdd up from 1 us to 6 us.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

.param fastsel=1 hold=0 held=1 ramp=0

Vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 6u {vdd})
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 pwl(0 {vdd*(1-ramp)} 1u {vdd*(1-ramp)} 1.001u 0)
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

* output hold
Vrail rail 0 {vdd*hold}
Vlet let 0 pwl(0 {vdd*held} 6u {vdd*held} 6.001u 0)
Shold_p outp rail let 0 hold_switch
Shold_n outn rail let 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.05 ron=100 roff=1e12

.control
set ranges = ( fast slow )
foreach range $ranges
  foreach case low high ramp
    strcmp is_high $case high
    strcmp is_ramp $case ramp
    if $is_high = 0
      alterparam hold=1
    end
    if $is_ramp = 0
      alterparam held=0
      alterparam ramp=1
    end
    reset
    * The replica is xcm_vrep in the extracted core and xcm.vrep in the schematic.
    * save passes over the one that does not exist, and write takes what was saved.
    save outp outn xdut.xcore.xcm_vrep xdut.xcore.xcm.vrep
    tran 10n 40u 0 50n
    write startup_{$case}_{$range}.raw
    alterparam hold=0
    alterparam held=1
    alterparam ramp=0
  end
  alterparam fastsel=0
end
.endc
.end
