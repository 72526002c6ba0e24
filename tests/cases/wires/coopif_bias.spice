* Test input for tools/wires.py: the bias block, capacitors only
.subckt coopif_bias vdd vss iref
Cw0 iref vss 1e-15
.ends coopif_bias
