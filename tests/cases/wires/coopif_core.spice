* Test input for tools/wires.py: the core, capacitors only
.subckt coopif_core vdd vss gp gn outp outn senp senn
Cw0 gp vss 10e-15
Cw1 gp gn 2e-15
Cw2 outp vss 30e-15
Cw3 senp vss 4e-15
Cw4 outp senp 3e-15
.ends coopif_core
