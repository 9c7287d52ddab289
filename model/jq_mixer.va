`include "disciplines.vams"

// jarrah-quad core and if buffer as equations, with parameters fitted at one
// corner from block simulations of the transistor netlist

module jq_mixer(vdd, vss, rf_p, rf_n, lo_gp, lo_gn, out_p, out_n, if_p, if_n);
    inout vdd, vss, rf_p, rf_n, lo_gp, lo_gn, out_p, out_n, if_p, if_n;
    electrical vdd, vss, rf_p, rf_n, lo_gp, lo_gn, out_p, out_n, if_p, if_n;
    electrical s_p, s_n;

    // rf input network at 433.92 MHz, differential
    parameter real rin = 1e4 from (0:inf);
    parameter real cin = 1e-13 from [0:inf);
    parameter real kg = 1.0 from (0:inf);

    // transconductor, differential current against differential gate voltage
    parameter real a1 = 0.01 from (0:inf);
    parameter real a3 = 0.0;
    parameter real i0 = 1e-3 from (0:inf);

    // quad source nodes: transconductor output admittance, switch pair input
    parameter real go = 1e-4 from [0:inf);
    parameter real co = 1e-13 from [0:inf);
    parameter real gsw = 1e-2 from (0:inf);
    parameter real vs0 = 0.3;

    // commutator
    parameter real vx = 0.1 from (0:inf);

    // loads and their filter
    parameter real rl = 700 from (0:inf);
    parameter real cl = 3e-12 from [0:inf);

    // if buffer, fitted differential stage
    parameter real b1 = 0.9;
    parameter real b3 = 0.0;
    parameter real vcm_if = 0.6;

    // smoothing of the switch-current clip
    parameter real iclip = 1e-6 from (0:inf);

    real v, i_gm, steer, drive_p, drive_n, i_pair_p, i_pair_n, v_load;

    analog begin
        // input: rin and cin across the pins, gates at kg times the pin voltage
        I(rf_p, rf_n) <+ V(rf_p, rf_n) / rin + cin * ddt(V(rf_p, rf_n));
        v = kg * V(rf_p, rf_n);

        // cubic transconductor
        i_gm = a1 * v + a3 * v * v * v;
        I(s_p, vss) <+ i0 + i_gm / 2;
        I(s_n, vss) <+ i0 - i_gm / 2;

        // output admittance left on each quad source node
        I(s_p, vss) <+ go * (V(s_p, vss) - vs0) + co * ddt(V(s_p, vss));
        I(s_n, vss) <+ go * (V(s_n, vss) - vs0) + co * ddt(V(s_n, vss));

        // each switch pair follows a square law in its source voltage, with
        // gsw at the rest current i0, and never a negative current
        drive_p = 1 + gsw * (vs0 - V(s_p, vss)) / (2 * i0);
        drive_n = 1 + gsw * (vs0 - V(s_n, vss)) / (2 * i0);
        drive_p = 0.5 * (drive_p + sqrt(drive_p * drive_p + (iclip / i0) * (iclip / i0)));
        drive_n = 0.5 * (drive_n + sqrt(drive_n * drive_n + (iclip / i0) * (iclip / i0)));
        i_pair_p = i0 * drive_p * drive_p;
        i_pair_n = i0 * drive_n * drive_n;

        // tanh commutator, lo_gp steers side p to out_p and side n to out_n
        steer = tanh(V(lo_gp, lo_gn) / vx);
        I(out_p, s_p) <+ i_pair_p * (1 + steer) / 2;
        I(out_n, s_p) <+ i_pair_p * (1 - steer) / 2;
        I(out_n, s_n) <+ i_pair_n * (1 + steer) / 2;
        I(out_p, s_n) <+ i_pair_n * (1 - steer) / 2;

        // loads and the filter capacitance between them
        I(vdd, out_p) <+ V(vdd, out_p) / rl;
        I(vdd, out_n) <+ V(vdd, out_n) / rl;
        I(out_p, out_n) <+ cl * ddt(V(out_p, out_n));

        // if buffer
        v_load = V(out_p, out_n);
        V(if_p, vss) <+ vcm_if + (b1 * v_load + b3 * v_load * v_load * v_load) / 2;
        V(if_n, vss) <+ vcm_if - (b1 * v_load + b3 * v_load * v_load * v_load) / 2;
    end
endmodule
