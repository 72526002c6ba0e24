* Wires between the blocks of coopif
* The top-level netlist is the layout's LVS schematic and holds devices only,
* so the wiring between the blocks is loaded here, on the nets that join them.
* Each load is what the extraction of the whole amplifier adds to the net over
* the blocks' own extractions (the outputs with their straps to the top edge).
.subckt coopif_wires vss gp gn outp outn vb_out pd_h pd_l fast_h fast_l ib_rep ib_cmt ib_zero vtail agc_h agc_l
Xgp gp vss cparasitic c=16f
Xgn gn vss cparasitic c=14f
Xoutp outp vss cparasitic c=39f
Xoutn outn vss cparasitic c=31f
Xvb_out vb_out vss cparasitic c=11f
Xpd_h pd_h vss cparasitic c=18f
Xpd_l pd_l vss cparasitic c=14f
Xfast_h fast_h vss cparasitic c=32f
Xfast_l fast_l vss cparasitic c=30f
Xib_rep ib_rep vss cparasitic c=10f
Xib_cmt ib_cmt vss cparasitic c=9f
Xib_zero ib_zero vss cparasitic c=11f
Xvtail vtail vss cparasitic c=15f
Xagc_h agc_h vss cparasitic c=28f
Xagc_l agc_l vss cparasitic c=31f
.ends coopif_wires
