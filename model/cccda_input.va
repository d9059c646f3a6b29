`include "constants.vams"
`include "disciplines.vams"

module cccda_input_va(n, zp1, zp2, zp3, zp4, ib, vdd, vss, vmid);
    inout n, zp1, zp2, zp3, zp4, ib, vdd, vss, vmid;
    electrical n, zp1, zp2, zp3, zp4, ib, vdd, vss, vmid;
    electrical core, copy;

    parameter real rsense = 10e3 from (0:inf);

    // loop bias against the ib pin, ratio (1 + ratio_log ln(I_ib/10 uA))
    parameter real ratio = 2.0 from (0:inf);
    parameter real ratio_log = 0.0 from (-0.2:0.2);

    // n loop halves and the terminal's departures from the law
    parameter real n_spec = 1.5e-6 from (0:inf);
    parameter real n_slope = 0.028 from (0:inf);
    parameter real p_spec = 1.5e-6 from (0:inf);
    parameter real p_slope = 0.028 from (0:inf);
    parameter real rseries = 1.0 from (0:inf);
    parameter real offset_root = 0.0;
    parameter real offset_lin = 0.0;
    parameter real cterm = 0.0 from [0:inf);

    // output copies, each half's with its own gain, which drifts with the current of the half
    parameter real gain_p = 1.0 from (0:inf);
    parameter real gain_n = 1.0 from (0:inf);
    parameter real gain_p_log = 0.0;
    parameter real gain_n_log = 0.0;

    // output conductance, (I_loop/10 uA)^early_exp 10 uA/early
    parameter real early = 100.0 from (0:inf);
    parameter real early_exp = 1.0;

    // first-order lag, lag_t0 + lag_c g(10 uA)/g(I_loop) with g of the law's shape
    parameter real lag_t0 = 0.0 from [0:inf);
    parameter real lag_c = 0.0 from [0:inf);
    parameter real lag_spec = 1e-6 from (0:inf);

    // copy current is held as a voltage on an internal node, 1 V per 10 uA
    localparam real rscale = 1e5;

    real supply, bias, offset, v, current_p, current_n, copy_p, copy_n, lag, conductance;

    `include "law.vams"

    analog begin
        I(ib, vss) <+ V(ib, vss) / rsense;
        supply = max(V(ib, vss) / rsense, 1e-13);
        bias = ratio * (1 + ratio_log * ln(supply / 10e-6)) * supply;

        // terminal law behind the series resistance
        offset = offset_root * sqrt(bias / 1e-6) + offset_lin * bias;
        v = V(core, vmid) - offset;
        current_p = half_current(v, bias, p_spec, p_slope);
        current_n = half_current(-v, bias, n_spec, n_slope);
        I(core, vss) <+ current_p;
        I(vdd, core) <+ current_n;
        I(n, core) <+ V(n, core) / rseries;
        I(n, vss) <+ cterm * ddt(V(n, vss));

        // copies
        copy_p = gain_p * (1 + gain_p_log * ln(max(current_p, 1e-18) / 10e-6)) * current_p;
        copy_n = gain_n * (1 + gain_n_log * ln(max(current_n, 1e-18) / 10e-6)) * current_n;
        lag = lag_t0 + lag_c * lag_conductance(10e-6, lag_spec) / lag_conductance(bias, lag_spec);
        I(copy) <+ (V(copy) + lag * ddt(V(copy))) / rscale - (copy_n - copy_p);
        conductance = 10e-6 / early * pow(bias / 10e-6, early_exp);
        I(vdd, zp1) <+ V(copy) / rscale;
        I(vdd, zp2) <+ V(copy) / rscale;
        I(vdd, zp3) <+ V(copy) / rscale;
        I(vdd, zp4) <+ V(copy) / rscale;
        I(zp1, vmid) <+ conductance * V(zp1, vmid);
        I(zp2, vmid) <+ conductance * V(zp2, vmid);
        I(zp3, vmid) <+ conductance * V(zp3, vmid);
        I(zp4, vmid) <+ conductance * V(zp4, vmid);
    end
endmodule
