* coopif differential and common-mode loop gain, Tian's method
* The top level is composed here so that the probes sit between the core
* outputs and everything they drive: load, feedback network and CMFB sense.
.include netlists/coopif_bias.spice
.include netlists/coopif_core.spice
.include netlists/coopif_feedback.spice
.include $ROOT/benches/wires.inc

.param vac_p=1 vac_n=-1 iac_p=0 iac_n=0 fastsel=1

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

Xbias vdd 0 iref fast pd agc fast_h fast_l pd_h pd_l agc_h agc_l vb_out ib_rep ib_cmt ib_zero vtail coopif_bias
Xcore vdd 0 gp gn dp dn outp outn fast_h fast_l pd_h pd_l vb_out ib_rep ib_cmt ib_zero vtail coopif_core
Xfb 0 inp inn gp gn outp outn fast_h fast_l agc_h agc_l coopif_feedback
Xwires 0 gp gn outp outn vb_out pd_h pd_l fast_h fast_l ib_rep ib_cmt ib_zero vtail agc_h agc_l coopif_wires

* probes
Vprobe_p outp dp dc 0 ac {vac_p}
Iprobe_p 0 outp dc 0 ac {iac_p}
Vprobe_n outn dn dc 0 ac {vac_n}
Iprobe_n 0 outn dc 0 ac {iac_n}

.include $ROOT/benches/operating_point.inc
* Start of the operating point
.nodeset v(outp)={op_out} v(outn)={op_out} v(dp)={op_out} v(dn)={op_out} v(inp)={op_out} v(inn)={op_out}
+ v(gp)={op_out} v(gn)={op_out} v(xcore.o1p)={op_o1} v(xcore.o1n)={op_o1} v(xcore.xin.tail)={op_tail}
+ v(xcore.xin.vtailx)={op_vtailx} v(vtail)={op_vtail} v(ib_cmt)={op_ib_cmt} v(ib_rep)={op_ib_rep}
+ v(ib_zero)={op_ib_zero} v(vb_out)={op_vb_out} v(xcore.xop.pg)={op_vb_out} v(xcore.xon.pg)={op_vb_out}
+ v(xbias.pb)={op_pb} v(xbias.o_f)={op_o_f} v(iref)={op_iref}
+ v(xcore.xcm.dr)={op_dr} v(xcore.xcm.ds)={op_ds} v(xcore.xcm.hi)={op_sink} v(xcore.xcm.lo)={op_sink}
+ v(xcore.xcm.vrep)={op_vrep} v(xcore.xcm.vsense)={op_out}
+ v(xcore.xin.sw_p)={op_sw} v(xcore.xin.sw_n)={op_sw} v(xcore.xin.st_p)={op_st} v(xcore.xin.st_n)={op_st}
+ v(xfb.cs_p)={op_out} v(xfb.cs_n)={op_out}
+ v(xfb.fp1)={op_out} v(xfb.fn1)={op_out} v(xfb.fp2)={op_out} v(xfb.fn2)={op_out}
+ v(xfb.fp3)={op_out} v(xfb.fn3)={op_out} v(xfb.fp4)={op_out} v(xfb.fn4)={op_out}
+ v(xfb.fp5)={op_out} v(xfb.fn5)={op_out} v(xfb.fp6)={op_out} v(xfb.fn6)={op_out}
+ v(xfb.fp7)={op_out} v(xfb.fn7)={op_out} v(xfb.fp8)={op_out} v(xfb.fn8)={op_out}
+ v(xfb.fp9)={op_out} v(xfb.fn9)={op_out} v(xfb.fp10)={op_out} v(xfb.fn10)={op_out}
+ v(xfb.fp11)={op_out} v(xfb.fn11)={op_out}
+ v(xfb.ga_p)={op_out} v(xfb.ga_n)={op_out} v(xfb.sa_p1)={op_out} v(xfb.sa_n1)={op_out} v(xfb.sa_p2)={op_out} v(xfb.sa_n2)={op_out}
+ v(xfb.sa_p3)={op_out} v(xfb.sa_n3)={op_out} v(xfb.da_p)={op_out} v(xfb.da_n)={op_out} v(xfb.dm_p)={op_out} v(xfb.dm_n)={op_out}
+ v(agc_l)={vdd*(1-agcsel)} v(agc_h)={vdd*agcsel} v(fast_l)={vdd*(1-fastsel)} v(fast_h)={vdd*fastsel}
+ v(xcore.xop.cz)={op_o1} v(xcore.xon.cz)={op_o1} v(xcore.xop.cx)={op_o1} v(xcore.xon.cx)={op_o1}

Cl_p outp 0 2p
Cl_n outn 0 2p
Rl_p outp 0 50k
Rl_n outn 0 50k

.control
save outp outn vprobe_p#branch vprobe_n#branch
set ranges = ( fast slow )
foreach range $ranges
  foreach mode dm cm
    strcmp common $mode cm
    if $common = 0
      alterparam vac_n=1
    end
    reset
    ac dec 20 10 1G
    write loop_{$range}_{$mode}_v.raw v(outp) v(outn) i(vprobe_p) i(vprobe_n)
    alterparam vac_p=0
    alterparam vac_n=0
    alterparam iac_p=1
    alterparam iac_n=-1
    if $common = 0
      alterparam iac_n=1
    end
    reset
    ac dec 20 10 1G
    write loop_{$range}_{$mode}_i.raw v(outp) v(outn) i(vprobe_p) i(vprobe_n)
    alterparam vac_p=1
    alterparam vac_n=-1
    alterparam iac_p=0
    alterparam iac_n=0
  end
  alterparam fastsel=0
end
* low gain, both ranges
alterparam agcsel=1
alterparam fastsel=1
foreach range $ranges
  foreach mode dm cm
    strcmp common $mode cm
    if $common = 0
      alterparam vac_n=1
    end
    reset
    ac dec 20 10 1G
    write loop_{$range}_low_{$mode}_v.raw v(outp) v(outn) i(vprobe_p) i(vprobe_n)
    alterparam vac_p=0
    alterparam vac_n=0
    alterparam iac_p=1
    alterparam iac_n=-1
    if $common = 0
      alterparam iac_n=1
    end
    reset
    ac dec 20 10 1G
    write loop_{$range}_low_{$mode}_i.raw v(outp) v(outn) i(vprobe_p) i(vprobe_n)
    alterparam vac_p=1
    alterparam vac_n=-1
    alterparam iac_p=0
    alterparam iac_n=0
  end
  alterparam fastsel=0
end
.endc
.end
