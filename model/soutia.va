`include "constants.vams"
`include "disciplines.vams"

module soutia(VDD, VSS, IIN, VREF, VOUT, IBIAS, bias_en, clamp_en);
    inout VDD, VSS, IIN, VREF, VOUT, IBIAS, bias_en, clamp_en;
    electrical VDD, VSS, IIN, VREF, VOUT, IBIAS, bias_en, clamp_en;
    electrical bias, noise_in, stage1, stage2;

    // SMALL SIGNAL, FITTED
    parameter real a0 = 800 from (1:inf);              // open-loop DC gain
    parameter real p1 = 10e3 from (0:inf);             // first pole, Hz
    parameter real p2 = 35e6 from (0:inf);             // second pole, Hz
    parameter real rf = 100e3 from (0:inf);
    parameter real cf = 1.06e-12 from [0:inf);
    parameter real cin = 0.15e-12 from [0:inf);        // IIN to VSS, amplifier and wiring
    parameter real en = 20e-9 from [0:inf);            // input noise, V per root Hz
    parameter real fc = 0 from [0:inf);                // flicker corner of en, Hz
    parameter real vos = 0;                            // input offset
    parameter real idd = 68e-6 from [0:inf);           // supply current, bias branch excluded

    // LARGE SIGNAL
    parameter real ibias = 10e-6 from (0:inf);         // IBIAS current at vsg + 0.1 V
    parameter real vsg = 0.45 from [0:inf);            // IBIAS diode threshold below VDD
    parameter real tau_bias = 50e-9 from (0:inf);
    parameter real v_logic = 30e-3 from (0:inf);       // width of the logic thresholds
    parameter real r_clamp = 300 from (0:inf);
    parameter real r_out = 100 from (0:inf);
    parameter real i_out_max = 60e-6 from (0:inf);
    parameter real v_lin = 0.09 from (0:inf);          // input pair range, tail over gm
    parameter real v_sat = 0.1 from [0:inf);           // output headroom to either rail
    parameter real v_soft = 10e-3 from (0:inf);        // corner width of the rail limits
    // A share of the slope is kept beyond the input and output limits. Without it
    // a saturated model leaves VOUT and IIN nearly floating, and the operating
    // point of some parameter sets ran away to 1e14 V.
    parameter real slope_floor = 0.01 from [0:1);

    real vdd_level, bias_on, clamp_on, vd, drive, top, bottom, excess, target, iout;

    // smooth max(x, 0) with a corner of width s
    analog function real soft_positive;
        input x, s;
        real x, s;
        begin
            soft_positive = max(x, 0) + s * ln(1 + exp(-abs(x) / s));
        end
    endfunction

    analog begin
        // LOGIC INPUTS
        vdd_level = V(VDD, VSS);
        bias_on = 0.5 * (1 + tanh((V(bias_en, VSS) - 0.5 * vdd_level) / v_logic));
        clamp_on = 0.5 * (1 + tanh((V(clamp_en, VSS) - 0.5 * vdd_level) / v_logic));

        // BIAS STATE
        I(bias) <+ V(bias) - bias_on;
        I(bias) <+ tau_bias * ddt(V(bias));

        // INPUT NOISE
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(en * en, "en");
        I(noise_in) <+ flicker_noise(en * en * fc, 1, "flicker");

        // FIRST POLE
        // The state is the output's distance from VREF. It is held inside the rails,
        // as Cc holds the real first stage, so that no wind-up delays the wake.
        top = V(VDD) - v_sat;
        bottom = V(VSS) + v_sat;
        vd = V(VREF, IIN) + vos + V(noise_in);
        drive = V(bias) * a0 * ((1 - slope_floor) * v_lin * tanh(vd / v_lin) + slope_floor * vd);
        excess = soft_positive(V(VREF) + V(stage1) - top, v_soft)
            - soft_positive(bottom - V(VREF) - V(stage1), v_soft);
        I(stage1) <+ V(stage1) - drive + 10 * a0 * excess;
        I(stage1) <+ ddt(V(stage1)) / (`M_TWO_PI * p1);

        // SECOND POLE
        I(stage2) <+ V(stage2) - V(stage1);
        I(stage2) <+ ddt(V(stage2)) / (`M_TWO_PI * p2);

        // OUTPUT STAGE
        // class A: the supply current stays at idd, the output current moves between
        // the VDD and VSS branches
        target = V(VREF) + V(stage2);
        target = target - soft_positive(target - top, v_soft) + soft_positive(bottom - target, v_soft);
        iout = V(bias) * ((1 - slope_floor) * i_out_max * tanh((target - V(VOUT)) / (i_out_max * r_out))
            + slope_floor * (target - V(VOUT)) / r_out);
        I(VDD, VOUT) <+ iout;
        I(VDD, VSS) <+ V(bias) * idd - iout;

        // BIAS INPUT
        I(VDD, IBIAS) <+ V(bias) * ibias / 0.1 * soft_positive(V(VDD, IBIAS) - vsg, v_soft);

        // FEEDBACK NETWORK
        I(VOUT, IIN) <+ V(VOUT, IIN) / rf;
        I(VOUT, IIN) <+ white_noise(4 * `P_K * $temperature / rf, "rf");
        I(VOUT, IIN) <+ cf * ddt(V(VOUT, IIN));
        I(IIN, VSS) <+ cin * ddt(V(IIN, VSS));

        // CLAMP
        I(VOUT, VREF) <+ (1 - bias_on) * V(VOUT, VREF) / r_clamp;
        I(VOUT, IIN) <+ clamp_on * V(VOUT, IIN) / r_clamp;
    end
endmodule
