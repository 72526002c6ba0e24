* Node values near the operating point, by range and by silicon (told apart by the supply)
* The amplifier has latched states, and at ss_cold Newton found a wrong one
* from a rough start, so the testbenches start it from these values. A deck
* sets fastsel before it includes this file. The fast range's values are
* those of ss_cold, ff_cold and tt. The slow range's CMFB runs at a quarter of
* its fast current, which spreads its nodes wider with temperature, so its ss
* values sit a third of the way from ss_cold to ss_hot. From ss_cold's own
* values one ss_hot sample needed the transient fallback, and from the midway
* values the planted range-switch fault found a false state at ss_cold. The
* slow range's output-bias value sits near its ss_hot level, because from
* 0.55 to 0.61 V Newton and every stepping failed at ss_cold once the output
* PMOS gate's bias resistor moved to rppd. The outcome does not follow the
* start value smoothly (0.62 and 0.64 V converge, 0.66 V does not).
.param op_ss = {vdd < 1.14} op_ff = {vdd > 1.26}
.param op_out = {fastsel ? (op_ss ? 0.425 : op_ff ? 0.342 : 0.379) : (op_ss ? 0.411 : op_ff ? 0.341 : 0.376)}
.param op_o1 = {fastsel ? (op_ss ? 0.423 : op_ff ? 0.326 : 0.366) : (op_ss ? 0.384 : op_ff ? 0.296 : 0.339)}
.param op_tail = {fastsel ? (op_ss ? 0.876 : op_ff ? 0.730 : 0.791) : (op_ss ? 0.779 : op_ff ? 0.661 : 0.720)}
.param op_vtailx = {fastsel ? (op_ss ? 0.630 : op_ff ? 1.000 : 0.826) : vdd}
.param op_sw = {fastsel ? 0.001 : op_o1}
.param op_vtail = {fastsel ? (op_ss ? 0.630 : op_ff ? 1.000 : 0.826) : (op_ss ? 0.708 : op_ff ? 1.054 : 0.880)}
.param op_ib_cmt = {fastsel ? (op_ss ? 0.893 : op_ff ? 0.710 : 0.792) : (op_ss ? 0.808 : op_ff ? 0.644 : 0.728)}
.param op_ib_rep = {op_ss ? 0.929 : op_ff ? 0.768 : 0.844}
.param op_ib_zero = {fastsel ? (op_ss ? 0.360 : op_ff ? 0.237 : 0.286) : (op_ss ? 0.282 : op_ff ? 0.183 : 0.230)}
.param op_vb_out = {fastsel ? (op_ss ? 0.557 : op_ff ? 0.908 : 0.737) : (op_ss ? 0.62 : op_ff ? 0.931 : 0.758)}
.param op_pb = {op_ss ? 0.585 : op_ff ? 0.928 : 0.760}
.param op_o_f = {fastsel ? (op_ss ? 0.488 : op_ff ? 0.830 : 0.666) : 0}
.param op_iref = {op_ss ? 0.495 : op_ff ? 0.416 : 0.456}
.param op_dr = {fastsel ? (op_ss ? 0.423 : op_ff ? 0.304 : 0.355) : (op_ss ? 0.331 : op_ff ? 0.219 : 0.273)}
.param op_ds = {fastsel ? (op_ss ? 0.401 : op_ff ? 0.324 : 0.357) : (op_ss ? 0.321 : op_ff ? 0.241 : 0.280)}
.param op_vrep = {op_ss ? 0.426 : op_ff ? 0.359 : 0.390}
.param op_sink = 0.03
.param op_st = 0.05
