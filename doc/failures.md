# Design failures

Each entry gives what failed, its cause and its fix. Figures are schematic figures at the typical corner unless a corner is named.

## CCCDBA

**z offset of 813 nA and copy gains of 1.04 to 1.06.** The L = 2 um NMOS copies have gm/gds of about 150, and sat at 1.65 to 2.5 V against 0.7 V on their diodes, so they erred by 4 to 8%. The uncascoded quarter-current tap made every feed 10% high. Fixed by cascoding every NMOS copy (z, pinv, second and third stage) from a stacked bias diode, cascoding the tap and taking the bias NMOS to L = 4 um. The z offset fell to 92 nA.

**Output resistance at z of 0.53 Mohm.** The NMOS copies and the buffer sink at z loaded it with about 1.5 uS. The same cascodes and L = 4 um sinks raised it to 1.86 Mohm (1.40 Mohm at ss_cold).

**No headroom at gm/ID 10.** Body effect puts the loop NMOS VGS at 1.44 V at 58 uA on the slow corners, which leaves nothing for the feed within vdd/2. The loop NMOS was widened to W = 60 um (gm/ID 17) and its feed to 160 um, which leaves 0.103 V. The cost is a terminal resistance of 3.3 kohm at 10 uA instead of about 5 kohm.

**Loop PMOS output margin of 0.093 V at ss_hot** after the NMOS mirrors were narrowed to W = 12 um for speed. They were set back to 16 um.

**Buffer lag read as 31 mrad.** The 1 pF of the Norton source on the w1 test input was in the measurement. It was taken off that source, and the buffer reads 21.6 mrad.

## CCCDA and summing mirror

**X1 lag of 0.097 rad at 1 MHz.** Mirrors at gm/ID 7 and L = 2 um, the 48 um PMOS follower of the loop, and an output node that drives seven gates. The mirrors were moved to strong inversion (gm/ID 5 to 6), which brought the lag to 0.079 rad. It is still far over its share of the loop budget.

**R_n0 of 3.44 kohm at ss_hot.** The n loop was sized like the p loop. It was widened (NMOS 28/2, PMOS 44/1), which gives 2.64 kohm.

**X0 out of headroom at 20 uA on both slow corners (-33 mV at ss_hot).** The strong-inversion PMOS mirrors raised VSG and took VDS from the NMOS follower. The PMOS mirrors went from 8 to 12 um and the bias PMOS from 28 to 40 um, which gives +29 mV, still under the 0.1 V rule.

**Summer output offset of -215 nA.** The NMOS and PMOS mirrors had unequal channel-length error, because the diodes sit near 0.8 V and the output at vmid. The NMOS mirror went to L = 3 um, which gives -101 nA for 3 mrad more lag.

## Whole filter

**Band-pass peak of +1.3 dB and Q of 1.33 at the first integration.** The mirror poles of X1, X2 and X3 lag by about 0.15 rad at 1 MHz around the f0 loop, against the 0.04 rad that the architecture allows. The lag raises Q by about Q times its sum, and the band-pass peak with it, which no Q code can take out. An rppd of about 480 ohm now sits in series with each capacitor, so each integrator leads by w0 R C (about 0.07 rad at 1 MHz). The peak fell to -0.24 dB and Q to 1.14. The lead grows with f0 while the lag does not, so it is exact near the nominal code only.

**f0 of 929 kHz at code 87 with 24.6 pF.** The CCCDBA terminal came out at 3.3 kohm, so R + R_w is 6.45 kohm and not the architecture's 10 kohm. Each capacitor was set to 22.7 pF (four cap_cmim plates of 61.5 um), which gives 996 kHz.

**Q of 1.14 at the architecture's nominal Q code 15.** X1's p terminal (4.55 kohm at 10 uA) is not drawn like the CCCDBA loops (3.3 kohm), so Q = (R_p1 + R_w)/(R_2) is about 1.2 before the excess phase. The nominal Q code was re-centred to 23, which gives Q = 1.00. The architecture's Q law holds only once X1's loop is drawn like the CCCDBA's.

**Shape error of 30% (limit 15%).** The lag of the output paths grows with frequency and is largest near 4 f0, on the high-pass, band-stop and all-pass outputs, whose sums mix the input copy of X0 (38 mrad at 1 MHz), the band-pass copies of X1 (79 mrad) and the summers (14 mrad). Open.

**Band-pass noise of 18.9 nA (limit 15 nA).** Open.
