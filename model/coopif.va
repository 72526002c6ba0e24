// coopif behavioural model: core, feedback network, range and power-down blend

`include "constants.vams"
`include "disciplines.vams"

module coopif(vdd, vss, inp, inn, outp, outn, fast, pd);
    inout vdd, vss, inp, inn, outp, outn;
    input fast, pd;
    electrical vdd, vss, inp, inn, outp, outn, fast, pd;
    electrical gp, gn, cp, cn, en, p1, p2, z, vo;

    // core, fast range
    parameter real a0_fast = 1000 from (0:inf);
    parameter real f1_fast = 10k from (0:inf);
    parameter real f2_fast = 50M from (0:inf);
    parameter real fz_fast = 1T from (0:inf);
    parameter real cin_fast = 1f from (0:inf);
    parameter real rcin_fast = 1 from (0:inf);
    parameter real c3_fast = 0;
    parameter real vocm_fast = 0.4;
    parameter real sw_fast = 1e-16 from [0:inf);
    parameter real kf_fast = 0 from [0:inf);
    parameter real idd_fast = 200u from [0:inf);

    // core, slow range
    parameter real a0_slow = 1000 from (0:inf);
    parameter real f1_slow = 5k from (0:inf);
    parameter real f2_slow = 20M from (0:inf);
    parameter real fz_slow = 1T from (0:inf);
    parameter real cin_slow = 1f from (0:inf);
    parameter real rcin_slow = 1 from (0:inf);
    parameter real c3_slow = 0;
    parameter real vocm_slow = 0.4;
    parameter real sw_slow = 1e-16 from [0:inf);
    parameter real kf_slow = 0 from [0:inf);
    parameter real idd_slow = 100u from [0:inf);

    // feedback network
    parameter real rin = 2.9k from (0:inf);
    parameter real rf = 34.8k from (0:inf);
    parameter real cf_fast = 150f from [0:inf);
    parameter real cf_slow = 5p from [0:inf);

    // pins
    parameter real vsmooth = 0.03 from (0:inf);
    parameter real rout = 10 from (0:inf);

    real vsupply, fastness, on, tau1, tau2, tauz, a0, c3, vocm, vcm, cf, cin, rcin, kt4;

    analog begin
        // range and power-down, each a smooth step at mid-supply
        vsupply = V(vdd, vss);
        fastness = 1 / (1 + limexp(-(V(fast, vss) - 0.5 * vsupply) / vsmooth));
        on = 1 / (1 + limexp((V(pd, vss) - 0.5 * vsupply) / vsmooth));

        tau1 = fastness / (`M_TWO_PI * f1_fast) + (1 - fastness) / (`M_TWO_PI * f1_slow);
        tau2 = fastness / (`M_TWO_PI * f2_fast) + (1 - fastness) / (`M_TWO_PI * f2_slow);
        tauz = fastness / (`M_TWO_PI * fz_fast) + (1 - fastness) / (`M_TWO_PI * fz_slow);
        a0 = fastness * a0_fast + (1 - fastness) * a0_slow;
        c3 = fastness * c3_fast + (1 - fastness) * c3_slow;
        vocm = fastness * vocm_fast + (1 - fastness) * vocm_slow;
        cf = fastness * cf_fast + (1 - fastness) * cf_slow;
        cin = fastness * cin_fast + (1 - fastness) * cin_slow;
        rcin = fastness * rcin_fast + (1 - fastness) * rcin_slow;
        kt4 = 4 * `P_K * $temperature;

        // input and feedback resistors, band-limit capacitance of the range
        I(inp, gp) <+ V(inp, gp) / rin + white_noise(kt4 / rin, "rin");
        I(inn, gn) <+ V(inn, gn) / rin + white_noise(kt4 / rin, "rin");
        I(outn, gp) <+ V(outn, gp) / rf + cf * ddt(V(outn, gp)) + white_noise(kt4 / rf, "rf");
        I(outp, gn) <+ V(outp, gn) / rf + cf * ddt(V(outp, gn)) + white_noise(kt4 / rf, "rf");

        // core input, a series R and C on each side
        I(gp, cp) <+ V(gp, cp) / rcin;
        I(cp, vss) <+ cin * ddt(V(cp, vss));
        I(gn, cn) <+ V(gn, cn) / rcin;
        I(cn, vss) <+ cin * ddt(V(cn, vss));

        // core input noise, a voltage in series with the core's input
        I(en) <+ V(en);
        I(en) <+ white_noise(fastness * sw_fast + (1 - fastness) * sw_slow, "core_white");
        I(en) <+ flicker_noise(fastness * kf_fast + (1 - fastness) * kf_slow, 1, "core_flicker");

        // open-loop gain, two poles and the compensation zero
        // The output's swing asks for an extra input, cubic in the swing.
        I(p1) <+ V(p1) - (V(gp, gn) + V(en) - c3 * pow(V(vo), 3));
        I(p1) <+ tau1 * ddt(V(p1));
        I(p2) <+ V(p2) - V(p1);
        I(p2) <+ tau2 * ddt(V(p2));
        I(z) <+ V(z) - V(p2) - tauz * ddt(V(p2));
        I(vo) <+ V(vo) - a0 * V(z);

        // outputs about their common mode
        vcm = on * vocm;
        I(outp, vss) <+ (V(outp, vss) - (vcm + 0.5 * on * V(vo))) / rout;
        I(outn, vss) <+ (V(outn, vss) - (vcm - 0.5 * on * V(vo))) / rout;

        // supply current
        I(vdd, vss) <+ on * (fastness * idd_fast + (1 - fastness) * idd_slow);
    end
endmodule
