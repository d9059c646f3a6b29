# x1_headroom, attempt 2: a wider turn PMOS diode and output copies, with the damping floor

**Change.** Part of the third attempt on X1. The Q DAC got a floor of three units (I_Q = I_f0 (qcode + 3)/32), which puts 62 uA into X1 at f0 code 511 and Q code 31, about half the 116 uA before. The loop became smaller and denser (18u/2u NMOS, 38u/1u PMOS) to hold the Q law over the f0 codes, which took the turn cascode to -324 mV at ss_hot, because the 10u/1u turn PMOS diode at four times the loop current needed 2.05 V of VSG. The turn PMOS diode was widened to 20u/1u with copies of 5u/1u, then to its final size with copies of 3.5u/1u, with the first copies and the turn stage at six times the loop current.

**Run.** `signoff run signoff/dietune.toml` (range bench at the four corners), on the schematic with the extracted CCCDBA core.

**Figure.** -94 mV at ss_cold and -132 mV at ss_hot (-101 mV at tt, -92 mV at ff_cold), in X1's feed and turn cascode. Missed; the best figure so far.
