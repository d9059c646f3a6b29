# thd_stretch, attempt 2: X2's buffer output at a larger current and a lower impedance

**Change.** In the CCCDBA the w1 output pair (xnout_w1, xpout_w1) was doubled to 120u/2u and 96u/2u, so that it runs at twice the diodes' current and R_w1 is half of R. The buffer diodes wtop and wbottom, which carry both output pairs, went to 54u/1u and 48u/2u. Only X2's w1 is used in the filter, so the change reaches the z2 path alone. C2 went to about 29.4 pF (four plates of 70 um) to bring f0 and Q at code 87 back to their values before the change, and C1 was kept.

**Run.** `signoff sim signoff/dietune.toml thd --corner ss_hot --samples 0 --schematic`. The CCCDBA is the schematic without wire estimates, because its layout was not redrawn.

**Figure.** Low-pass THD 1.911% at ss_hot, code 87 (1.013% at the trimmed code 121), against 0.529% for the unchanged design in the same schematic run. The goal is missed, and so is the thd row (1%). The third harmonic fell as expected (0.52% to 0.39% in a quick look at code 87), but the second harmonic rose from 0.10% to 1.86%. The second-order errors of X2's w1 and X3's p terminal cancel while the two loops are alike, because the current leaves w1 through the NMOS half and enters p through the PMOS half. A buffer that differs from the terminal breaks that cancellation.

A related quick look (not a bench run) put rppd degeneration of 2 kohm in the sources of all six buffer loop devices, to make the buffer bend the other way. The third harmonic moved only from 0.52% to 0.49% and the second harmonic rose to 0.48%.
