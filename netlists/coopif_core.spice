* coopif_core: both stages, CMFB and compensation
.include coopif_input.spice
.include coopif_output.spice
.include coopif_cmfb.spice

.subckt coopif_core vdd vss gp gn outp outn senp senn fast_h fast_l pd_h pd_l vb_out ib_rep ib_cmt ib_zero vtail
Xin vdd vss gp gn o1p o1n vtail fast_h fast_l coopif_input
Xop vdd vss o1p outp outn vb_out pd_h coopif_output
Xon vdd vss o1n outn outp vb_out pd_h coopif_output
Xcm vdd vss senp senn outp outn o1p o1n vtail ib_rep ib_cmt ib_zero pd_l coopif_cmfb

.ends coopif_core
