`include "constants.vams"
`include "disciplines.vams"

module cccdba_va(p, n, z, w1, w2, pinv1, pinv2, ib, vdd, vss, vmid);
    inout p, n, z, w1, w2, pinv1, pinv2, ib, vdd, vss, vmid;
    electrical p, n, z, w1, w2, pinv1, pinv2, ib, vdd, vss, vmid;

    // lagged copies, held as voltages across rscale
    electrical lag_pz, lag_nz, lag_pinv, lag_zw;

    parameter real rsense = 10e3 from (0:inf);
    parameter real reference = 10e-6 from (0:inf);
    parameter real rscale = 10e3 from (0:inf);

    // p terminal
    parameter real p_ispec_n = 1e-6 from (0:inf);
    parameter real p_slope_n = 0.025 from (0:inf);
    parameter real p_ispec_p = 0.5e-6 from (0:inf);
    parameter real p_slope_p = 0.035 from (0:inf);
    parameter real p_slope_drift_1 = 0.0;
    parameter real p_slope_drift_2 = 0.0;
    parameter real p_gain_bias = 1.0 from (0:inf);
    parameter real p_drift_bias = 0.0;
    parameter real p_offset_0 = 0.0;
    parameter real p_offset_1 = 0.0;

    // n terminal
    parameter real n_ispec_n = 1e-6 from (0:inf);
    parameter real n_slope_n = 0.025 from (0:inf);
    parameter real n_ispec_p = 0.5e-6 from (0:inf);
    parameter real n_slope_p = 0.035 from (0:inf);
    parameter real n_slope_drift_1 = 0.0;
    parameter real n_slope_drift_2 = 0.0;
    parameter real n_gain_bias = 1.0 from (0:inf);
    parameter real n_drift_bias = 0.0;
    parameter real n_offset_0 = 0.0;
    parameter real n_offset_1 = 0.0;

    // buffer outputs w1 and w2, each a class-AB pair following z
    parameter real w_ispec_n = 1e-6 from (0:inf);
    parameter real w_slope_n = 0.025 from (0:inf);
    parameter real w_ispec_p = 0.5e-6 from (0:inf);
    parameter real w_slope_p = 0.035 from (0:inf);
    parameter real w_slope_drift_1 = 0.0;
    parameter real w_slope_drift_2 = 0.0;
    parameter real w_gain_bias = 1.0 from (0:inf);
    parameter real w_drift_bias = 0.0;
    parameter real w_offset_0 = 0.0;
    parameter real w_offset_1 = 0.0;
    parameter real w_gain_0 = 1.0;
    parameter real w_gain_1 = 0.0;
    parameter real w_gain_2 = 0.0;

    // copy gains of each half, a_0 + a_1 L + a_2 L^2 with L = ln(I_half/reference)
    parameter real pz_p_0 = 1.0;
    parameter real pz_p_1 = 0.0;
    parameter real pz_p_2 = 0.0;
    parameter real pz_n_0 = 1.0;
    parameter real pz_n_1 = 0.0;
    parameter real pz_n_2 = 0.0;
    parameter real nz_p_0 = 1.0;
    parameter real nz_p_1 = 0.0;
    parameter real nz_p_2 = 0.0;
    parameter real nz_n_0 = 1.0;
    parameter real nz_n_1 = 0.0;
    parameter real nz_n_2 = 0.0;
    parameter real pinv_p_0 = 1.0;
    parameter real pinv_p_1 = 0.0;
    parameter real pinv_p_2 = 0.0;
    parameter real pinv_n_0 = 1.0;
    parameter real pinv_n_1 = 0.0;
    parameter real pinv_n_2 = 0.0;

    // lag of each path at the reference bias, scaled by the gm of its mirrors
    parameter real tau_pz = 0.0 from [0:inf);
    parameter real ispec_pz = 1e-6 from (0:inf);
    parameter real tau_nz = 0.0 from [0:inf);
    parameter real ispec_nz = 1e-6 from (0:inf);
    parameter real tau_pinv = 0.0 from [0:inf);
    parameter real ispec_pinv = 1e-6 from (0:inf);
    parameter real tau_zw = 0.0 from [0:inf);
    parameter real ispec_zw = 1e-6 from (0:inf);

    // z output conductance and capacitance, to vss and to each buffer output
    parameter real early_z = 15.0 from (0:inf);
    parameter real cz_0 = 0.0 from [0:inf);
    parameter real cz_1 = 0.0;
    parameter real czw_0 = 0.0 from [0:inf);
    parameter real czw_1 = 0.0;

    real bias, level, v_p, v_n, v_w1, v_w2, follow;
    real p_n, p_p, n_n, n_p, w1_n, w1_p, w2_n, w2_p;
    real out_pz, out_nz, out_pinv, cz, czw;

    `include "law.vams"

    // gm of a mirror against its gm at the reference current
    analog function real mirror_speed;
        input current, ispec, current_ref;
        real current, ispec, current_ref;
        mirror_speed = lag_conductance(current, ispec) / lag_conductance(current_ref, ispec);
    endfunction

    analog function real inversion;
        input current, ispec;
        real current, ispec, charge;
        begin
            charge = softplus(ekv_inverse(current / ispec) / 2);
            inversion = charge / (1 + charge);
        end
    endfunction

    analog function real copy;
        input current, current_ref, a_0, a_1, a_2;
        real current, current_ref, a_0, a_1, a_2, log_ratio;
        begin
            log_ratio = ln(max(current, 1e-15) / current_ref);
            copy = current * (a_0 + a_1 * log_ratio + a_2 * log_ratio * log_ratio);
        end
    endfunction

    analog begin
        // bias pin
        I(ib, vss) <+ V(ib, vss) / rsense;
        bias = max(V(ib, vss) / rsense, 1e-12);
        level = ln(bias / reference);

        // p terminal
        v_p = V(p, vmid) - (p_offset_0 + p_offset_1 * sqrt(bias / reference));
        p_n = half_current(-v_p, p_gain_bias * bias * (1 + p_drift_bias * level), p_ispec_n,
                           p_slope_n * (1 + p_slope_drift_1 * level + p_slope_drift_2 * level * level));
        p_p = half_current(v_p, p_gain_bias * bias * (1 + p_drift_bias * level), p_ispec_p,
                           p_slope_p * (1 + p_slope_drift_1 * level + p_slope_drift_2 * level * level));
        I(p, vss) <+ p_p;
        I(vdd, p) <+ p_n;

        // n terminal
        v_n = V(n, vmid) - (n_offset_0 + n_offset_1 * sqrt(bias / reference));
        n_n = half_current(-v_n, n_gain_bias * bias * (1 + n_drift_bias * level), n_ispec_n,
                           n_slope_n * (1 + n_slope_drift_1 * level + n_slope_drift_2 * level * level));
        n_p = half_current(v_n, n_gain_bias * bias * (1 + n_drift_bias * level), n_ispec_p,
                           n_slope_p * (1 + n_slope_drift_1 * level + n_slope_drift_2 * level * level));
        I(n, vss) <+ n_p;
        I(vdd, n) <+ n_n;

        // copies through their lags
        out_pz = copy(p_p, reference, pz_p_0, pz_p_1, pz_p_2) - copy(p_n, reference, pz_n_0, pz_n_1, pz_n_2);
        out_nz = copy(n_n, reference, nz_n_0, nz_n_1, nz_n_2) - copy(n_p, reference, nz_p_0, nz_p_1, nz_p_2);
        out_pinv = copy(p_n, reference, pinv_n_0, pinv_n_1, pinv_n_2) - copy(p_p, reference, pinv_p_0, pinv_p_1, pinv_p_2);
        I(lag_pz) <+ V(lag_pz) / rscale - out_pz;
        I(lag_pz) <+ ddt(tau_pz / mirror_speed(bias, ispec_pz, reference) * V(lag_pz)) / rscale;
        I(lag_nz) <+ V(lag_nz) / rscale - out_nz;
        I(lag_nz) <+ ddt(tau_nz / mirror_speed(bias, ispec_nz, reference) * V(lag_nz)) / rscale;
        I(lag_pinv) <+ V(lag_pinv) / rscale - out_pinv;
        I(lag_pinv) <+ ddt(tau_pinv / mirror_speed(bias, ispec_pinv, reference) * V(lag_pinv)) / rscale;

        // z output
        I(vss, z) <+ (V(lag_pz) + V(lag_nz)) / rscale;
        I(z, vmid) <+ V(z, vmid) * bias / early_z;
        cz = cz_0 + cz_1 * inversion(bias, w_ispec_n);
        czw = czw_0 + czw_1 * inversion(bias, w_ispec_n);
        I(z, vss) <+ ddt(cz * V(z, vss));
        I(z, w1) <+ ddt(czw * V(z, w1));
        I(z, w2) <+ ddt(czw * V(z, w2));

        // inverted copies
        I(vss, pinv1) <+ V(lag_pinv) / rscale;
        I(vss, pinv2) <+ V(lag_pinv) / rscale;

        // buffer, following z through its lag
        I(lag_zw) <+ (V(lag_zw) - V(z, vmid)) / rscale;
        I(lag_zw) <+ ddt(tau_zw / mirror_speed(bias, ispec_zw, reference) * V(lag_zw)) / rscale;
        follow = (w_gain_0 + w_gain_1 * level + w_gain_2 * level * level) * V(lag_zw)
               + w_offset_0 + w_offset_1 * sqrt(bias / reference);
        v_w1 = V(w1, vmid) - follow;
        v_w2 = V(w2, vmid) - follow;
        w1_n = half_current(-v_w1, w_gain_bias * bias * (1 + w_drift_bias * level), w_ispec_n,
                            w_slope_n * (1 + w_slope_drift_1 * level + w_slope_drift_2 * level * level));
        w1_p = half_current(v_w1, w_gain_bias * bias * (1 + w_drift_bias * level), w_ispec_p,
                            w_slope_p * (1 + w_slope_drift_1 * level + w_slope_drift_2 * level * level));
        w2_n = half_current(-v_w2, w_gain_bias * bias * (1 + w_drift_bias * level), w_ispec_n,
                            w_slope_n * (1 + w_slope_drift_1 * level + w_slope_drift_2 * level * level));
        w2_p = half_current(v_w2, w_gain_bias * bias * (1 + w_drift_bias * level), w_ispec_p,
                            w_slope_p * (1 + w_slope_drift_1 * level + w_slope_drift_2 * level * level));
        I(w1, vss) <+ w1_p;
        I(vdd, w1) <+ w1_n;
        I(w2, vss) <+ w2_p;
        I(vdd, w2) <+ w2_n;
    end
endmodule
