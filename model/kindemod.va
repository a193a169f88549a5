// kindemod: behavioural model of the demodulating channel
`include "constants.vams"
`include "disciplines.vams"

// logic level of a static code pin, smooth at half the supply
`define BIT(pin) (0.5 * (1.0 + tanh((V(pin, VSS) - 0.5 * V(VDD, VSS)) / 0.05)))

module kindemod(VDD, VSS, INP, INN, CARP, CARN, RANGE, RNG1, RNG0, PH4, PH3, PH2, PH1, PH0, OUT, REF);
    inout VDD, VSS, INP, INN, CARP, CARN, RANGE, RNG1, RNG0, PH4, PH3, PH2, PH1, PH0, OUT, REF;
    electrical VDD, VSS, INP, INN, CARP, CARN, RANGE, RNG1, RNG0, PH4, PH3, PH2, PH1, PH0, OUT, REF;
    electrical sp, sn, aop, aon, amp, xlag, ylag, filt;

    // amplifier: input and feedback resistors, open-loop gain and GBW per range
    parameter real rin = 1.0e3 from (0:inf);
    parameter real rf_hi = 60.0e3 from (0:inf);
    parameter real rf_lo = 15.0e3 from (0:inf);
    parameter real rf_x = 240.0e3 from (0:inf);
    parameter real a0_hi = 1.0e4 from (0:inf);
    parameter real a0_lo = 1.0e4 from (0:inf);
    parameter real a0_x = 1.0e4 from (0:inf);
    parameter real gbw_hi = 40.0e6 from (0:inf);
    parameter real gbw_lo = 40.0e6 from (0:inf);
    parameter real gbw_x = 140.0e6 from (0:inf);
    parameter real vocm = 1.2;
    parameter real cin = 5.0e-12 from [0:inf);

    // X behind the carrier: the amplifier's Kelvin outputs and the core's
    // X path, as one pole per range
    parameter real tx_hi = 0.0 from [0:inf);
    parameter real tx_lo = 0.0 from [0:inf);
    parameter real tx_x = 0.0 from [0:inf);

    // multiplier, equation (9) of Qin and Geiger referred to the pins, with
    // its gain following the supply about vfit
    parameter real km = 0.3;
    parameter real k3 = 0.0;
    parameter real voff = 0.0;
    parameter real kvdd = 0.0;
    parameter real vfit = 3.3 from (0:inf);

    // carrier trim: series resistance, capacitance at code 0 and per code
    parameter real rt = 0.0 from [0:inf);
    parameter real ct0 = 0.0 from [0:inf);
    parameter real ctu = 0.0 from [0:inf);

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

    real bit1, bit0, sel, is_x, is_hi, is_lo, code;
    real rf, a0, gbw, tx, vx, vy, gain, vcore, vt;

    analog begin
        // range decode: RNG1 RNG0 = 00 follows RANGE, 01 lo, 10 hi, 11 x
        bit1 = `BIT(RNG1);
        bit0 = `BIT(RNG0);
        sel = `BIT(RANGE);
        is_x = bit1 * bit0;
        is_hi = bit1 * (1.0 - bit0) + (1.0 - bit1) * (1.0 - bit0) * sel;
        is_lo = (1.0 - bit1) * bit0 + (1.0 - bit1) * (1.0 - bit0) * (1.0 - sel);
        rf = is_lo * rf_lo + is_hi * rf_hi + is_x * rf_x;
        a0 = is_lo * a0_lo + is_hi * a0_hi + is_x * a0_x;
        gbw = is_lo * gbw_lo + is_hi * gbw_hi + is_x * gbw_x;
        tx = is_lo * tx_lo + is_hi * tx_hi + is_x * tx_x;
        code = 16.0 * `BIT(PH4) + 8.0 * `BIT(PH3) + 4.0 * `BIT(PH2) + 2.0 * `BIT(PH1) + `BIT(PH0);

        // resistive network around the amplifier
        I(INP, sp) <+ V(INP, sp) / rin;
        I(INN, sn) <+ V(INN, sn) / rin;
        I(sp, aop) <+ V(sp, aop) / rf;
        I(sn, aon) <+ V(sn, aon) / rf;

        // The input pair's gate capacitance on the summing nodes. Without it
        // the step collapsed to 0.2 ns with the bench bridge exactly balanced.
        I(sp, VSS) <+ cin * ddt(V(sp, VSS));
        I(sn, VSS) <+ cin * ddt(V(sn, VSS));

        // open loop, A0 with one pole at GBW / A0, inverting from sp
        I(amp) <+ V(amp) / a0 + ddt(V(amp)) / (`M_TWO_PI * gbw) + V(sp, sn);
        V(aop, VSS) <+ vocm + 0.5 * V(amp);
        V(aon, VSS) <+ vocm - 0.5 * V(amp);

        // the core sees AON - AOP behind its lag, and the trimmed carrier
        I(xlag) <+ V(xlag) + tx * ddt(V(xlag)) - V(aon, aop);
        I(ylag) <+ V(ylag) + rt * (ct0 + code * ctu) * ddt(V(ylag)) - V(CARP, CARN);

        // multiplier
        vx = V(xlag);
        vy = V(ylag);
        gain = km * (1.0 + kvdd * (V(VDD, VSS) - vfit));
        vcore = gain * vx * vy + k3 * vx * vx * vx * vy + voff;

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
