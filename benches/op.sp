* coopif operating point from nets: common mode, offset and tail headroom, both ranges and gains
* The amplifier starts from power-down and settles in each range before the
* figures are taken, since a DC operating point of a circuit with latched
* states can need ngspice's transient fallback at ss_cold.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice
.include $ROOT/benches/wires.inc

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
Xwires 0 xdut.gp xdut.gn outp outn xdut.vb_out xdut.pd_h xdut.pd_l xdut.fast_h xdut.fast_l
+ xdut.ib_rep xdut.ib_cmt xdut.ib_zero xdut.vtail xdut.agc_h xdut.agc_l coopif_wires

.control
* Nets inside the core's blocks take the flat names of the extracted core.
save vdd outp outn xdut.xcore.xcm_vrep xdut.xcore.xin_tail xdut.gp
tran 10n 80u 0 200n
let vocm = (v(outp) + v(outn))/2
let offset = (v(outp) - v(outn))*1e3
let tail_vds = v(vdd) - v(xdut.xcore.xin_tail)
let vsgp = v(xdut.xcore.xin_tail) - v(xdut.gp)
let vrep = v(xdut.xcore.xcm_vrep)
foreach quantity vocm offset vrep vsgp tail_vds
  meas tran {$quantity}_f avg $quantity from=15u to=20u
  meas tran {$quantity}_s avg $quantity from=35u to=40u
  meas tran {$quantity}_sl avg $quantity from=55u to=60u
  meas tran {$quantity}_fl avg $quantity from=75u to=80u
end
echo "vocm_fast_v = $&vocm_f"
echo "vocm_slow_v = $&vocm_s"
echo "offset_fast_mv = $&offset_f"
echo "offset_slow_mv = $&offset_s"
echo "vocm_fast_low_v = $&vocm_fl"
echo "vocm_slow_low_v = $&vocm_sl"
echo "offset_fast_low_mv = $&offset_fl"
echo "offset_slow_low_mv = $&offset_sl"
echo "vrep_fast_v = $&vrep_f"
echo "vrep_slow_v = $&vrep_s"
echo "vsgp_fast_v = $&vsgp_f"
echo "vsgp_slow_v = $&vsgp_s"
echo "tail_vds_fast_v = $&tail_vds_f"
echo "tail_vds_slow_v = $&tail_vds_s"
.endc
.end
