# thd_stretch, attempt 1: a series rppd between X2's buffer and X3's p terminal

**Change.** The low-pass current flows from z2 through X2's w1 buffer into X3's p terminal, two class-AB loops in series whose third-order error grows with the square of signal over bias. An rppd of about 4 kohm (w = 1 um, l = 14 um) was put between w1 of X2 and p of X3 at the top level, so that the two loops carry a smaller share of the voltage on z2 and their error is diluted by 2R/(2R + R_s). The cell netlists were not changed. To hold f0 and Q at code 87, C2 went from 22.0 to about 14.2 pF (four plates of 48.7 um) and C1 was kept. The wire estimate on the old net was split over its two new nets.

**Run.** `signoff sim signoff/dietune.toml thd range --corner ss_hot --samples 0`, on the schematic with the extracted CCCDBA core (the CCCDBA is unchanged).

**Figure.** Low-pass THD 0.366% at ss_hot, code 87 (0.152% at the trimmed code 137), against 0.539% before the change in the same run setup. The goal of 0.3% is missed. The resistor does not scale with the f0 current, so the tuning law flattens at the top codes: f0 at code 511 fell to 1679 kHz (row range_high, at least 1800 kHz) and Q at code 511 to 0.705 (row range_q_high, at least 0.8), both missed at ss_hot. About 6 kohm would be needed for 0.3%, which would flatten the range further.

Quick looks outside the benches (thd deck at code 87, ss_hot, schematic, f0 and Q reset by C2): 2 kohm gave 0.424% and 4 kohm 0.360%.
