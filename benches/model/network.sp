* coopif feedback network alone, for the model: admittances in each range and gain
* Every terminal is held at the output common mode. One AC source drives
* the output, the input or, in low gain, the other amplifier-input node, and
* the current into the held amplifier-input node gives the admittance.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param fastsel=1 from_out=1 from_in=0 agcsel=0
.include $ROOT/benches/operating_point.inc

Vfast_h fast_h 0 {vdd*fastsel}
Vfast_l fast_l 0 {vdd*(1-fastsel)}
Vagc_h agc_h 0 {vdd*agcsel}
Vagc_l agc_l 0 {vdd*(1-agcsel)}

Vin_p inp 0 dc {op_out} ac {from_in}
Vin_n inn 0 dc {op_out}
Vout_n outn 0 dc {op_out} ac {from_out}
Vout_p outp 0 dc {op_out}
Vg_p gp 0 dc {op_out}
Vg_n gn 0 dc {op_out} ac {1-from_out-from_in}

Xfb 0 inp inn gp gn outp outn fast_h fast_l agc_h agc_l coopif_feedback

.control
set ranges = ( fast slow )
foreach range $ranges
  ac dec 20 1k 100Meg
  let admittance = i(vg_p)
  write feedback_{$range}.raw admittance
  alterparam from_out=0
  alterparam from_in=1
  reset
  ac dec 20 1k 100Meg
  let admittance = i(vg_p)
  write input_{$range}.raw admittance
  alterparam from_out=1
  alterparam from_in=0
  alterparam fastsel=0
  reset
end

* low gain, with the pad between the amplifier-input nodes
alterparam agcsel=1
alterparam fastsel=1
reset
foreach range $ranges
  ac dec 20 1k 100Meg
  let admittance = i(vg_p)
  write feedback_{$range}_low.raw admittance
  alterparam from_out=0
  alterparam from_in=1
  reset
  ac dec 20 1k 100Meg
  let admittance = i(vg_p)
  write input_{$range}_low.raw admittance
  alterparam from_in=0
  reset
  ac dec 20 1k 100Meg
  let admittance = i(vg_p)
  write pad_{$range}_low.raw admittance
  alterparam from_out=1
  alterparam fastsel=0
  reset
end
.endc
.end
