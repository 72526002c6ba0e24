* coopif device table on the schematic: saturation margins, recovery sinks and branch currents
* Device quantities need the schematic's instance names, so this testbench never
* runs on the extracted core. Extraction adds only capacitance, so the DC
* figures hold there too.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include netlists/coopif.spice

.param fastsel=1

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vfast fast_s 0 {vdd*fastsel}
Rfast fast_s fast 1k
Vpd pd_s 0 0
Rpd pd_s pd 1k

Vemf emf_p emf_n dc 0
Rs_p emf_p inp 500
Rs_n emf_n inn 500
Cs inp inn 2p

Cl_p outp 0 2p
Cl_n outn 0 2p
Rl_p outp 0 50k
Rl_n outn 0 50k

Xdut vdd 0 inp inn outp outn iref fast pd coopif

* The operating point has latched states, so Newton starts near the real one.
.nodeset v(outp)=0.35 v(outn)=0.35 v(inp)=0.35 v(inn)=0.35
+ v(xdut.xcore.o1p)=0.35 v(xdut.xcore.o1n)=0.35 v(xdut.xcore.xin.tail)=0.85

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
  let i_cmfb_pair = @n.xdut.xbias.xmcm.nsg13_lv_pmos[ids]*1e6
  let i_tail_diode = @n.xdut.xcore.xin.xmtd.nsg13_lv_pmos[ids]*1e6
  let i_supply = -i(vdd)*1e6
  echo "tail_{$range}_ua = $&i_tail"
  echo "output_pmos_{$range}_ua = $&i_out_pmos"
  echo "output_nmos_{$range}_ua = $&i_out_nmos"
  echo "cmfb_pair_{$range}_ua = $&i_cmfb_pair"
  echo "tail_diode_{$range}_ua = $&i_tail_diode"
  echo "supply_{$range}_ua = $&i_supply"
  alterparam fastsel=0
  reset
end
.endc
.end
