* coopif: top level

.subckt coopif vdd vss inp inn outp outn iref fast pd agc
Xbias vdd vss iref fast pd agc fast_h fast_l pd_h pd_l agc_h agc_l vb_out ib_rep ib_cmt ib_zero vtail coopif_bias
Xcore vdd vss gp gn outp outn outp outn fast_h fast_l pd_h pd_l vb_out ib_rep ib_cmt ib_zero vtail coopif_core
Xfb vss inp inn gp gn outp outn fast_h fast_l agc_h agc_l coopif_feedback
.ends coopif
