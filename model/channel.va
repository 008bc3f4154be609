// awake-charge channel: behavioural model
// Every parameter comes from block simulations at one corner (bench/channel_model.py), and every
// deck sets them all; the defaults are typical values that only let the module compile.

`include "constants.vams"
`include "disciplines.vams"

module awake_channel(in, out, vss);
    inout in, out, vss;
    electrical in, out, vss;
    electrical x, node0, lag1, lag2;

    // rest point
    parameter real in_rest = 2.389;
    parameter real x_rest = 2.591;
    parameter real node0_rest = 2.764;
    parameter real ref = 2.592;
    parameter real vload = 2.764;

    // OTA: input device, output conductance, the poles at rest, the load's current
    parameter real ota_specific = 175e-6 from (0:inf);
    parameter real ota_pinch = 0.056;
    parameter real ota_slope = 1.55 from (0:inf);
    parameter real ota_gout = 2.56e-7 from (0:inf);
    parameter real ota_pole1 = 16e6 from (0:inf);
    parameter real ota_pole2 = 230e6 from (0:inf);
    parameter real ota_up = 12e-6 from (0:inf);
    // bottom of x's swing: extra current into x below x_low, over x_low_knee
    parameter real x_low = 0.62;
    parameter real x_low_conductance = 0.4e-3 from (0:inf);
    parameter real x_low_knee = 0.05 from (0:inf);
    parameter real x_high = 3.3;

    // reset pair, current into in
    parameter real pair_tail = 1e-9 from (0:inf);
    parameter real pair_offset_current = 0;
    parameter real pair_offset_voltage = 0;
    parameter real pair_slope = 1.3 from (0:inf);

    // scaled pair, current into node0
    parameter real n = 10 from (0:inf);
    parameter real scaling_error = 0 from (-1:inf);
    parameter real scaled_offset_current = 0;
    parameter real scaled_offset_voltage = 0;
    parameter real scaled_slope = 1.3 from (0:inf);

    // passives, each node's capacitance to ground apart from C_F and nC_F
    parameter real c_f = 0.5e-12 from (0:inf);
    parameter real c_cross = 5e-12 from (0:inf);
    parameter real r0 = 100e3 from (0:inf);
    parameter real c_in = 3.8e-12 from [0:inf);
    parameter real c_x = 0.56e-12 from [0:inf);
    parameter real c_node0 = 5.5e-12 from [0:inf);

    // follower, out = follower_offset + follower_gain d + follower_bend2 d^2 + follower_bend3 d^3
    parameter real follower_offset = 1.928;
    parameter real follower_gain = 0.999 from (0:inf);
    parameter real follower_bend2 = 0;
    parameter real follower_bend3 = 0;
    parameter real follower_gout = 1.7e-3 from (0:inf);
    parameter real follower_sink = 104e-6 from (0:inf);
    parameter real follower_source = 10e-3 from (0:inf);
    parameter real c_gate_source = 4e-12 from [0:inf);
    parameter real c_out = 2.4e-12 from [0:inf);

    // detector leakage into in
    parameter real leakage = 0;

    // Each lag stage is an RC of time constant 1/(2 pi pole); g_lag only scales its current.
    localparam real g_lag = 1e-3;
    // The top of x's swing, the supply, acts through a conductance that turns on within v_knee.
    localparam real g_clamp = 1e-3;
    localparam real v_knee = 0.02;
    // the OTA's output current bends over to ota_up within i_knee
    localparam real i_knee = 0.5e-6;

    // Follows linear near zero with unit slope and saturates at +up and -down.
    analog function real saturation;
        input linear, up, down;
        real linear, up, down, centre, half, offset, scale;
        begin
            centre = (up - down) / 2;
            half = (up + down) / 2;
            offset = atanh(-centre / half);
            scale = 1 - pow(tanh(offset), 2);
            saturation = centre + half * tanh(linear / (half * scale) + offset);
        end
    endfunction

    analog function real softplus;
        input v, knee;
        real v, knee;
        begin
            // the two branches agree to 1e-13 at 30 knees
            if (v / knee > 30)
                softplus = v;
            else
                softplus = knee * ln(1 + exp(v / knee));
        end
    endfunction

    real drain, drain_rest, ota, fold, pair, scaled, d, follow;

    analog begin
        // OTA input device, the change of its current from rest
        drain = ota_specific * pow(ln(1 + exp((ota_pinch - (V(lag2, vss) - in_rest)) / (2 * ota_slope * $vt))), 2);
        drain_rest = ota_specific * pow(ln(1 + exp(ota_pinch / (2 * ota_slope * $vt))), 2);

        // output current into x, at most the load's current
        ota = ota_up - i_knee * ln(1 + exp((ota_up - (drain - drain_rest)) / i_knee));
        I(x, vss) <+ -ota + ota_gout * (V(x, vss) - x_rest) + c_x * ddt(V(x, vss));

        // two poles between in and the input device's current
        // The first is the fold node's, set by the folding cascode's g_m. That cascode carries
        // ota_up - ota, so in weak inversion its pole moves up with that current. The floor of 1%
        // keeps lag1 tied down where the cascode cuts off.
        fold = (ota_up - ota) / ota_up + 0.01;
        I(lag1, vss) <+ fold * g_lag * (V(lag1, vss) - V(in, vss)) + g_lag / (`M_TWO_PI * ota_pole1) * ddt(V(lag1, vss));
        I(lag2, vss) <+ g_lag * (V(lag2, vss) - V(lag1, vss)) + g_lag / (`M_TWO_PI * ota_pole2) * ddt(V(lag2, vss));

        // swing limits of x
        // Below x_low the folding cascode leaves saturation and the OTA's output gives up its gain.
        I(x, vss) <+ g_clamp * softplus(V(x, vss) - x_high, v_knee)
            - x_low_conductance * softplus(x_low - V(x, vss), x_low_knee);

        // reset pair
        pair = pair_offset_current
            + pair_tail * tanh((V(x, vss) - ref - pair_offset_voltage) / (2 * pair_slope * $vt));
        I(in, vss) <+ -pair - leakage + c_in * ddt(V(in, vss));
        I(in, x) <+ c_f * ddt(V(in, x));

        // scaled pair, n (1 + e) times the reset pair
        scaled = scaled_offset_current
            + n * (1 + scaling_error) * pair_tail
            * tanh((V(x, vss) - ref - scaled_offset_voltage) / (2 * scaled_slope * $vt));
        I(node0, vss) <+ -scaled + (V(node0, vss) - vload) / r0 + c_node0 * ddt(V(node0, vss));
        I(x, node0) <+ c_cross * ddt(V(x, node0));

        // follower, its pull-down limited by its sink
        d = V(node0, vss) - node0_rest;
        follow = follower_offset + follower_gain * d + follower_bend2 * d * d + follower_bend3 * d * d * d;
        I(out, vss) <+ saturation(follower_gout * (V(out, vss) - follow), follower_sink, follower_source)
            + c_out * ddt(V(out, vss));
        I(node0, out) <+ c_gate_source * ddt(V(node0, out));
    end
endmodule
