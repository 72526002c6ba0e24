// coopif behavioural model: core, feedback network, range, gain step and power-down blend

`include "constants.vams"
`include "disciplines.vams"

module coopif(vdd, vss, inp, inn, outp, outn, fast, pd, agc);
    inout vdd, vss, inp, inn, outp, outn;
    input fast, pd, agc;
    electrical vdd, vss, inp, inn, outp, outn, fast, pd, agc;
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

    // core, fast range in low gain
    parameter real a0_fast_low = 1000 from (0:inf);
    parameter real f1_fast_low = 10k from (0:inf);
    parameter real f2_fast_low = 50M from (0:inf);
    parameter real fz_fast_low = 1T from (0:inf);
    parameter real cin_fast_low = 1f from (0:inf);
    parameter real rcin_fast_low = 1 from (0:inf);
    parameter real c3_fast_low = 0;
    parameter real vocm_fast_low = 0.4;
    parameter real sw_fast_low = 1e-16 from [0:inf);
    parameter real kf_fast_low = 0 from [0:inf);
    parameter real idd_fast_low = 200u from [0:inf);

    // core, slow range in low gain
    parameter real a0_slow_low = 1000 from (0:inf);
    parameter real f1_slow_low = 5k from (0:inf);
    parameter real f2_slow_low = 20M from (0:inf);
    parameter real fz_slow_low = 1T from (0:inf);
    parameter real cin_slow_low = 1f from (0:inf);
    parameter real rcin_slow_low = 1 from (0:inf);
    parameter real c3_slow_low = 0;
    parameter real vocm_slow_low = 0.4;
    parameter real sw_slow_low = 1e-16 from [0:inf);
    parameter real kf_slow_low = 0 from [0:inf);
    parameter real idd_slow_low = 100u from [0:inf);

    // feedback network
    parameter real rin = 2.9k from (0:inf);
    parameter real rf = 34.8k from (0:inf);
    parameter real cf_fast = 150f from [0:inf);
    parameter real cf_slow = 5p from [0:inf);
    parameter real rser = 10.15k from [0:inf);
    parameter real rpad = 8.7k from (0:inf);

    // pins
    parameter real vsmooth = 0.03 from (0:inf);
    parameter real rout = 10 from (0:inf);

    real vsupply, fastness, lowness, on, tau1, tau2, tauz, a0, c3, vocm, vcm, cf, cin, rcin;
    real sw, kf, idd, rinput, kt4;

    // one core parameter, blended between the two ranges and the two gains
    analog function real blend;
        input fastness, lowness, fast, slow, fast_low, slow_low;
        real fastness, lowness, fast, slow, fast_low, slow_low;
        blend = (1 - lowness) * (fastness * fast + (1 - fastness) * slow)
                + lowness * (fastness * fast_low + (1 - fastness) * slow_low);
    endfunction

    analog begin
        // range, gain and power-down, each a smooth step at mid-supply
        // Power-down holds full gain, as the bias block does.
        vsupply = V(vdd, vss);
        fastness = 1 / (1 + limexp(-(V(fast, vss) - 0.5 * vsupply) / vsmooth));
        on = 1 / (1 + limexp((V(pd, vss) - 0.5 * vsupply) / vsmooth));
        lowness = on / (1 + limexp(-(V(agc, vss) - 0.5 * vsupply) / vsmooth));

        tau1 = blend(fastness, lowness, 1 / f1_fast, 1 / f1_slow, 1 / f1_fast_low, 1 / f1_slow_low)
               / `M_TWO_PI;
        tau2 = blend(fastness, lowness, 1 / f2_fast, 1 / f2_slow, 1 / f2_fast_low, 1 / f2_slow_low)
               / `M_TWO_PI;
        tauz = blend(fastness, lowness, 1 / fz_fast, 1 / fz_slow, 1 / fz_fast_low, 1 / fz_slow_low)
               / `M_TWO_PI;
        a0 = blend(fastness, lowness, a0_fast, a0_slow, a0_fast_low, a0_slow_low);
        c3 = blend(fastness, lowness, c3_fast, c3_slow, c3_fast_low, c3_slow_low);
        vocm = blend(fastness, lowness, vocm_fast, vocm_slow, vocm_fast_low, vocm_slow_low);
        cin = blend(fastness, lowness, cin_fast, cin_slow, cin_fast_low, cin_slow_low);
        rcin = blend(fastness, lowness, rcin_fast, rcin_slow, rcin_fast_low, rcin_slow_low);
        sw = blend(fastness, lowness, sw_fast, sw_slow, sw_fast_low, sw_slow_low);
        kf = blend(fastness, lowness, kf_fast, kf_slow, kf_fast_low, kf_slow_low);
        idd = blend(fastness, lowness, idd_fast, idd_slow, idd_fast_low, idd_slow_low);
        cf = fastness * cf_fast + (1 - fastness) * cf_slow;
        rinput = rin + lowness * rser;
        kt4 = 4 * `P_K * $temperature;

        // input resistors with the low-gain series sections, feedback resistors
        // and the band-limit capacitance of the range
        I(inp, gp) <+ V(inp, gp) / rinput + white_noise(kt4 / rinput, "rin");
        I(inn, gn) <+ V(inn, gn) / rinput + white_noise(kt4 / rinput, "rin");
        I(outn, gp) <+ V(outn, gp) / rf + cf * ddt(V(outn, gp)) + white_noise(kt4 / rf, "rf");
        I(outp, gn) <+ V(outp, gn) / rf + cf * ddt(V(outp, gn)) + white_noise(kt4 / rf, "rf");

        // low-gain pad between the core's inputs
        I(gp, gn) <+ lowness * V(gp, gn) / rpad + white_noise(lowness * kt4 / rpad, "rpad");

        // core input, a series R and C on each side
        I(gp, cp) <+ V(gp, cp) / rcin;
        I(cp, vss) <+ cin * ddt(V(cp, vss));
        I(gn, cn) <+ V(gn, cn) / rcin;
        I(cn, vss) <+ cin * ddt(V(cn, vss));

        // core input noise, a voltage in series with the core's input
        I(en) <+ V(en);
        I(en) <+ white_noise(sw, "core_white");
        I(en) <+ flicker_noise(kf, 1, "core_flicker");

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
        I(vdd, vss) <+ on * idd;
    end
endmodule
