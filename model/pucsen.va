// pucsen behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the typical corner's card (model/cards/pucsen_tt.spice), rounded.
module pucsen(VIN, SW, PG, RANGE, IBIAS, OUT, GND);
    inout VIN, SW, PG, RANGE, IBIAS, OUT, GND;
    electrical VIN, SW, PG, RANGE, IBIAS, OUT, GND;
    electrical A, L, X, XD, B, BD, R0, R1, R2, R3;

    // transfer in each range: OUT = pedestal + gain (sense + curve sense^2 + offset)
    parameter real gain8 = 7.99 from (0:inf);                // V/V, RANGE low
    parameter real gain24 = 24.0 from (0:inf);               // V/V, RANGE high
    parameter real curve8 = 0.00139;                         // 1/V, input-referred square term
    parameter real curve24 = 0.00407;                        // 1/V
    parameter real offset8 = -0.000519;                      // V, input-referred
    parameter real offset24 = -0.000452;                     // V, input-referred
    parameter real pedestal = 0.30 from (0:inf);             // V, OUT at zero sense with 10 uA of bias

    // closed V-to-I loop at 0%, 10%, 50% and 90% of full scale: (1 + tz s) / (1 + t1 s + t2^2 s^2)
    parameter real t1_vi8_0 = 5.92e-09 from (0:inf);         // s
    parameter real t2_vi8_0 = 2.19e-09 from [0:inf);         // s
    parameter real tz_vi8_0 = -1.05e-09;                     // s
    parameter real t1_vi8_10 = 5.45e-09 from (0:inf);        // s
    parameter real t2_vi8_10 = 2.02e-09 from [0:inf);        // s
    parameter real tz_vi8_10 = -1.04e-09;                    // s
    parameter real t1_vi8_50 = 4.64e-09 from (0:inf);        // s
    parameter real t2_vi8_50 = 1.75e-09 from [0:inf);        // s
    parameter real tz_vi8_50 = -9.78e-10;                    // s
    parameter real t1_vi8_90 = 4.33e-09 from (0:inf);        // s
    parameter real t2_vi8_90 = 1.66e-09 from [0:inf);        // s
    parameter real tz_vi8_90 = -9.31e-10;                    // s
    parameter real t1_vi24_0 = 6.35e-09 from (0:inf);        // s
    parameter real t2_vi24_0 = 3.27e-22 from [0:inf);        // s
    parameter real tz_vi24_0 = -1.49e-09;                    // s
    parameter real t1_vi24_10 = 5.81e-09 from (0:inf);       // s
    parameter real t2_vi24_10 = 8.49e-20 from [0:inf);       // s
    parameter real tz_vi24_10 = -1.45e-09;                   // s
    parameter real t1_vi24_50 = 4.84e-09 from (0:inf);       // s
    parameter real t2_vi24_50 = 2.63e-22 from [0:inf);       // s
    parameter real tz_vi24_50 = -1.38e-09;                   // s
    parameter real t1_vi24_90 = 4.45e-09 from (0:inf);       // s
    parameter real t2_vi24_90 = 2.48e-22 from [0:inf);       // s
    parameter real tz_vi24_90 = -1.34e-09;                   // s

    // load node
    parameter real r_load = 9.58e+03 from (0:inf);           // ohm
    parameter real c_load = 7.69e-14 from (0:inf);           // F

    // closed unity-gain buffer at the same levels, of the same form
    parameter real t1_buffer_0 = 3.13e-09 from (0:inf);      // s
    parameter real t2_buffer_0 = 1.54e-09 from [0:inf);      // s
    parameter real tz_buffer_0 = -6.18e-11;                  // s
    parameter real t1_buffer_10 = 3.11e-09 from (0:inf);     // s
    parameter real t2_buffer_10 = 1.52e-09 from [0:inf);     // s
    parameter real tz_buffer_10 = -6.1e-11;                  // s
    parameter real t1_buffer_50 = 3.08e-09 from (0:inf);     // s
    parameter real t2_buffer_50 = 1.51e-09 from [0:inf);     // s
    parameter real tz_buffer_50 = -6.18e-11;                 // s
    parameter real t1_buffer_90 = 3.08e-09 from (0:inf);     // s
    parameter real t2_buffer_90 = 1.51e-09 from [0:inf);     // s
    parameter real tz_buffer_90 = -5.92e-11;                 // s

    // output range
    parameter real out_low = 0.0342;                         // V, lowest OUT
    parameter real out_high = 2.89;                          // V, highest OUT
    parameter real out_knee = 0.02 from (0:inf);             // V, roundness of both limits
    parameter real r_out = 50.0 from (0:inf);                // ohm, closed-loop output resistance

    // VIN ripple referred to the sense input: (p0 + p1 s + p2 s^2 + p3 s^3) / (1 + s/(2 pi fp))
    parameter real vin_nominal = 3.3 from (0:inf);           // V
    parameter real psr0_8 = 0.000789;                        // V/V
    parameter real psr1_8 = 4.42e-10;                        // s
    parameter real psr2_8 = -2.89e-17;                       // s^2
    parameter real psr3_8 = -4.53e-25;                       // s^3
    parameter real fp_psr8 = 7.33e+05 from (0:inf);          // Hz
    parameter real psr0_24 = 0.000342;                       // V/V
    parameter real psr1_24 = 6.54e-11;                       // s
    parameter real psr2_24 = -1.02e-18;                      // s^2
    parameter real psr3_24 = 6e-29;                          // s^3
    parameter real fp_psr24 = 1.04e+08 from (0:inf);         // Hz

    // sense switch and clamp, driven from PG
    parameter real r_sense = 10.8 from (0:inf);              // ohm, SW to A while PG is low
    parameter real r_clamp = 10.8 from (0:inf);              // ohm, VIN to A while PG is high
    parameter real r_off = 1e9 from (0:inf);                 // ohm, either path open
    parameter real pg_threshold = 1.5 from (0:inf);          // V, VIN - PG at the crossover
    parameter real pg_width = 0.1 from (0:inf);              // V
    parameter real i_sense = 4.13e-05 from [0:inf);          // A, bias drawn from A

    // bias pin and supply
    parameter real v_pin = 0.88 from (0:inf);                // V, IBIAS pin with no current
    parameter real r_pin = 5e+03 from (0:inf);               // ohm, looking into the pin
    parameter real i_bias = 10e-6 from (0:inf);              // A, nominal pin current
    parameter real i_quiescent = 0.000298 from [0:inf);      // A, from VIN less the pass current
    parameter real range_width = 0.05 from (0:inf);          // V, RANGE threshold width

    localparam real t_ref = 1e-9;                            // s, scale of every derivative node

    // straight lines through the fits at 0%, 10%, 50% and 90%
    analog function real between;
        input zero, tenth, half, most, level;
        real zero, tenth, half, most, level;
        begin
            if (level < 0.1)
                between = zero + (tenth - zero) * level / 0.1;
            else if (level < 0.5)
                between = tenth + (half - tenth) * (level - 0.1) / 0.4;
            else
                between = half + (most - half) * (level - 0.5) / 0.4;
        end
    endfunction

    real high, on, bias, sense, gain, curve, offset, ripple;
    real level, t1_vi, t2_vi, tz_vi, t1_buffer, t2_buffer, tz_buffer;
    real target, drive, lifted, follow, upper, lower, shaped;

    analog begin
        // range and switch states
        high = 0.5 * (1 + tanh((V(RANGE, GND) - 0.5 * V(VIN, GND)) / range_width));
        on = 0.5 * (1 + tanh((V(VIN, PG) - pg_threshold) / pg_width));

        // bias pin
        I(VIN, IBIAS) <+ (v_pin - V(IBIAS, GND)) / r_pin;
        bias = max((v_pin - V(IBIAS, GND)) / r_pin, 0.0) / i_bias;

        // sense path
        I(SW, A) <+ V(SW, A) * (on / r_sense + (1 - on) / r_off);
        I(VIN, A) <+ V(VIN, A) * ((1 - on) / r_clamp + on / r_off);
        I(A, GND) <+ bias * i_sense;
        sense = V(VIN, A);

        // range parameters
        gain = gain8 + high * (gain24 - gain8);
        curve = curve8 + high * (curve24 - curve8);
        offset = offset8 + high * (offset24 - offset8);

        // VIN ripple through the supply path's pole, and its derivatives
        I(R0) <+ V(R0) + ddt(V(R0)) / (`M_TWO_PI * (fp_psr8 + high * (fp_psr24 - fp_psr8))) - (V(VIN, GND) - vin_nominal);
        I(R1) <+ V(R1) - t_ref * ddt(V(R0));
        I(R2) <+ V(R2) - t_ref * ddt(V(R1));
        I(R3) <+ V(R3) - t_ref * ddt(V(R2));
        ripple = (psr0_8 + high * (psr0_24 - psr0_8)) * V(R0)
                 + (psr1_8 + high * (psr1_24 - psr1_8)) * V(R1) / t_ref
                 + (psr2_8 + high * (psr2_24 - psr2_8)) * V(R2) / (t_ref * t_ref)
                 + (psr3_8 + high * (psr3_24 - psr3_8)) * V(R3) / (t_ref * t_ref * t_ref);

        // level between the fits
        level = min(max((V(L, GND) - pedestal) / 0.96, 0.0), 1.0);
        t1_vi = max((1 - high) * between(t1_vi8_0, t1_vi8_10, t1_vi8_50, t1_vi8_90, level)
                    + high * between(t1_vi24_0, t1_vi24_10, t1_vi24_50, t1_vi24_90, level), 1e-12);
        t2_vi = max((1 - high) * between(t2_vi8_0, t2_vi8_10, t2_vi8_50, t2_vi8_90, level)
                    + high * between(t2_vi24_0, t2_vi24_10, t2_vi24_50, t2_vi24_90, level), 0.0);
        tz_vi = (1 - high) * between(tz_vi8_0, tz_vi8_10, tz_vi8_50, tz_vi8_90, level)
                + high * between(tz_vi24_0, tz_vi24_10, tz_vi24_50, tz_vi24_90, level);
        t1_buffer = max(between(t1_buffer_0, t1_buffer_10, t1_buffer_50, t1_buffer_90, level), 1e-12);
        t2_buffer = max(between(t2_buffer_0, t2_buffer_10, t2_buffer_50, t2_buffer_90, level), 0.0);
        tz_buffer = between(tz_buffer_0, tz_buffer_10, tz_buffer_50, tz_buffer_90, level);

        // target of the V-to-I loop, as a voltage across r_load
        target = bias * pedestal + gain * (sense + curve * sense * sense + offset + ripple);

        // V-to-I loop: x + t1 x' + t2^2 x'' = target, drive = x + tz x', with XD = t_ref x'
        I(X) <+ V(X) + t1_vi * V(XD) / t_ref + t2_vi * t2_vi * ddt(V(XD)) / t_ref - target;
        I(XD) <+ V(XD) - t_ref * ddt(V(X));
        drive = V(X) + tz_vi * V(XD) / t_ref;

        // pass current into the load node, never negative
        if (drive / out_knee > 40)
            lifted = drive;
        else
            lifted = out_knee * ln(1 + exp(drive / out_knee));
        I(L, GND) <+ (V(L, GND) - lifted) / r_load + c_load * ddt(V(L, GND));

        // buffer: b + t1 b' + t2^2 b'' = L, follow = b + tz b', with BD = t_ref b'
        I(B) <+ V(B) + t1_buffer * V(BD) / t_ref + t2_buffer * t2_buffer * ddt(V(BD)) / t_ref - V(L, GND);
        I(BD) <+ V(BD) - t_ref * ddt(V(B));
        follow = V(B) + tz_buffer * V(BD) / t_ref;

        // output range
        upper = (follow - out_high) / out_knee;
        if (upper > 40)
            shaped = out_high;
        else
            shaped = follow - out_knee * ln(1 + exp(upper));
        lower = (out_low - shaped) / out_knee;
        if (lower > 40)
            shaped = out_low;
        else
            shaped = shaped + out_knee * ln(1 + exp(lower));
        I(OUT, GND) <+ (V(OUT, GND) - shaped) / r_out;

        // supply current
        I(VIN, GND) <+ bias * i_quiescent + lifted / r_load;
    end
endmodule
