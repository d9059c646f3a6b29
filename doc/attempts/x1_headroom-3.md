# x1_headroom, attempt 3: a loop bias that gives way at the top codes

**Change.** Before this attempt X1's loop carried the whole of I_Q, 62 uA at f0 code 511 and Q code 31, and its 18u/2u loop NMOS then needed about 1.40 V of VGS at a source of 1.5 V (ss, vsb 1.5 V table of `make gmid`), which left its feed less than its own Vdsat. The two earlier attempts widened the turn stage and raised the damping floor. This one compresses the loop bias itself. The two 12-times copies of X1's reference (xtap, which sets the feed through xpref, and xsink_p) each stand on an rppd of about 220 ohm (w 4 um, l 3.08 um), so that the loop carries 0.81 of I_Q at the nominal codes (3.8 of 4.69 uA) and 0.49 of it at f0 code 511 and Q code 31 (30 of 62 uA), at tt. Because X1's R_p falls faster with current than the CCCDBA's, the compression also brings Q at code 511 nearer 1. The loop NMOS and its diode were doubled (36u/2u, 432u/2u) to hold R_p at the nominal code within 1.2%, the turn cascode and the output cascodes narrowed to 12u/1u and 2u/1u (their gate stays on the uncompressed ib), and the bottom mirror went to 6u/1.5u and 36u/1.5u to take back 7 mrad of lag.

**Run.** `signoff sim signoff/dietune.toml range --corner ss_cold,ss_hot --samples 0 -j 2` on the schematic with the extracted CCCDBA core, and the cccda_block bench (`--schematic`, four corners). The range bench then counted the 40 dummy fingers of each extracted CCCDBA, whose drain, gate and source sit on one net, so it read -92.1 mV (ss_cold) and -115.7 mV (ss_hot) from a dummy (-Vdsat). The same op log read without the dummies gave the figures below; the bench now leaves dummies out.

**Figure.** X1's smallest margin at f0 code 511 and Q code 31 is +110.5 mV at ss_cold and +108.9 mV at ss_hot (range op log without dummies; +121.5 and +109.5 mV in the block bench at 62 uA), against -94 and -132 mV before. X1 meets the aim. The filter's smallest margin is then 101.6 mV at ss_cold and 96.1 mV at ss_hot, in X2's buffer feed (xfeed_w), 4 mV short of the aim at ss_hot. Every row run stayed met: noise 13.39 nA at ss_hot, code 122 (13.80 before), shape error 12.90% at ff_cold, range_q_high 0.95 to 1.01 (0.84 to 0.90 before), low-pass THD 0.64% at ss_hot, code 87 (0.54% before). The change was adopted; the sign-off run of the adopted design gives the final figures.
