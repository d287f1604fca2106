// ----------------------------------------------------------------------------
// namur_lowpass.va : behavioural model of the filter and calibration
// ----------------------------------------------------------------------------
// Continuous time throughout, because OpenVAF compiles cross, timer,
// transition, idtmod and absdelay without error but simulates them wrongly.
// Logic inputs are read through a tanh of width logic_width about vdd/2,
// or about threshold in the replica.

`include "constants.vams"
`include "disciplines.vams"

// tail current in V(tail), 1 V per uA
`define TAIL_AMPERE 1.0e-6

// tanh saturated beyond +-40, because the compiled tanh overflows to NaN
// for large arguments during Newton iterations. The limits are taken by
// comparison: written with min() and max(), the same limit left the
// operating point as it was but put the filter's cutoff 26% low.
`define CLIPPED_TANH(x) ((x) > 40.0 ? 1.0 : ((x) < -40.0 ? -1.0 : tanh(x)))

// ----------------------------------------------------------------------------
// Bias: trim DAC and rppd drift
// ----------------------------------------------------------------------------
module namur_bias(trim4, trim3, trim2, trim1, trim0, half, tail, vdd, vss);
    inout trim4, trim3, trim2, trim1, trim0, half, tail, vdd, vss;
    electrical trim4, trim3, trim2, trim1, trim0, half, tail, vdd, vss;

    parameter real unit_current = 0.1e-6 from (0:inf);
    parameter real offset_units = 12.0   from [0:inf);
    parameter real half_units   = 0.5    from [0:inf);
    parameter real tc1              = 170e-6;
    parameter real tc2              = 0.4e-6;
    parameter real tref             = 27.0;
    parameter real tmeas            = 27.0;
    parameter real current_exponent = 1.0;
    parameter real logic_width      = 0.02   from (0:inf);

    real level, code, unit_count, drift, resistance_now, resistance_meas, current;

    analog function real bit_of;
        input value, threshold, width;
        real value, threshold, width;
        bit_of = 0.5 * (1.0 + `CLIPPED_TANH((value - threshold) / width));
    endfunction

    analog begin
        level = 0.5 * V(vdd, vss);
        code = 16.0 * bit_of(V(trim4, vss), level, logic_width)
             +  8.0 * bit_of(V(trim3, vss), level, logic_width)
             +  4.0 * bit_of(V(trim2, vss), level, logic_width)
             +  2.0 * bit_of(V(trim1, vss), level, logic_width)
             +        bit_of(V(trim0, vss), level, logic_width);
        unit_count = offset_units + code + half_units * bit_of(V(half, vss), level, logic_width);

        // beta multiplier, I = I_meas (T / T_meas)^current_exponent R(T_meas) / R(T)
        // current_exponent is 1 in weak inversion (I = n U_T ln K / R) and is
        // fitted to the bias block, whose M1 runs near gm/ID = 6.
        resistance_now  = 1.0 + tc1 * ($temperature - `P_CELSIUS0 - tref)
                        + tc2 * pow($temperature - `P_CELSIUS0 - tref, 2);
        resistance_meas = 1.0 + tc1 * (tmeas - tref) + tc2 * pow(tmeas - tref, 2);
        drift = pow($temperature / (tmeas + `P_CELSIUS0), current_exponent)
              * resistance_meas / resistance_now;
        current = unit_current * unit_count * drift;

        I(tail, vss) <+ V(tail, vss) - current / `TAIL_AMPERE;
    end
endmodule

// ----------------------------------------------------------------------------
// Filter: biquad core and follower
// ----------------------------------------------------------------------------
module namur_lowpass(in, out, tail, vss);
    inout in, out, tail, vss;
    electrical in, out, tail, vss;
    electrical m, x, mirror1, mirror2;

    // gm law of a cell against its tail current
    parameter real slope_factor     = 1.3     from (0:inf);
    parameter real spec_current     = 1e-6    from (0:inf);
    parameter real intrinsic_gain   = 40.0    from (0:inf);
    parameter real balance          = 0.85;

    // I_spec = spec_current (T / T_meas)^spec_exponent
    parameter real tmeas            = 27.0;
    parameter real spec_exponent    = 0.5;

    // mirror pole at a reference tail current
    parameter real mirror_pole      = 10e6    from (0:inf);
    parameter real mirror_current   = 2e-6    from (0:inf);
    parameter real mirror_exponent  = 0.5;

    // node totals
    parameter real c1               = 5.9e-12 from (0:inf);
    parameter real c2               = 2.7e-12 from (0:inf);
    parameter real cmx              = 0.0     from [0:inf);
    parameter real cinx             = 0.0     from [0:inf);

    // follower, Thevenin with the pole it has into its load
    parameter real follower_gain    = 0.9     from (0:inf);
    parameter real follower_shift   = 0.3;
    parameter real follower_rout    = 10e3    from (0:inf);

    // noise: cell output current per gm (white) and per gm^2 (flicker),
    // follower output voltage
    parameter real cell_white       = 1e-20   from [0:inf);
    parameter real cell_flicker     = 1e-12   from [0:inf);
    parameter real follower_white   = 1e-16   from [0:inf);
    parameter real follower_flicker = 1e-12   from [0:inf);

    real tail_current, spec_now, gm, go, pole, drive1, drive2;

    analog begin
        tail_current = V(tail, vss) > 1e-6 ? V(tail, vss) * `TAIL_AMPERE : 1e-12;
        spec_now = spec_current * pow($temperature / (tmeas + `P_CELSIUS0), spec_exponent);

        // moderate-inversion gm of the pair, EKV interpolation
        gm = tail_current / (2.0 * slope_factor * $vt)
           * 2.0 / (1.0 + sqrt(1.0 + 4.0 * tail_current / spec_now));
        go = gm / intrinsic_gain;
        pole = `M_TWO_PI * mirror_pole * pow(tail_current / mirror_current, mirror_exponent);

        // pair currents, Iout = Isat tanh(gm Vd / Isat) with Isat the tail
        drive1 = tail_current * `CLIPPED_TANH(gm * V(in, x) / tail_current);
        drive2 = tail_current * `CLIPPED_TANH(gm * V(m, x) / tail_current);

        // mirror halves, pole at wm, in units of the tail scale
        I(mirror1, vss) <+ V(mirror1, vss) - drive1 / `TAIL_AMPERE;
        I(mirror1, vss) <+ ddt(V(mirror1, vss)) / pole;
        I(mirror2, vss) <+ V(mirror2, vss) - drive2 / `TAIL_AMPERE;
        I(mirror2, vss) <+ ddt(V(mirror2, vss)) / pole;

        // Gm(s) = gm (1 + s/2wm) / (1 + s/wm): direct half plus mirrored half
        I(m, vss) <+ -0.5 * (drive1 + V(mirror1, vss) * `TAIL_AMPERE);
        I(x, vss) <+ -0.5 * (drive2 + V(mirror2, vss) * `TAIL_AMPERE);
        // output conductance about the level where a cell balances, out = d1
        I(m, vss) <+ go * (V(m, vss) - balance);
        I(x, vss) <+ go * (V(x, vss) - balance);

        // node capacitances
        I(m, vss) <+ ddt(c1 * V(m, vss));
        I(x, vss) <+ ddt(c2 * V(x, vss));
        I(m, x)   <+ ddt(cmx * V(m, x));
        I(in, x)  <+ ddt(cinx * V(in, x));

        // cell noise
        I(m, vss) <+ white_noise(cell_white * gm, "gm1_white");
        I(m, vss) <+ flicker_noise(cell_flicker * gm * gm, 1.0, "gm1_flicker");
        I(x, vss) <+ white_noise(cell_white * gm, "gm2_white");
        I(x, vss) <+ flicker_noise(cell_flicker * gm * gm, 1.0, "gm2_flicker");

        // follower
        I(out, vss) <+ (V(out, vss) - follower_gain * V(x, vss) + follower_shift) / follower_rout;
        I(out, vss) <+ white_noise(follower_white / pow(follower_rout, 2), "follower_white");
        I(out, vss) <+ flicker_noise(follower_flicker / pow(follower_rout, 2), 1.0, "follower_flicker");

        I(tail, vss) <+ 0.0;
    end
endmodule

// ----------------------------------------------------------------------------
// Replica integrator
// ----------------------------------------------------------------------------
module namur_replica(vp, vn, level, rst, integrate, out, tail, vss);
    inout vp, vn, level, rst, integrate, out, tail, vss;
    electrical vp, vn, level, rst, integrate, out, tail, vss;

    parameter real slope_factor   = 1.3     from (0:inf);
    parameter real spec_current   = 1e-6    from (0:inf);
    parameter real intrinsic_gain = 40.0    from (0:inf);
    parameter real balance        = 0.85;
    parameter real tmeas          = 27.0;
    parameter real spec_exponent  = 0.5;
    parameter real capacitance    = 12e-12  from (0:inf);
    parameter real switch_on      = 4e3     from (0:inf);
    parameter real hold_leak      = 1e-15   from [0:inf);
    parameter real threshold      = 0.6;
    parameter real logic_width    = 0.02    from (0:inf);

    real tail_current, spec_now, gm, drive, resetting, integrating;

    analog begin
        tail_current = V(tail, vss) > 1e-6 ? V(tail, vss) * `TAIL_AMPERE : 1e-12;
        spec_now = spec_current * pow($temperature / (tmeas + `P_CELSIUS0), spec_exponent);
        gm = tail_current / (2.0 * slope_factor * $vt)
           * 2.0 / (1.0 + sqrt(1.0 + 4.0 * tail_current / spec_now));
        resetting   = 0.5 * (1.0 + `CLIPPED_TANH((V(rst, vss) - threshold) / logic_width));
        integrating = 0.5 * (1.0 + `CLIPPED_TANH((V(integrate, vss) - threshold) / logic_width));

        drive = tail_current * `CLIPPED_TANH(gm * V(vp, vn) / tail_current);
        I(out, vss) <+ -integrating * drive;
        I(out, vss) <+ integrating * gm / intrinsic_gain * (V(out, vss) - balance);
        I(out, level) <+ (resetting / switch_on + hold_leak) * V(out, level);
        I(out, vss) <+ ddt(capacitance * V(out, vss));

        I(vp, vss)        <+ 0.0;
        I(vn, vss)        <+ 0.0;
        I(rst, vss)       <+ 0.0;
        I(integrate, vss) <+ 0.0;
        I(tail, vss)      <+ 0.0;
    end
endmodule

// ----------------------------------------------------------------------------
// Comparator
// ----------------------------------------------------------------------------
module namur_comparator(inp, inn, out, vdd, vss);
    inout inp, inn, out, vdd, vss;
    electrical inp, inn, out, vdd, vss;
    electrical settled;

    parameter real gain    = 1e4    from (0:inf);
    parameter real offset  = 0.0;
    parameter real pole    = 50e6   from (0:inf);
    parameter real rout    = 1e3    from (0:inf);

    real span, target;

    analog begin
        // held off zero, since the first Newton step starts with every node at 0 V
        span = V(vdd, vss) > 0.1 ? V(vdd, vss) : 0.1;
        target = 0.5 * span * (1.0 + `CLIPPED_TANH(2.0 * gain * (V(inp, inn) - offset) / span));

        I(settled, vss) <+ V(settled, vss) - target;
        I(settled, vss) <+ ddt(V(settled, vss)) / (`M_TWO_PI * pole);
        I(out, vss) <+ (V(out, vss) - V(settled, vss)) / rout;

        I(inp, vss) <+ 0.0;
        I(inn, vss) <+ 0.0;
    end
endmodule
