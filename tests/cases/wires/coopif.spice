* Test input for tools/wires.py: the whole amplifier, capacitors only
.subckt coopif vdd vss inp inn outp outn
Cw0 gp vss 20e-15
Cw1 gp gn 2e-15
Cw2 gp outp 1e-15
Cw3 outp vss 50e-15
Cw4 xcore_o1p vss 100e-15
.ends coopif
