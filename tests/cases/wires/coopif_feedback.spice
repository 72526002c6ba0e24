* Test input for tools/wires.py: the feedback network, capacitors only
.subckt coopif_feedback vss inp inn gp gn outp outn
Cw0 gp vss 5e-15
Cw1 outp vss 8e-15
.ends coopif_feedback
