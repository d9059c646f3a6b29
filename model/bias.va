`include "constants.vams"
`include "disciplines.vams"

module bias_va(iref, f0c0, f0c1, f0c2, f0c3, f0c4, f0c5, f0c6, f0c7, f0c8,
               qc0, qc1, qc2, qc3, qc4, probe, if0a, if0b, iq, ix0, is1, is2, is3, if0m, im, vdd, vss);
    inout iref, f0c0, f0c1, f0c2, f0c3, f0c4, f0c5, f0c6, f0c7, f0c8;
    inout qc0, qc1, qc2, qc3, qc4, probe, if0a, if0b, iq, ix0, is1, is2, is3, if0m, im, vdd, vss;
    electrical iref, f0c0, f0c1, f0c2, f0c3, f0c4, f0c5, f0c6, f0c7, f0c8;
    electrical qc0, qc1, qc2, qc3, qc4, probe, if0a, if0b, iq, ix0, is1, is2, is3, if0m, im, vdd, vss;

    // the reference pin is held near the level of the cell's own diode, so that the bench's
    // leakage from vdd into it is the same as on the transistors, and its current is sensed
    parameter real iref_level = 1.0;
    parameter real rsense = 1e3 from (0:inf);

    // f0 DAC, I_f0 = gain (code + 1) IREF/88, whose gain drifts slowly with the DAC current
    // through its output mirror: ln gain = gain_0 + gain_1 ln(code + 1) + gain_2 ln^2(code + 1)
    parameter real gain_0 = 0.0;
    parameter real gain_1 = 0.0;
    parameter real gain_2 = 0.0;

    // Q DAC, I_Q = I_f0 (zero_q + sum of the set bits' weights)/32, ideally I_f0 (qcode + 3)/32
    parameter real zero_q = 3.0;
    parameter real weight_q_0 = 1.0;
    parameter real weight_q_1 = 2.0;
    parameter real weight_q_2 = 4.0;
    parameter real weight_q_3 = 8.0;
    parameter real weight_q_4 = 16.0;

    // fixed outputs to X0 and the summers
    parameter real gain_fixed = 1.0 from (0:inf);

    real reference, threshold, code, units_f0, units_q, current_f0, current_q;

    analog function real bit;
        input level, threshold;
        real level, threshold;
        bit = level > threshold ? 1.0 : 0.0;
    endfunction

    analog begin
        I(iref, vss) <+ (V(iref, vss) - iref_level) / rsense;
        reference = (V(iref, vss) - iref_level) / rsense;

        // static code pins, read against half the supply
        threshold = V(vdd, vss) / 2;
        code = bit(V(f0c0, vss), threshold) + 2 * bit(V(f0c1, vss), threshold)
             + 4 * bit(V(f0c2, vss), threshold) + 8 * bit(V(f0c3, vss), threshold)
             + 16 * bit(V(f0c4, vss), threshold) + 32 * bit(V(f0c5, vss), threshold)
             + 64 * bit(V(f0c6, vss), threshold) + 128 * bit(V(f0c7, vss), threshold)
             + 256 * bit(V(f0c8, vss), threshold);
        units_f0 = (code + 1) * exp(gain_0 + gain_1 * ln(code + 1) + gain_2 * ln(code + 1) * ln(code + 1));
        units_q = zero_q + weight_q_0 * bit(V(qc0, vss), threshold)
                + weight_q_1 * bit(V(qc1, vss), threshold) + weight_q_2 * bit(V(qc2, vss), threshold)
                + weight_q_3 * bit(V(qc3, vss), threshold) + weight_q_4 * bit(V(qc4, vss), threshold);

        current_f0 = units_f0 * reference / 88;
        current_q = current_f0 * units_q / 32;

        I(vdd, if0a) <+ current_f0;
        I(vdd, if0b) <+ current_f0;
        // the master's output, half an LSB below or above the filter's code
        I(vdd, if0m) <+ current_f0 + (bit(V(probe, vss), threshold) - 0.5) * reference / 88;
        I(vdd, iq) <+ current_q;
        I(vdd, ix0) <+ gain_fixed * reference;
        I(vdd, is1) <+ gain_fixed * reference;
        I(vdd, is2) <+ gain_fixed * reference;
        I(vdd, is3) <+ gain_fixed * reference;
        I(vdd, im) <+ gain_fixed * reference;
    end
endmodule
