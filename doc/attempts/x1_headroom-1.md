# x1_headroom, attempt 1: X1's turn stage and outputs at gm/ID 6 to 7

The aim is every saturated device at least 0.1 V above Vdsat at f0 code 511 and Q code 31 on both slow corners at 3.0 V (the range bench's `headroom_mv`).

**Change.** In the first change of the design, X1's turn stage and output copies were drawn at gm/ID 6 to 7 rather than the 4 to 5 first planned for 10 uA, so that they keep their VDS at the top current. I_Q was not capped at the top f0 codes.

**Run.** `signoff run signoff/dietune.toml` (range bench at the four corners), on the schematic with the extracted CCCDBA core; X1 then carried 116 uA at that code (I_Q = I_f0 (qcode + 1)/16).

**Figure.** -155 mV at ss_cold and -205 mV at ss_hot (-101 mV at tt), in X1's turn cascode (xbottomcasc_p). Missed.
