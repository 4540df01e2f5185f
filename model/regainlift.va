// RegainLift front end, photodiode current in, differential voltage out.
// Small-signal about the operating point of the transistors at one corner,
// with the large-signal limits of the TIA core and the post-amplifier.

`include "constants.vams"
`include "disciplines.vams"

module regainlift(pd, outp, outn);
    inout pd, outp, outn;
    electrical pd, outp, outn;
    electrical gate, lag_m, lag_d, in_d, out_m, out_d, pa, follower;

    // TIA core: g_m1 into R_out || C_out, fed back through R_F || C_F
    parameter real c_in = 1e-12 from (0:inf);
    parameter real gm = 10e-3 from (0:inf);
    parameter real f_gm = 5e9 from (0:inf);
    parameter real r_out = 2e3 from (0:inf);
    parameter real c_out = 100e-15 from [0:inf);
    parameter real r_f = 12e3 from (0:inf);
    // C_F comes out negative where R_F's own capacitance to the substrate
    // outweighs the capacitance across it: the first-order pi equivalent of
    // a distributed RC puts -C/6 across it and C/3 at each end
    parameter real c_f = 10e-15;
    parameter real v_in0 = 0.75;
    parameter real v_out0 = 0.5;
    parameter real vdd = 1.8 from (0:inf);

    // the dummy TIA's MIM replica of the photodiode
    parameter real c_replica = 2e-12 from [0:inf);

    // coupling of the two TIAs, each a port's current against a port of the
    // other TIA (input or output): the drawn pair's wiring, the shared
    // cascode gate line and the post-amplifier's input pair
    parameter real c_ii = 0.0;
    parameter real c_io = 0.0;
    parameter real c_oi = 0.0;
    parameter real c_oo = 0.0;

    // post-amplifier and buffers, each a gain and a pole; signs kept
    parameter real a_pa = 3.0;
    parameter real f_pa = 500e6 from (0:inf);
    parameter real v_pa_max = 0.5 from (0:inf);
    parameter real a_buf = 0.9;
    parameter real f_buf = 500e6 from (0:inf);

    // outputs: common mode and differential offset
    parameter real v_cm = 0.8;
    parameter real v_os = 0.0;

    // input-referred noise: white and flicker current, white voltage at the gate
    parameter real in_white = 1e-24 from [0:inf);
    parameter real in_flicker = 0.0 from [0:inf);
    parameter real af = 1.0 from (0:inf);
    parameter real en_white = 0.0 from [0:inf);

    real i_b, i_max, v_pa;

    analog begin
        // I_b into the input end of R_F: the output sits I_b*R_F lower
        i_b = (v_in0 - v_out0) / r_f;

        // the core's signal current stops at about the current that R_out
        // carries at the bias point, where M1 turns off and out rises to VDD
        i_max = (vdd - v_out0) / r_out;

        // main TIA
        I(pd) <+ c_in * ddt(V(pd)) - i_b;
        I(pd) <+ white_noise(in_white, "in_white");
        I(pd) <+ flicker_noise(in_flicker, af, "in_flicker");
        V(gate, pd) <+ white_noise(en_white, "en_white");
        I(lag_m) <+ V(lag_m) - V(gate) + ddt(V(lag_m)) / (`M_TWO_PI * f_gm);
        I(out_m) <+ i_max * tanh(gm * (V(lag_m) - v_in0) / i_max);
        I(out_m) <+ (V(out_m) - v_out0) / r_out - i_b + c_out * ddt(V(out_m));
        I(out_m, pd) <+ V(out_m, pd) / r_f + c_f * ddt(V(out_m, pd));

        // dummy TIA
        I(in_d) <+ (c_in + c_replica) * ddt(V(in_d)) - i_b;
        I(lag_d) <+ V(lag_d) - V(in_d) + ddt(V(lag_d)) / (`M_TWO_PI * f_gm);
        I(out_d) <+ i_max * tanh(gm * (V(lag_d) - v_in0) / i_max);
        I(out_d) <+ (V(out_d) - v_out0) / r_out - i_b + c_out * ddt(V(out_d));
        I(out_d, in_d) <+ V(out_d, in_d) / r_f + c_f * ddt(V(out_d, in_d));

        // coupling
        I(pd) <+ -c_ii * ddt(V(in_d)) - c_io * ddt(V(out_d));
        I(out_m) <+ -c_oi * ddt(V(in_d)) - c_oo * ddt(V(out_d));
        I(in_d) <+ -c_ii * ddt(V(pd)) - c_io * ddt(V(out_m));
        I(out_d) <+ -c_oi * ddt(V(pd)) - c_oo * ddt(V(out_m));

        // post-amplifier: the pair limits at its tail current times its load
        v_pa = v_pa_max * tanh(a_pa * V(out_m, out_d) / v_pa_max);
        I(pa) <+ V(pa) - v_pa + ddt(V(pa)) / (`M_TWO_PI * f_pa);

        // buffers
        I(follower) <+ V(follower) - a_buf * V(pa) + ddt(V(follower)) / (`M_TWO_PI * f_buf);

        V(outp) <+ v_cm + 0.5 * (V(follower) + v_os);
        V(outn) <+ v_cm - 0.5 * (V(follower) + v_os);
    end
endmodule
