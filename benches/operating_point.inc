* Node values near the operating point, by range and by silicon (told apart by the supply)
* The amplifier has latched states, and at ss_cold Newton found a wrong one
* from a rough start, so the testbenches start it from these values. A deck
* sets fastsel before it includes this file.
.param op_ss = {vdd < 1.14} op_ff = {vdd > 1.26}
.param op_out = {op_ss ? 0.425 : op_ff ? 0.342 : 0.379}
.param op_o1 = {(op_ss ? 0.423 : op_ff ? 0.326 : 0.366) - (fastsel ? 0 : 0.025)}
.param op_tail = {(op_ss ? 0.876 : op_ff ? 0.730 : 0.791) - (fastsel ? 0 : 0.075)}
.param op_vtailx = {fastsel ? (op_ss ? 0.630 : op_ff ? 1.000 : 0.826) : vdd}
.param op_sw = {fastsel ? 0.001 : op_o1}
.param op_vtail = {op_ss ? 0.630 : op_ff ? 1.000 : 0.826}
.param op_ib_cmt = {op_ss ? 0.893 : op_ff ? 0.710 : 0.792}
.param op_ib_rep = {op_ss ? 0.929 : op_ff ? 0.768 : 0.844}
.param op_ib_zero = {op_ss ? 0.360 : op_ff ? 0.237 : 0.286}
.param op_vb_out = {(op_ss ? 0.557 : op_ff ? 0.908 : 0.737) + (fastsel ? 0 : 0.02)}
.param op_pb = {op_ss ? 0.585 : op_ff ? 0.928 : 0.760}
.param op_o_f = {op_ss ? 0.488 : op_ff ? 0.830 : 0.666}
.param op_iref = {op_ss ? 0.495 : op_ff ? 0.416 : 0.456}
.param op_dr = {op_ss ? 0.423 : op_ff ? 0.304 : 0.355}
.param op_ds = {op_ss ? 0.401 : op_ff ? 0.324 : 0.357}
.param op_vrep = {op_ss ? 0.426 : op_ff ? 0.359 : 0.390}
.param op_sink = 0.03
