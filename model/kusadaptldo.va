// ==============================================================================
// kusadaptldo.va           behavioural model of the capacitor-less LDO
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module kusadaptldo(VIN, VSS, VREF, IBIAS, VOUT);
    inout VIN, VSS, VREF, IBIAS, VOUT;
    electrical VIN, VSS, VREF, IBIAS, VOUT;
    electrical vfb, eao, cz, pg, track;

    // ---------------------------------------------------------------- pass device
    parameter real is_pass     = 1e-3;     // EKV specific current (A)
    parameter real vt_pass     = 0.6;      // threshold (V)
    parameter real n_pass      = 1.4;      // slope factor
    parameter real cgs_pass    = 4e-12;    // gate to VIN (F)
    parameter real cgd_pass    = 1e-12;    // gate to VOUT (F)

    // ---------------------------------------------------------------- divider
    parameter real r_top       = 50e3;
    parameter real r_bottom    = 550e3;    // lower part at the reset code (Ohm)
    parameter real g_step      = 0.05e-6;  // lower part's conductance step per code (S)
    parameter real c_fb        = 30e-15;
    parameter integer code     = 8 from [0:15];

    // ---------------------------------------------------------------- error amplifier
    parameter real gm_amp0     = 20e-6;    // transconductance at no load (S)
    parameter real gm_amp1     = 10e-3;    // added per ampere of pass current (S/A)
    parameter real go_amp0     = 0.1e-6;   // output conductance at no load (S)
    parameter real go_amp1     = 50e-6;    // added per ampere of pass current (S/A)
    parameter real v_linear    = 0.07;     // tail over gm: the pair's input range (V)
    parameter real v_balance   = 1.1;      // VIN - EAO where the output conductance carries nothing (V)
    parameter real c_miller    = 9.6e-12;
    parameter real r_zero      = 250;
    parameter real c_eao       = 0.5e-12;

    // ---------------------------------------------------------------- buffer
    parameter real g_buf0      = 200e-6;   // follower transconductance at no load (S)
    parameter real g_buf1      = 0.1;      // added per ampere of pass current (S/A)
    parameter real i_pull0     = 5e-6;     // pull-up at no load (A)
    parameter real i_pull1     = 6e-3;     // added per ampere of pass current
    parameter real v_shift0    = 0.55;     // PG - EAO at no load (V)
    parameter real v_shift1    = 1.1;      // added per square root of pass current (V/sqrt(A))
    parameter real c_pg        = 0.34e-12; // core's own PG load to VSS
    parameter real c_pg_out    = 1e-12;    // core's PG to VOUT capacitor
    parameter real tau_track   = 15e-9;    // sense and mirror lag of the load tracking (s)

    // ---------------------------------------------------------------- supply currents
    parameter real i_core0     = 37e-6;    // core supply current at no load (A)
    parameter real i_core1     = 13e-3;    // added per ampere of pass current
    parameter real i_hold0     = 0.5e-6;   // VOUT sink at no load (A)
    parameter real i_hold1     = 21e-3;    // added per ampere of pass current
    parameter real i_bias      = 2e-6;     // IBIAS at which the fixed currents are fitted (A)
    parameter real v_bias      = 0.6;      // IBIAS pin voltage at that current (V)
    parameter real v_bias_knee = 0.1;

    // ---------------------------------------------------------------- transient boost
    // Not fitted: the boost_block bench at tt gives a window of about 19 mV
    // at VFB, 1.04 mA of clamp and 27 uA of gate sink 90 mV out, and the
    // tail boosts follow from the output devices' sizes.
    parameter real v_window    = 0.019;    // VFB distance from VREF where a detector starts (V)
    parameter real v_soft      = 0.005;
    parameter real g_sink      = 0.37e-3;  // PG sink beyond the under window (S)
    parameter real g_tail_u    = 0.45e-3;  // tail boost beyond the under window, 6/5 of the sink (S)
    parameter real g_clamp     = 14.6e-3;  // VOUT clamp beyond the over window (S)
    parameter real g_tail_o    = 0.58e-3;  // tail boost beyond the over window, 24/600 of the clamp (S)

    // ---------------------------------------------------------------- wiring
    parameter real c_out_wire  = 500e-15;
    parameter real c_pg_wire   = 200e-15;

    real i_in, vsg, vsd, ipass, itrack, bias, vdiff;
    real tail, gm_amp, go_amp, g_buf, i_pull, v_slope, i_follow, v_shift;
    real under, over, i_boost_tail;

    analog begin
        // bias current, through a soft diode
        i_in = i_bias * (limexp((V(IBIAS, VSS) - v_bias) / v_bias_knee)
                         - exp(-v_bias / v_bias_knee));
        I(IBIAS, VSS) <+ i_in;
        bias = max(i_in / i_bias, 0.0);

        // pass device
        vsg   = V(VIN, pg);
        vsd   = V(VIN, VOUT);
        ipass = is_pass * pow(ln(1 + limexp((vsg - vt_pass) / (2 * n_pass * $vt))), 2)
                * tanh(vsd / 0.1);
        I(VIN, VOUT) <+ ipass;
        I(pg, VIN)   <+ ddt(cgs_pass * V(pg, VIN));
        I(pg, VOUT)  <+ ddt(cgd_pass * V(pg, VOUT));

        // load tracking: the sense copy reaches the mirrors after tau_track
        // (track holds the pass current at 1 V per mA)
        I(track, VSS) <+ V(track, VSS) - 1e3 * ipass;
        I(track, VSS) <+ ddt(tau_track * V(track, VSS));
        itrack = max(V(track, VSS), 0.0) * 1e-3;

        // divider
        I(VOUT, vfb) <+ V(VOUT, vfb) / r_top;
        I(vfb, VSS)  <+ V(vfb, VSS) * (1.0 / r_bottom + (code - 8) * g_step);
        I(vfb, VSS)  <+ ddt(c_fb * V(vfb, VSS));

        // transient boost: window detectors on VFB
        vdiff = V(vfb, VREF);
        under = v_soft * ln(1 + limexp((-vdiff - v_window) / v_soft));
        over  = v_soft * ln(1 + limexp((vdiff - v_window) / v_soft));
        i_boost_tail = g_tail_u * under + g_tail_o * over;

        // error amplifier: the tail and gm follow the load
        gm_amp = bias * gm_amp0 + gm_amp1 * itrack;
        go_amp = bias * go_amp0 + go_amp1 * itrack;
        tail   = gm_amp * v_linear + i_boost_tail;
        I(VSS, eao) <+ tail * tanh(gm_amp * vdiff / max(tail, 1e-12));
        I(eao, VSS) <+ go_amp * (V(eao, VIN) + v_balance);
        I(eao, VSS) <+ ddt(c_eao * V(eao, VSS));
        I(eao, cz)  <+ V(eao, cz) / r_zero;
        I(cz, VOUT) <+ ddt(c_miller * V(cz, VOUT));

        // buffer: pull-up against a follower that sinks exponentially
        g_buf    = bias * g_buf0 + g_buf1 * itrack;
        i_pull   = bias * i_pull0 + i_pull1 * itrack;
        v_slope  = max(i_pull, 1e-9) / max(g_buf, 1e-9);
        v_shift  = v_shift0 + v_shift1 * sqrt(itrack + 1e-8);
        i_follow = i_pull * limexp((V(pg, eao) - v_shift) / v_slope);
        I(VIN, pg) <+ i_pull;
        I(VIN, pg) <+ 1e-9 * V(VIN, pg);
        I(pg, VSS) <+ i_follow;
        I(pg, VSS) <+ g_sink * under;
        I(pg, VSS) <+ ddt((c_pg + c_pg_wire) * V(pg, VSS));
        I(pg, VOUT) <+ ddt(c_pg_out * V(pg, VOUT));

        // supply and output currents of the core
        I(VIN, VSS)  <+ bias * i_core0 + i_core1 * itrack - i_pull;
        I(VOUT, VSS) <+ bias * i_hold0 + i_hold1 * itrack + g_clamp * over;
        I(VOUT, VSS) <+ ddt(c_out_wire * V(VOUT, VSS));
    end
endmodule
