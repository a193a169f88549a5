// kindemod: behavioural model of the demodulating channel
`include "constants.vams"
`include "disciplines.vams"

module kindemod(VDD, VSS, INP, INN, CARP, CARN, RANGE, OUT, REF);
    inout VDD, VSS, INP, INN, CARP, CARN, RANGE, OUT, REF;
    electrical VDD, VSS, INP, INN, CARP, CARN, RANGE, OUT, REF;
    electrical sp, sn, aop, aon, amp, filt;

    // amplifier: input and feedback resistors, open-loop gain and GBW per range
    parameter real rin = 1.0e3 from (0:inf);
    parameter real rf_hi = 60.0e3 from (0:inf);
    parameter real rf_lo = 15.0e3 from (0:inf);
    parameter real a0_hi = 1.0e4 from (0:inf);
    parameter real a0_lo = 1.0e4 from (0:inf);
    parameter real gbw_hi = 40.0e6 from (0:inf);
    parameter real gbw_lo = 40.0e6 from (0:inf);
    parameter real vocm = 1.2;

    // multiplier, equation (9) of Qin and Geiger referred to the pins
    parameter real km = 0.3;
    parameter real k3 = 0.0;
    parameter real voff = 0.0;

    // filter: gain from the core's outputs, time constant, output range
    parameter real glpf = 16.0;
    parameter real tau = 0.25e-3 from (0:inf);
    parameter real out_min = 0.2;
    parameter real out_max = 3.0;
    parameter real rout = 10.0 from (0:inf);

    // REF divider and supply
    parameter real ref_ratio = 0.5 from (0:1);
    parameter real rref = 41.0e3 from (0:inf);
    parameter real cref = 10.0e-12 from [0:inf);
    parameter real idd = 1.7e-3 from [0:inf);

    real sel, rf, a0, tp, vx, vy, vcore, vt;

    analog begin
        // RANGE high selects gain 40
        sel = 0.5 * (1.0 + tanh((V(RANGE, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        rf = rf_lo + sel * (rf_hi - rf_lo);
        a0 = a0_lo + sel * (a0_hi - a0_lo);
        tp = a0 / (`M_TWO_PI * (gbw_lo + sel * (gbw_hi - gbw_lo)));

        // resistive network around the amplifier
        I(INP, sp) <+ V(INP, sp) / rin;
        I(INN, sn) <+ V(INN, sn) / rin;
        I(sp, aop) <+ V(sp, aop) / rf;
        I(sn, aon) <+ V(sn, aon) / rf;

        // open loop: A0 with one pole at GBW / A0, inverting from sp
        I(amp) <+ V(amp) + tp * ddt(V(amp)) + a0 * V(sp, sn);
        V(aop, VSS) <+ vocm + 0.5 * V(amp);
        V(aon, VSS) <+ vocm - 0.5 * V(amp);

        // multiplier: the core sees AON - AOP against the carrier
        vx = V(aon, aop);
        vy = V(CARP, CARN);
        vcore = km * vx * vy + k3 * vx * vx * vx * vy + voff;

        // filter pole and output stage
        I(filt) <+ V(filt) + tau * ddt(V(filt)) - glpf * vcore;
        vt = min(max(V(REF, VSS) + V(filt), out_min), out_max);
        I(OUT, VSS) <+ (V(OUT, VSS) - vt) / rout;

        // REF divider and the channel's supply current
        I(VDD, REF) <+ V(VDD, REF) / (rref / ref_ratio);
        I(REF, VSS) <+ V(REF, VSS) / (rref / (1.0 - ref_ratio));
        I(REF, VSS) <+ cref * ddt(V(REF, VSS));
        I(VDD, VSS) <+ idd;
    end
endmodule
