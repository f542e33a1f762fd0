// pucsen behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the typical corner's card (model/cards/pucsen_tt.spice), rounded.
module pucsen(VIN, SW, PG, RANGE, IBIAS, OUT, GND);
    inout VIN, SW, PG, RANGE, IBIAS, OUT, GND;
    electrical VIN, SW, PG, RANGE, IBIAS, OUT, GND;
    electrical A, L, P, W, PB, WB, R0, R1, R2, R3;

    // transfer in each range: OUT = pedestal + gain (sense + curve sense^2 + offset)
    parameter real gain8 = 7.996 from (0:inf);                   // V/V, RANGE low
    parameter real gain24 = 23.99 from (0:inf);                 // V/V, RANGE high
    parameter real curve8 = 3.87e-04;                        // 1/V, input-referred square term
    parameter real curve24 = 0.00127;                        // 1/V
    parameter real offset8 = -6.52e-04;                      // V, input-referred, with the corner's pedestal shift
    parameter real offset24 = -5.54e-04;                     // V, input-referred, with the corner's pedestal shift
    parameter real pedestal = 0.30 from (0:inf);             // V, OUT at zero sense with i_bias at the pin

    // closed V-to-I loop at 0%, 10%, 50% and 90% of full scale: (1 + tz s) / (1 + t1 s + t2^2 s^2)
    parameter real t1_vi8_0 = 4.72e-09 from (0:inf);         // s
    parameter real t2_vi8_0 = 2.55e-09 from [0:inf);         // s
    parameter real tz_vi8_0 = -1.19e-09;                     // s
    parameter real t1_vi8_10 = 4.33e-09 from (0:inf);        // s
    parameter real t2_vi8_10 = 2.39e-09 from [0:inf);        // s
    parameter real tz_vi8_10 = -1.20e-09;                    // s
    parameter real t1_vi8_50 = 3.62e-09 from (0:inf);        // s
    parameter real t2_vi8_50 = 2.12e-09 from [0:inf);        // s
    parameter real tz_vi8_50 = -1.19e-09;                    // s
    parameter real t1_vi8_90 = 3.34e-09 from (0:inf);        // s
    parameter real t2_vi8_90 = 2.02e-09 from [0:inf);        // s
    parameter real tz_vi8_90 = -1.16e-09;                    // s
    parameter real t1_vi24_0 = 4.70e-09 from (0:inf);        // s
    parameter real t2_vi24_0 = 2.30e-09 from [0:inf);        // s
    parameter real tz_vi24_0 = -1.01e-09;                    // s
    parameter real t1_vi24_10 = 4.28e-09 from (0:inf);       // s
    parameter real t2_vi24_10 = 2.13e-09 from [0:inf);       // s
    parameter real tz_vi24_10 = -1.03e-09;                   // s
    parameter real t1_vi24_50 = 3.54e-09 from (0:inf);       // s
    parameter real t2_vi24_50 = 1.86e-09 from [0:inf);       // s
    parameter real tz_vi24_50 = -1.03e-09;                   // s
    parameter real t1_vi24_90 = 3.24e-09 from (0:inf);       // s
    parameter real t2_vi24_90 = 1.76e-09 from [0:inf);       // s
    parameter real tz_vi24_90 = -1.02e-09;                   // s

    // load node
    parameter real r_load = 9.58e+03 from (0:inf);           // ohm
    parameter real c_load = 5.28e-14 from (0:inf);           // F

    // closed unity-gain buffer at the same levels, of the same form
    parameter real t1_buffer_0 = 1.52e-09 from (0:inf);      // s
    parameter real t2_buffer_0 = 1.81e-22 from [0:inf);      // s
    parameter real tz_buffer_0 = -3.63e-11;                  // s
    parameter real t1_buffer_10 = 1.48e-09 from (0:inf);     // s
    parameter real t2_buffer_10 = 1.66e-22 from [0:inf);     // s
    parameter real tz_buffer_10 = -5.02e-11;                 // s
    parameter real t1_buffer_50 = 1.40e-09 from (0:inf);     // s
    parameter real t2_buffer_50 = 1.39e-22 from [0:inf);     // s
    parameter real tz_buffer_50 = -9.25e-11;                 // s
    parameter real t1_buffer_90 = 1.37e-09 from (0:inf);     // s
    parameter real t2_buffer_90 = 1.28e-22 from [0:inf);     // s
    parameter real tz_buffer_90 = -1.01e-10;                 // s

    // output range
    parameter real out_low = 0.0277;                         // V, lowest OUT
    parameter real out_high = 2.86;                          // V, highest OUT
    parameter real out_knee = 0.02 from (0:inf);             // V, roundness of both limits
    parameter real r_out = 50.0 from (0:inf);                // ohm, closed-loop output resistance

    // VIN ripple referred to the sense input: (p0 + p1 r + p2 r^2 + p3 r^3) / (1 + s/(2 pi fp)),
    // with r = s / (1 + s/(2 pi f_psr_roll))
    parameter real vin_nominal = 3.3 from (0:inf);           // V
    parameter real psr0_8 = 7.57e-04;                        // V/V
    parameter real psr1_8 = 7.64e-10;                        // s
    parameter real psr2_8 = 1.80e-17;                        // s^2
    parameter real psr3_8 = -1.67e-25;                       // s^3
    parameter real fp_psr8 = 7.62e+05 from (0:inf);          // Hz
    parameter real psr0_24 = 2.55e-04;                       // V/V
    parameter real psr1_24 = 2.79e-10;                       // s
    parameter real psr2_24 = 7.99e-18;                       // s^2
    parameter real psr3_24 = -9.61e-26;                      // s^3
    parameter real fp_psr24 = 7.26e+05 from (0:inf);         // Hz
    parameter real f_psr_roll = 1e+09 from (0:inf);          // Hz

    // sense switch, clamp and hold capacitor on A, driven from PG
    parameter real r_sense = 10.8 from (0:inf);              // ohm, SW to A while PG is low
    parameter real r_clamp = 10.8 from (0:inf);              // ohm, VIN to A while PG is high
    parameter real r_off = 1e9 from (0:inf);                 // ohm, either path open
    parameter real c_hold = 8.4e-12 from [0:inf);            // F, A to VIN
    parameter real pg_clamp = 1.1 from (0:inf);              // V, VIN - PG at which the clamp is half open
    parameter real pg_sense = 2.45 from (0:inf);             // V, VIN - PG at which the sense switch is half closed
    parameter real pg_width = 0.1 from (0:inf);              // V, tanh scale of both switches
    parameter real i_sense = 5.13e-05 from [0:inf);          // A, bias drawn from A
    parameter real a_headroom = 0.3 from (0:inf);            // V, A at which the bias sinks lose 24% of their current

    // bias pin and supply
    parameter real v_pin = 0.88 from (0:inf);                // V, IBIAS pin with no current
    parameter real r_pin = 5e+03 from (0:inf);               // ohm, looking into the pin
    parameter real i_bias = 1.00e-05 from (0:inf);           // A, nominal pin current
    parameter real i_quiescent = 3.64e-04 from [0:inf);      // A, from VIN less the pass current
    parameter real range_width = 0.05 from (0:inf);          // V, RANGE threshold width

    localparam real swing = 0.96;                            // V, OUT from zero to full scale
    localparam real t_ref = 1e-9;                            // s, capacitance scale of the sections
    localparam real t_supply = 1e-8;                         // s, scale of the supply path's nodes
    localparam real t_fast = 1e-11;                          // s, least time constant of a section
    localparam real level_knee = 0.005;                      // roundness of the level's limits

    // ln(1 + e^x) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0.0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    // value held between low and high with rounded corners
    analog function real limited;
        input value, low, high, knee;
        real value, low, high, knee;
        real upper;
        begin
            upper = value - knee * softplus((value - high) / knee);
            limited = upper + knee * softplus((low - upper) / knee);
        end
    endfunction

    // slope at an inner knot of a monotone cubic (Fritsch and Carlson), from the secants on either side
    analog function real knot_slope;
        input left, right, left_step, right_step;
        real left, right, left_step, right_step;
        real first_weight, second_weight;
        begin
            if (left * right <= 0)
                knot_slope = 0;
            else begin
                first_weight = 2 * right_step + left_step;
                second_weight = right_step + 2 * left_step;
                knot_slope = (first_weight + second_weight) / (first_weight / left + second_weight / right);
            end
        end
    endfunction

    // slope at an end knot, from the end secant and its neighbour
    analog function real end_slope;
        input near, far, near_step, far_step;
        real near, far, near_step, far_step;
        begin
            end_slope = ((2 * near_step + far_step) * near - near_step * far) / (near_step + far_step);
            if (end_slope * near <= 0)
                end_slope = 0;
            else if (near * far <= 0 && abs(end_slope) > abs(3 * near))
                end_slope = 3 * near;
        end
    endfunction

    // cubic on one interval from the values and slopes at its ends
    analog function real hermite;
        input start, finish, start_slope, finish_slope, step, offset;
        real start, finish, start_slope, finish_slope, step, offset;
        real u;
        begin
            u = offset / step;
            hermite = (2 * u * u * u - 3 * u * u + 1) * start + (u * u * u - 2 * u * u + u) * step * start_slope
                      + (3 * u * u - 2 * u * u * u) * finish + (u * u * u - u * u) * step * finish_slope;
        end
    endfunction

    // monotone cubic through the fits at 0%, 10%, 50% and 90%, straight beyond 90%
    analog function real between;
        input zero, tenth, half, most, level;
        real zero, tenth, half, most, level;
        real first, second, third, slope_zero, slope_tenth, slope_half, slope_most;
        begin
            first = (tenth - zero) / 0.1;
            second = (half - tenth) / 0.4;
            third = (most - half) / 0.4;
            slope_zero = end_slope(first, second, 0.1, 0.4);
            slope_tenth = knot_slope(first, second, 0.1, 0.4);
            slope_half = knot_slope(second, third, 0.4, 0.4);
            slope_most = end_slope(third, second, 0.4, 0.4);
            if (level < 0.1)
                between = hermite(zero, tenth, slope_zero, slope_tenth, 0.1, level);
            else if (level < 0.5)
                between = hermite(tenth, half, slope_tenth, slope_half, 0.4, level - 0.1);
            else if (level < 0.9)
                between = hermite(half, most, slope_half, slope_most, 0.4, level - 0.5);
            else
                between = most + slope_most * (level - 0.9);
        end
    endfunction

    real high, sensing, clamping, pin_current, bias, sense, gain, curve, offset, ripple, pole;
    real level, t1_vi, t2_vi, tz_vi, t1_buffer, t2_buffer, tz_buffer;
    real q_square, lag_vi, fast_vi, feedback_vi, lag_buffer, fast_buffer, feedback_buffer;
    real target, drive, lifted, follow, shaped, t_roll;

    analog begin
        // range and switch states
        high = 0.5 * (1 + tanh((V(RANGE, GND) - 0.5 * V(VIN, GND)) / range_width));
        clamping = 0.5 * (1 - tanh((V(VIN, PG) - pg_clamp) / pg_width));
        sensing = 0.5 * (1 + tanh((V(VIN, PG) - pg_sense) / pg_width));

        // bias pin
        pin_current = (v_pin - V(IBIAS, GND)) / r_pin;
        I(VIN, IBIAS) <+ pin_current;
        bias = 0.01 * softplus(100 * pin_current / i_bias);
        if ((analysis("ic") || analysis("ac")) && bias < 0.5)
            $strobe("pucsen: IBIAS carries %g A against i_bias %g A, so the pedestal, the bias of A and the quiescent current scale down with it",
                    pin_current, i_bias);

        // Break before make: the clamp opens well before the sense switch closes on a falling
        // PG, so SW never reaches A in the off-time, and c_hold holds A between the two.
        I(SW, A) <+ V(SW, A) * (sensing / r_sense + 1 / r_off);
        I(VIN, A) <+ V(VIN, A) * (clamping / r_clamp + 1 / r_off);
        I(VIN, A) <+ c_hold * ddt(V(VIN, A));
        I(A, GND) <+ bias * i_sense * tanh(V(A, GND) / a_headroom);
        sense = V(VIN, A);

        // range parameters
        gain = gain8 + high * (gain24 - gain8);
        curve = curve8 + high * (curve24 - curve8);
        offset = offset8 + high * (offset24 - offset8);

        // VIN ripple through the supply path's pole, and its derivatives, each rolled off above the fit
        t_roll = 1 / (`M_TWO_PI * f_psr_roll);
        pole = `M_TWO_PI * (fp_psr8 + high * (fp_psr24 - fp_psr8));
        I(R0) <+ t_supply * ddt(V(R0)) + t_supply * pole * (V(R0) - (V(VIN, GND) - vin_nominal));
        I(R1) <+ V(R1) + t_roll * ddt(V(R1)) - t_supply * ddt(V(R0));
        I(R2) <+ V(R2) + t_roll * ddt(V(R2)) - t_supply * ddt(V(R1));
        I(R3) <+ V(R3) + t_roll * ddt(V(R3)) - t_supply * ddt(V(R2));
        ripple = (psr0_8 + high * (psr0_24 - psr0_8)) * V(R0)
                 + (psr1_8 + high * (psr1_24 - psr1_8)) * V(R1) / t_supply
                 + (psr2_8 + high * (psr2_24 - psr2_8)) * V(R2) / (t_supply * t_supply)
                 + (psr3_8 + high * (psr3_24 - psr3_8)) * V(R3) / (t_supply * t_supply * t_supply);

        // level between the fits, as a share of the swing above OUT at zero sense
        level = limited((V(L, GND) - bias * pedestal - gain * offset) / swing, 0.0, 1.0, level_knee);
        t1_vi = (1 - high) * between(t1_vi8_0, t1_vi8_10, t1_vi8_50, t1_vi8_90, level)
                + high * between(t1_vi24_0, t1_vi24_10, t1_vi24_50, t1_vi24_90, level);
        t2_vi = (1 - high) * between(t2_vi8_0, t2_vi8_10, t2_vi8_50, t2_vi8_90, level)
                + high * between(t2_vi24_0, t2_vi24_10, t2_vi24_50, t2_vi24_90, level);
        tz_vi = (1 - high) * between(tz_vi8_0, tz_vi8_10, tz_vi8_50, tz_vi8_90, level)
                + high * between(tz_vi24_0, tz_vi24_10, tz_vi24_50, tz_vi24_90, level);
        t1_buffer = between(t1_buffer_0, t1_buffer_10, t1_buffer_50, t1_buffer_90, level);
        t2_buffer = between(t2_buffer_0, t2_buffer_10, t2_buffer_50, t2_buffer_90, level);
        tz_buffer = between(tz_buffer_0, tz_buffer_10, tz_buffer_50, tz_buffer_90, level);

        // target of the V-to-I loop, as a voltage across r_load, within what the pass device can drive
        target = limited(bias * pedestal + gain * (sense + curve * sense * sense + offset + ripple), 0.0, out_high, out_knee);

        // Hold both t1 above t_fast and each section's faster pole below 1/t_fast, so that a fit
        // with t2 near zero cannot make the model unboundedly stiff. Fitted sections move by less than 1e-4.
        t1_vi = t_fast * softplus(t1_vi / t_fast);
        t1_buffer = t_fast * softplus(t1_buffer / t_fast);

        // Each section is two lags with feedback, ta P' = W - P and tb W' = (1 + k) u - W - k P,
        // which gives (1 + k) / ((1 + ta s)(1 + tb s) + k) = 1 / (1 + t1 s + t2^2 s^2) with every
        // node on a capacitor of its own. The choice of ta keeps 1 + k at 0.5 or more.
        q_square = t2_vi * t2_vi / (t1_vi * t1_vi);
        lag_vi = t1_vi * (0.5 + q_square);
        feedback_vi = 2 * (0.5 + q_square) * (0.5 + q_square) - 1;
        fast_vi = sqrt(pow(2 * q_square * lag_vi, 2) + t_fast * t_fast);

        q_square = t2_buffer * t2_buffer / (t1_buffer * t1_buffer);
        lag_buffer = t1_buffer * (0.5 + q_square);
        feedback_buffer = 2 * (0.5 + q_square) * (0.5 + q_square) - 1;
        fast_buffer = sqrt(pow(2 * q_square * lag_buffer, 2) + t_fast * t_fast);

        // V-to-I loop, drive = x + tz x'
        I(P) <+ t_ref * ddt(V(P)) + t_ref / lag_vi * (V(P) - V(W));
        I(W) <+ t_ref * ddt(V(W)) + t_ref / fast_vi * (V(W) + feedback_vi * V(P) - (1 + feedback_vi) * target);
        drive = V(P) + tz_vi / lag_vi * (V(W) - V(P));

        // pass current into the load node, never negative
        lifted = out_knee * softplus(drive / out_knee);
        I(L, GND) <+ (V(L, GND) - lifted) / r_load + c_load * ddt(V(L, GND));

        // buffer, follow = b + tz b'
        I(PB) <+ t_ref * ddt(V(PB)) + t_ref / lag_buffer * (V(PB) - V(WB));
        I(WB) <+ t_ref * ddt(V(WB)) + t_ref / fast_buffer * (V(WB) + feedback_buffer * V(PB) - (1 + feedback_buffer) * V(L, GND));
        follow = V(PB) + tz_buffer / lag_buffer * (V(WB) - V(PB));

        // output range
        shaped = limited(follow, out_low, out_high, out_knee);
        I(OUT, GND) <+ (V(OUT, GND) - shaped) / r_out;

        // supply current
        I(VIN, GND) <+ bias * i_quiescent + lifted / r_load;
    end
endmodule
