// Kilvane regulator model
`include "constants.vams"
`include "disciplines.vams"

// OUT is the amplifier's output and FOLLOW the buffer's input. A regulator ties them,
// and a loop-gain bench opens the loop between them.
module kilvane(VIN, VOUT, GND, VREF, OUT, FOLLOW);
    inout VIN, VOUT, GND, VREF, OUT, FOLLOW;
    electrical VIN, VOUT, GND, VREF, OUT, FOLLOW;
    electrical fb, amp, lag, zero, gate, supply;

    // error amplifier
    parameter real gm1 = 45e-6;
    parameter real f_amp = 40e6;
    parameter real i_max = 3.6e-6;
    parameter real g_out = 0.7e-9;
    parameter real c_out = 15e-15;
    parameter real g_supply = 0.9e-9;
    parameter real f_supply = 20e3;
    parameter real c_supply = 9e-15;
    parameter real c_in = 0.12e-12;

    // offset and trim, as output current at code 0 and one weight a bit
    parameter real i_code0 = 0.85e-6;
    parameter real w0 = -56e-9;
    parameter real w1 = -112e-9;
    parameter real w2 = -224e-9;
    parameter real w3 = -448e-9;
    parameter real w4 = -896e-9;
    (* type="instance" *) parameter integer code = 16 from [0:31];

    // compensation
    parameter real r_lag = 285e3;
    parameter real c_lag = 40e-12;
    parameter real r_zero = 150e3;
    parameter real c_miller_vout = 0.43e-12;
    parameter real c_miller_vin = 0.43e-12;
    parameter real c_node = 35e-15;

    // buffer: follower I = k (Vsg - v0)^m, sources from VIN
    parameter real k_follow = 1e-3;
    parameter real m_follow = 2.0;
    parameter real v0_follow = 0.5;
    parameter real i_fixed = 20e-6;
    parameter real mirror = 1.0;
    parameter real g_source = 7e-6;
    parameter real vsg_fit = 0.85;
    parameter real g_follow_out = 1e-6;
    parameter real vgate_fit = 2.45;
    parameter real c_follow = 34e-15;
    parameter real c_gate = 80e-15;

    // pass device: I = k (Vsg - v0)^m (1 + lambda (Vsd - vsd_fit)), sense copy 1:ratio
    parameter real k_pass = 0.1;
    parameter real m_pass = 3.0;
    parameter real v0_pass = 0.3;
    parameter real lambda = 0.045;
    parameter real vsd_fit = 0.8;
    parameter real sense_ratio = 95;
    parameter real c_gs = 8e-12;
    parameter real c_gd = 0.85e-12;
    parameter real c_db = 4.3e-12;

    // divider
    parameter real r_upper = 49.5e3;
    parameter real r_lower = 51.2e3;
    parameter real c_ff = 1.94e-12;
    parameter real c_fb = 0.3e-12;

    // smoothing of the square-law knees
    parameter real v_smooth = 10e-3;

    real i_trim, i_channel, i_pass, i_follow, vsg, vsd, x_pass, x_follow;

    analog function real knee;
        input x, s;
        real x, s;
        begin
            if (x / s > 40.0)
                knee = x;
            else
                knee = s * ln(1.0 + exp(x / s));
        end
    endfunction

    analog begin
        // divider with its feed-forward capacitor
        I(VOUT, fb) <+ V(VOUT, fb) / r_upper + c_ff * ddt(V(VOUT, fb));
        I(fb, GND) <+ V(fb, GND) / r_lower + (c_fb + c_in) * ddt(V(fb, GND));

        // second pole of the amplifier, on its input difference
        I(amp, GND) <+ V(amp, GND) - V(fb, VREF);
        I(amp, GND) <+ ddt(V(amp, GND)) / (`M_TWO_PI * f_amp);

        // trim current from the code's bits
        i_trim = i_code0 + w0 * (code % 2) + w1 * ((code / 2) % 2) + w2 * ((code / 4) % 2)
                 + w3 * ((code / 8) % 2) + w4 * ((code / 16) % 2);

        // output current, limited by the tail
        I(GND, OUT) <+ i_max * tanh((gm1 * V(amp, GND) + i_trim) / i_max);

        // output conductance, the share to VIN rolling off above f_supply
        I(supply, GND) <+ V(supply, GND) - V(VIN, OUT);
        I(supply, GND) <+ ddt(V(supply, GND)) / (`M_TWO_PI * f_supply);
        I(VIN, OUT) <+ g_supply * V(supply, GND) + c_supply * ddt(V(VIN, OUT));
        I(OUT, GND) <+ (g_out - g_supply) * V(OUT, GND) + (c_out - c_supply + c_node) * ddt(V(OUT, GND));

        // lag branch to VIN
        I(OUT, lag) <+ V(OUT, lag) / r_lag;
        I(lag, VIN) <+ c_lag * ddt(V(lag, VIN));

        // Miller branch, split between VOUT and VIN
        I(OUT, zero) <+ V(OUT, zero) / r_zero;
        I(zero, VOUT) <+ c_miller_vout * ddt(V(zero, VOUT));
        I(zero, VIN) <+ c_miller_vin * ddt(V(zero, VIN));

        // pass device and its sense copy
        vsg = V(VIN, gate);
        vsd = V(VIN, VOUT);
        x_pass = knee(vsg - v0_pass, v_smooth);
        i_channel = k_pass * pow(x_pass, m_pass);
        i_pass = i_channel * (1.0 + lambda * (vsd - vsd_fit));
        I(VIN, VOUT) <+ i_pass;
        I(VOUT, VIN) <+ c_db * ddt(V(VOUT, VIN));
        I(gate, VIN) <+ c_gs * ddt(V(gate, VIN));
        I(gate, VOUT) <+ c_gd * ddt(V(gate, VOUT));

        // buffer: sources into the gate, with the sense share, against the follower
        // The sense copy has a drain of its own, so it follows the pass gate and not VOUT.
        I(VIN, gate) <+ i_fixed + mirror * i_channel / sense_ratio + g_source * (V(VIN, gate) - vsg_fit);
        x_follow = knee(V(gate, FOLLOW) - v0_follow, v_smooth);
        i_follow = k_follow * pow(x_follow, m_follow);
        I(gate, GND) <+ i_follow + g_follow_out * (V(gate, GND) - vgate_fit) + c_gate * ddt(V(gate, GND));
        I(FOLLOW, gate) <+ c_follow * ddt(V(FOLLOW, gate));
    end
endmodule
