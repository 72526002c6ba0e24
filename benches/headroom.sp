* coopif device table on the schematic: saturation margins, recovery sinks and branch currents
* Device quantities need the schematic's instance names, so this testbench never
* runs on the extracted core. Extraction adds only capacitance, so the DC
* figures hold there too.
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

* Start of the operating point, from the shared node values with the
* schematic's hierarchical names
.include $ROOT/benches/operating_point.inc
.nodeset v(outp)={op_out} v(outn)={op_out} v(inp)={op_out} v(inn)={op_out}
+ v(xdut.gp)={op_out} v(xdut.gn)={op_out} v(xdut.xcore.o1p)={op_o1} v(xdut.xcore.o1n)={op_o1}
+ v(xdut.xcore.xin.tail)={op_tail} v(xdut.xcore.xin.vtailx)={op_vtailx} v(xdut.vtail)={op_vtail}
+ v(xdut.ib_cmt)={op_ib_cmt} v(xdut.ib_rep)={op_ib_rep} v(xdut.ib_zero)={op_ib_zero}
+ v(xdut.vb_out)={op_vb_out} v(xdut.xcore.xop.pg)={op_vb_out} v(xdut.xcore.xon.pg)={op_vb_out}
+ v(xdut.xbias.pb)={op_pb} v(xdut.xbias.o_f)={op_o_f} v(iref)={op_iref}
+ v(xdut.xcore.xcm.dr)={op_dr} v(xdut.xcore.xcm.ds)={op_ds} v(xdut.xcore.xcm.hi)={op_sink}
+ v(xdut.xcore.xcm.lo)={op_sink} v(xdut.xcore.xcm.vrep)={op_vrep} v(xdut.xcore.xcm.vsense)={op_out}
+ v(xdut.xcore.xin.sw_p)={op_sw} v(xdut.xcore.xin.sw_n)={op_sw} v(xdut.xcore.xin.st_p)={op_st} v(xdut.xcore.xin.st_n)={op_st}
+ v(xdut.xfb.cs_p)={op_out} v(xdut.xfb.cs_n)={op_out}
+ v(xdut.xfb.fp1)={op_out} v(xdut.xfb.fn1)={op_out} v(xdut.xfb.fp2)={op_out}
+ v(xdut.xfb.fn2)={op_out} v(xdut.xfb.fp3)={op_out} v(xdut.xfb.fn3)={op_out}
+ v(xdut.xfb.fp4)={op_out} v(xdut.xfb.fn4)={op_out} v(xdut.xfb.fp5)={op_out}
+ v(xdut.xfb.fn5)={op_out} v(xdut.xfb.fp6)={op_out} v(xdut.xfb.fn6)={op_out}
+ v(xdut.xfb.fp7)={op_out} v(xdut.xfb.fn7)={op_out} v(xdut.xfb.fp8)={op_out}
+ v(xdut.xfb.fn8)={op_out} v(xdut.xfb.fp9)={op_out} v(xdut.xfb.fn9)={op_out}
+ v(xdut.xfb.fp10)={op_out} v(xdut.xfb.fn10)={op_out} v(xdut.xfb.fp11)={op_out}
+ v(xdut.xfb.fn11)={op_out}
+ v(xdut.xcore.xop.cz)={op_o1} v(xdut.xcore.xon.cz)={op_o1} v(xdut.xcore.xop.cx)={op_o1} v(xdut.xcore.xon.cx)={op_o1}

.control
set ranges = ( fast slow )
foreach range $ranges
  op
  let vocm = (v(outp) + v(outn))/2
  let vtail = v(vdd) - v(xdut.xcore.xin.tail)
  let vsgp = v(xdut.xcore.xin.tail) - v(xdut.gp)
  echo "vocm_{$range}_v = $&vocm"
  echo "vrep_{$range}_v = $&v(xdut.xcore.xcm.vrep)"
  echo "vsgp_{$range}_v = $&vsgp"
  echo "tail_vds_{$range}_v = $&vtail"

  * saturation margins, Vds less vdss
  let m_tail = @n.xdut.xcore.xin.xmtail.nsg13_lv_pmos[vds] - @n.xdut.xcore.xin.xmtail.nsg13_lv_pmos[vdss]
  let m_inp = @n.xdut.xcore.xin.xmp_p.nsg13_lv_pmos[vds] - @n.xdut.xcore.xin.xmp_p.nsg13_lv_pmos[vdss]
  let m_inn = @n.xdut.xcore.xin.xmn_p.nsg13_lv_nmos[vds] - @n.xdut.xcore.xin.xmn_p.nsg13_lv_nmos[vdss]
  let m_outn = @n.xdut.xcore.xop.xmn.nsg13_lv_nmos[vds] - @n.xdut.xcore.xop.xmn.nsg13_lv_nmos[vdss]
  let m_outp = @n.xdut.xcore.xop.xmp.nsg13_lv_pmos[vds] - @n.xdut.xcore.xop.xmp.nsg13_lv_pmos[vdss]
  let m_cmfb = @n.xdut.xbias.xmcm.nsg13_lv_pmos[vds] - @n.xdut.xbias.xmcm.nsg13_lv_pmos[vdss]
  echo "margin_tail_{$range}_v = $&m_tail"
  echo "margin_input_pmos_{$range}_v = $&m_inp"
  echo "margin_input_nmos_{$range}_v = $&m_inn"
  echo "margin_output_nmos_{$range}_v = $&m_outn"
  echo "margin_output_pmos_{$range}_v = $&m_outp"
  echo "margin_cmfb_source_{$range}_v = $&m_cmfb"

  * recovery sinks, idle at the operating point
  let i_hi = @n.xdut.xcore.xcm.xmkp.nsg13_lv_nmos[ids]*1e6
  let i_lo = @n.xdut.xcore.xcm.xmlp.nsg13_lv_nmos[ids]*1e6
  echo "high_sink_{$range}_ua = $&i_hi"
  echo "low_sink_{$range}_ua = $&i_lo"

  * branch currents
  let i_tail = (@n.xdut.xcore.xin.xmtail.nsg13_lv_pmos[ids] + @n.xdut.xcore.xin.xmtailx.nsg13_lv_pmos[ids])*1e6
  let i_out_pmos = @n.xdut.xcore.xop.xmp.nsg13_lv_pmos[ids]*1e6
  let i_out_nmos = @n.xdut.xcore.xop.xmn.nsg13_lv_nmos[ids]*1e6
  let i_cmfb_pair = (@n.xdut.xbias.xmcm.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmcmx.nsg13_lv_pmos[ids])*1e6
  let i_tail_diode = @n.xdut.xcore.xin.xmtd.nsg13_lv_pmos[ids]*1e6
  let i_master = @n.xdut.xbias.xmp0.nsg13_lv_pmos[ids]*1e6
  let i_replica = @n.xdut.xbias.xmrep.nsg13_lv_pmos[ids]*1e6
  let i_offset = (@n.xdut.xbias.xmz.nsg13_lv_pmos[ids] + @n.xdut.xbias.xmzs.nsg13_lv_pmos[ids])*1e6
  let i_bleed = @n.xdut.xbias.xmbl.nsg13_lv_pmos[ids]*1e6
  let i_output_bias = @n.xdut.xbias.xmo.nsg13_lv_pmos[ids]*1e6
  let i_supply = -i(vdd)*1e6
  echo "tail_{$range}_ua = $&i_tail"
  echo "output_pmos_{$range}_ua = $&i_out_pmos"
  echo "output_nmos_{$range}_ua = $&i_out_nmos"
  echo "cmfb_pair_{$range}_ua = $&i_cmfb_pair"
  echo "tail_diode_{$range}_ua = $&i_tail_diode"
  echo "master_{$range}_ua = $&i_master"
  echo "replica_{$range}_ua = $&i_replica"
  echo "offset_{$range}_ua = $&i_offset"
  echo "bleed_{$range}_ua = $&i_bleed"
  echo "output_bias_{$range}_ua = $&i_output_bias"
  echo "supply_{$range}_ua = $&i_supply"
  alterparam fastsel=0
  reset
end
.endc
.end
