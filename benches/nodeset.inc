* Start of the operating point for a testbench that places the amplifier as Xdut
* Nets inside the core's blocks take the flat names of the extracted core.
.include $ROOT/benches/operating_point.inc
.nodeset v(outp)={op_out} v(outn)={op_out} v(inp)={op_out} v(inn)={op_out}
+ v(xdut.gp)={op_out} v(xdut.gn)={op_out} v(xdut.xcore.o1p)={op_o1} v(xdut.xcore.o1n)={op_o1}
+ v(xdut.xcore.xin_tail)={op_tail} v(xdut.xcore.xin_vtailx)={op_vtailx} v(xdut.vtail)={op_vtail}
+ v(xdut.ib_cmt)={op_ib_cmt} v(xdut.ib_rep)={op_ib_rep} v(xdut.ib_zero)={op_ib_zero}
+ v(xdut.vb_out)={op_vb_out} v(xdut.xcore.xop_pg)={op_vb_out} v(xdut.xcore.xon_pg)={op_vb_out}
+ v(xdut.xbias.pb)={op_pb} v(xdut.xbias.o_f)={op_o_f} v(iref)={op_iref}
+ v(xdut.xcore.xcm_dr)={op_dr} v(xdut.xcore.xcm_ds)={op_ds} v(xdut.xcore.xcm_hi)={op_sink}
+ v(xdut.xcore.xcm_lo)={op_sink} v(xdut.xcore.xcm_vrep)={op_vrep} v(xdut.xcore.xcm_vsense)={op_out}
+ v(xdut.xcore.xin_sw_p)={op_sw} v(xdut.xcore.xin_sw_n)={op_sw} v(xdut.xcore.xin_st_p)={op_st} v(xdut.xcore.xin_st_n)={op_st}
+ v(xdut.xfb.cs_p)={op_out} v(xdut.xfb.cs_n)={op_out}
+ v(xdut.xfb.fp1)={op_out} v(xdut.xfb.fn1)={op_out} v(xdut.xfb.fp2)={op_out}
+ v(xdut.xfb.fn2)={op_out} v(xdut.xfb.fp3)={op_out} v(xdut.xfb.fn3)={op_out}
+ v(xdut.xfb.fp4)={op_out} v(xdut.xfb.fn4)={op_out} v(xdut.xfb.fp5)={op_out}
+ v(xdut.xfb.fn5)={op_out} v(xdut.xfb.fp6)={op_out} v(xdut.xfb.fn6)={op_out}
+ v(xdut.xfb.fp7)={op_out} v(xdut.xfb.fn7)={op_out} v(xdut.xfb.fp8)={op_out}
+ v(xdut.xfb.fn8)={op_out} v(xdut.xfb.fp9)={op_out} v(xdut.xfb.fn9)={op_out}
+ v(xdut.xfb.fp10)={op_out} v(xdut.xfb.fn10)={op_out} v(xdut.xfb.fp11)={op_out}
+ v(xdut.xfb.fn11)={op_out}
+ v(xdut.xfb.ga_p)={op_out} v(xdut.xfb.ga_n)={op_out} v(xdut.xfb.sa_p1)={op_out} v(xdut.xfb.sa_n1)={op_out} v(xdut.xfb.sa_p2)={op_out} v(xdut.xfb.sa_n2)={op_out}
+ v(xdut.xfb.sa_p3)={op_out} v(xdut.xfb.sa_n3)={op_out} v(xdut.xfb.da_p)={op_out} v(xdut.xfb.da_n)={op_out} v(xdut.xfb.dm_p)={op_out} v(xdut.xfb.dm_n)={op_out}
+ v(xdut.agc_l)={vdd*(1-agcsel)} v(xdut.agc_h)={vdd*agcsel} v(xdut.fast_l)={vdd*(1-fastsel)} v(xdut.fast_h)={vdd*fastsel}
+ v(xdut.xcore.xop_cz)={op_o1} v(xdut.xcore.xon_cz)={op_o1} v(xdut.xcore.xop_cx)={op_o1} v(xdut.xcore.xon_cx)={op_o1}
