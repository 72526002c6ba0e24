* coopif supply and common-mode rejection, both ranges
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

.param fastsel=1 dm=1 cm=0 supply=0

Vdd vdd 0 dc {vdd} ac {supply}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k
.param agcsel=0
Vagc agc_s 0 {vdd*agcsel}
Ragc agc_s agc 1k

* source EMFs, differential and common
* The common-mode source reaches the EMFs through 1 F, so the input common
* mode keeps the DC level that the amplifier sets for a floating source.
Vemf_p emf_p mid dc 0 ac {dm/2}
Vemf_n mid emf_n dc 0 ac {dm/2}
Vcm cm 0 dc 0 ac {cm}
Ccm cm mid 1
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
save outp outn emf_p emf_n vdd
set ranges = ( fast slow )
foreach gain full low
  foreach range $ranges
    foreach source dm cm supply
      strcmp is_cm $source cm
      strcmp is_supply $source supply
      if $is_cm = 0
        alterparam dm=0
        alterparam cm=1
      end
      if $is_supply = 0
        alterparam dm=0
        alterparam supply=1
      end
      reset
      ac dec 40 1k 10Meg
      write rejection_{$range}_{$gain}_{$source}.raw v(outp) v(outn) v(emf_p) v(emf_n) v(vdd)
      alterparam dm=1
      alterparam cm=0
      alterparam supply=0
    end
    alterparam fastsel=0
  end
  alterparam fastsel=1
  alterparam agcsel=1
end
.endc
.end
