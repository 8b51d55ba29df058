// metsdd channel: charge amplifier with Mf feedback and CR-RC shaper, behavioural

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the values fitted at typ; the model bench fits every one of them at each corner.
module metsdd(in, pre_out, out);
    inout in, pre_out, out;
    electrical in, pre_out, out;
    electrical gate, first, second;
    electrical shaper_in, series, summing, ota_int, ota_lag, ota_out;

    // detector
    parameter real c_det = 200e-15 from [0:inf);
    parameter real ileak = 10e-12 from [0:inf);

    // preamplifier
    parameter real cin = 260e-15 from [0:inf);
    parameter real cf = 15.4e-15 from (0:inf);
    parameter real a0 = 4700 from (0:inf);
    parameter real f1 = 31e3 from (0:inf);
    parameter real f2 = 200e6 from (0:inf);
    parameter real v0 = 2.39;

    // Mf feedback
    parameter real i0 = 6.6e-12 from (0:inf);
    parameter real n_ut = 0.132 from (0:inf);

    // shaper: C1 / C2, R1 C1, R2 C2, and the OTA's gain-bandwidth, second pole and DC gain
    parameter real gain = 2.0 from (0:inf);
    parameter real tau_1 = 0.839e-6 from (0:inf);
    parameter real tau_2 = 0.839e-6 from (0:inf);
    parameter real f_gbw = 2.75e6 from (0:inf);
    parameter real f_ota2 = 5.45e6 from (0:inf);
    parameter real a_ota = 1e5 from (0:inf);
    parameter real out0 = 1.19;

    // series noise at the input: white (V^2/Hz) and 1/f (V^2)
    parameter real sv_white = 16.4e-18 from [0:inf);
    parameter real kf_flicker = 4.1e-12 from [0:inf);

    // 0 leaves pre_out to the netlist, so the shaper alone can follow a transistor core
    parameter integer preamp = 1 from [0:1];

    // The state equations are written as currents into internal nodes through this conductance,
    // so their residuals stay well above ngspice's current tolerance.
    parameter real g_state = 1e-3 from (0:inf);

    // Only time constants and C1 / C2 matter, so C2 sets an arbitrary impedance level.
    parameter real c2 = 1e-12 from (0:inf);

    real tau_pole1, tau_pole2, tau_ota2, w_gbw, c1, r1, r2, mf_forward;

    analog begin
        tau_pole1 = 1 / (`M_TWO_PI * f1);
        tau_pole2 = 1 / (`M_TWO_PI * f2);
        tau_ota2 = 1 / (`M_TWO_PI * f_ota2);
        w_gbw = `M_TWO_PI * f_gbw;
        c1 = gain * c2;
        r1 = tau_1 / c1;
        r2 = tau_2 / c2;

        // detector: capacitance, leakage drawn out of the input, and its shot noise
        I(in) <+ c_det * ddt(V(in)) + ileak;
        I(in) <+ white_noise(2 * `P_Q * ileak, "anode");

        if (preamp) begin
            // input: series noise ahead of the ideal amplifier, and its input capacitance
            V(in, gate) <+ white_noise(sv_white, "series") + flicker_noise(kf_flicker, 1.0, "flicker");
            I(in) <+ cin * ddt(V(in));

            // open-loop gain a0 with poles at f1 and f2; pre_out sits at v0 for zero input
            I(first) <+ g_state * (V(first) + a0 * V(gate) + tau_pole1 * ddt(V(first)));
            I(second) <+ g_state * (V(second) - V(first) + tau_pole2 * ddt(V(second)));
            V(pre_out) <+ v0 + V(second);

            // Cf
            I(pre_out, in) <+ cf * ddt(V(pre_out, in));

            // Mf through the divider: I0 (exp((pre_out - v0) / N Ut) - 1) into the input, so pre_out
            // settles N Ut ln(1 + I_L / I0) above v0 and the small-signal resistance is N Ut / (I_L + I0).
            // Its shot noise counts both directions, 2q (I_L + 2 I0) at rest.
            mf_forward = i0 * limexp((V(pre_out) - v0) / n_ut);
            I(pre_out, in) <+ mf_forward - i0;
            I(pre_out, in) <+ white_noise(2 * `P_Q * (mf_forward + i0), "mf");
        end else begin
            V(gate) <+ 0;
            V(first) <+ 0;
            V(second) <+ 0;
        end

        // shaper: R1 and C1 into the OTA's summing node, R2 parallel to C2 back from its output
        V(shaper_in) <+ V(pre_out);
        I(shaper_in, series) <+ V(shaper_in, series) / r1;
        I(series, summing) <+ c1 * ddt(V(series, summing));
        I(ota_out, summing) <+ V(ota_out, summing) / r2 + c2 * ddt(V(ota_out, summing));

        // OTA: inverting integrator with a finite DC gain, then its second pole
        I(ota_int) <+ g_state * (ddt(V(ota_int)) / w_gbw + V(ota_int) / a_ota + V(summing));
        I(ota_lag) <+ g_state * (tau_ota2 * ddt(V(ota_lag)) + V(ota_lag) - V(ota_int));
        V(ota_out) <+ V(ota_lag);
        V(out) <+ out0 + V(ota_out);
    end
endmodule
