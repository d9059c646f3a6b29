# Design failures

Each entry gives what failed, its cause and its fix. Figures are schematic figures at the typical corner unless a corner is named. Block figures come from the block benches (`make blocks`, or `signoff sim` of one block bench), and filter figures from `signoff sim signoff/dietune.toml` of the named sign-off bench.

## CCCDBA

**z offset of 813 nA and copy gains of 1.04 to 1.06.** The L = 2 um NMOS copies have gm/gds of about 150, and sat at 1.65 to 2.5 V against 0.7 V on their diodes, so they erred by 4 to 8%. The uncascoded quarter-current tap made every feed 10% high. Fixed by cascoding every NMOS copy (z, pinv, second and third stage) from a stacked bias diode, cascoding the tap and taking the bias NMOS to L = 4 um. The z offset fell to 92 nA.

**Output resistance at z of 0.53 Mohm.** The NMOS copies and the buffer sink at z loaded it with about 1.5 uS. The same cascodes and L = 4 um sinks raised it to 1.86 Mohm (1.40 Mohm at ss_cold).

**No headroom at gm/ID 10.** Body effect puts the loop NMOS VGS at 1.44 V at 58 uA on the slow corners, which leaves nothing for the feed within vdd/2. The loop NMOS was widened to W = 60 um (gm/ID 17) and its feed to 160 um, which leaves 0.103 V. The cost is a terminal resistance of 3.3 kohm at 10 uA instead of about 5 kohm.

**Loop PMOS output margin of 0.093 V at ss_hot** after the NMOS mirrors were narrowed to W = 12 um for speed. They were set back to 16 um.

**Buffer lag read as 31 mrad.** The 1 pF of the Norton source on the w1 test input was in the measurement. It was taken off that source, and the buffer reads 21.6 mrad.

**Noise of the quarter-current PMOS reference.** The feeds of the three loops mirror a PMOS reference run at a quarter of ib, so they carried four times its noise current into the loops and z. It was the largest single contributor to the band-pass noise. The reference now runs at the full ib (20 uA more supply per block).

**pinv lag of 183 mrad.** The two -I_p copies came from a quarter-size third mirror stage at L = 2 um. They are now taken straight from the p loop's mirror nodes, and the PMOS mirrors were shortened to 18u/1u (gm/ID 9), which gives 33 mrad. At L = 2 um the extra gate load on the loop nodes cost 0.4 nA of filter noise; at L = 1 um it costs nothing.

**PMOS mirrors at 14u/1u (gm/ID 8) left the loop NMOS 0.064 V at ss_hot and 58 uA,** because a higher VSG on the mirror diode takes the NMOS drain down. 18u/1u (gm/ID 9) gives 0.132 V.

**R_w 3.5% below R.** The buffer's output pair sat at VDS of 1.65 V against 0.85 to 0.93 V in the loop's output pair, so it carried 10.23 uA. Its drains now sit on mirror diodes like the loop's, and R_w is within 0.4% of R at 10 uA (1.4% at 58 uA on ss_hot).

## CCCDA and summing mirror

**X1 lag of 0.097 rad at 1 MHz.** Mirrors at gm/ID 7 and L = 2 um, the 48 um PMOS follower of the loop, and an output node that drives seven gates. The mirrors were moved to strong inversion (gm/ID 5 to 6), which brought the lag to 0.079 rad. It is still far over its share of the loop budget.

**R_n0 of 3.44 kohm at ss_hot.** The n loop was sized like the p loop. It was widened (NMOS 28/2, PMOS 44/1), which gives 2.64 kohm.

**X0 out of headroom at 20 uA on both slow corners (-33 mV at ss_hot).** The strong-inversion PMOS mirrors raised VSG and took VDS from the NMOS follower. The PMOS mirrors went from 8 to 12 um and the bias PMOS from 28 to 40 um, which gives +29 mV, still under the 0.1 V rule.

**X1 out of headroom above about 20 uA at 3.0 V, and Q of 1.32 at f0 code 511 on ss_hot.** X1's loop (gm/ID 10, mirrors at gm/ID 5 to 6) was not drawn like the CCCDBA's, and its strong-inversion mirrors took the loop's VDS. Its p loop is now exactly the CCCDBA's (loop NMOS at gm/ID 17), with mirrors at gm/ID 10, the lowest that keeps 0.1 V at 58 uA. Q at code 511 is 0.91 at ss_hot, and R_p1 equals the CCCDBA terminal, so the Q code is back at 15.

**Copy gain of 1.023 and then an offset of -613 nA in the reworked CCCDA.** The L = 2 um NMOS copies (gm/gds about 190) sit at vmid against about 0.75 V on their diodes. Cascoding the p-stage NMOS copy from ib fixed the gain but broke the cancellation of the two stages' errors through the inversion at n. Cascoding the six output NMOS copies too gives a gain of 1.001 and -2.5 nA.

**X1 lag of 89 mrad with CCCDBA-sized mirrors (36u/2u).** The PMOS mirrors went to 10u/0.6u and the idle n loop to L = 1 um, which gives 47 mrad.

**Summer output offset of -215 nA.** The NMOS and PMOS mirrors had unequal channel-length error, because the diodes sit near 0.8 V and the output at vmid. The NMOS mirror went to L = 3 um, which gives -101 nA for 3 mrad more lag.

## Whole filter

**Band-pass peak of +1.3 dB and Q of 1.33 at the first integration.** The mirror poles of X1, X2 and X3 lag by about 0.15 rad at 1 MHz around the f0 loop, against the 0.04 rad that the architecture allows. The lag raises Q by about Q times its sum, and the band-pass peak with it, which no Q code can take out. An rppd of about 480 ohm now sits in series with each capacitor, so each integrator leads by w0 R C (about 0.07 rad at 1 MHz). The peak fell to -0.24 dB and Q to 1.14. The lead grows with f0 while the lag does not, so it is exact near the nominal code only.

**Series rppd over-leading after the mirror rework.** The faster CCCDBA and X1 lag about 35 mrad less, so the 480 ohm rppd left Q at 0.95 and the peak at -0.54 dB at Q code 15. The rppd is now about 270 ohm (w 2 um, l 1.8 um), which gives Q = 1.005 and a peak of +0.06 dB at tt.

**f0 of 929 kHz at code 87 with 24.6 pF.** The CCCDBA terminal came out at 3.3 kohm, so R + R_w is 6.45 kohm and not the architecture's 10 kohm. Each capacitor was set to 22.7 pF (four cap_cmim plates of 61.5 um), which gives 996 kHz.

**Q of 1.14 at the architecture's nominal Q code 15.** X1's p terminal (4.55 kohm at 10 uA) was not drawn like the CCCDBA loops (3.3 kohm), so Q = (R_p1 + R_w)/R_2 was about 1.2 before the excess phase. The nominal Q code was re-centred to 23 for the first integration, and back to 15 once X1's loop was redrawn (see above).

**Limit cycle at f0 code 0 and Q code 0 after a 5 uA step.** At code 0 the f0 current is 0.11 uA and X1 carries 7 nA, so a 5 uA input step is 45 times the f0 current. The band-pass then falls into a sustained oscillation of about 6 uA at 59 kHz, against a small-signal f0 of 26 kHz and Q of 13.6 (tt, schematic with the extracted CCCDBA core, a 200 us transient of the step bench's deck). A 10 nA step decays. The step bench now steps each case by the same fraction of its f0 current (5 uA at code 511), which judges small-signal stability, and the large-signal case is listed in the pending list until the loops are shown to recover from it.

## Benches and measurements

**Ringing of 1.08% at tt from a settled output.** The step bench judged the band-pass against its level before the step, and the band-pass settles about 9 nA away from it (its DC gain is not exactly zero), so a static shift read as ringing. The ringing is now half the peak-to-peak swing inside the 10 to 12 us window, against the first swing, and the shift is printed apart as `settled_shift_na`.

**Two zero-phase crossings at f0 code 0.** At code 0 (f0 near 26 kHz) the mirror lag turns the band-pass phase through zero again near 3.5 MHz, where the output is about 47 dB down, and the measurement refused the sweep. Only the pass band (within 6 dB of the peak) is now searched; a pytest case holds such a sweep.

**Headroom table cut short.** ngspice's `show` truncates instance names to 20 characters and lists capacitors with unreadable values, so the range bench could not name devices. The bench now walks the netlist hierarchy and prints VDS - Vdsat of every MOS by its full path.

## Open misses and their attempts

**Shape error (limit 15%).** The lag of the output paths grows with frequency and is largest near 4 f0, on the high-pass, band-stop and all-pass outputs, whose sums mix the input copy of X0, the band-pass copies of X1 and the summers.

| attempt | change | shape error |
|---|---|---|
| 1 | first cut, X1 at 79 mrad, pinv at 183 mrad | 30.0% at tt |
| 2 | CCCDBA mirrors at L = 1 um, pinv from the loop nodes (33 mrad) | 27.9% at tt |
| 3 | X1 redrawn, PMOS mirrors at L = 0.6 um (47 mrad), X0 at 18 mrad | 20.8% at tt, 25.1% at ff_cold |

The remaining error is set by X1 (47 mrad at 1 MHz, 22 of it in the output stage whose node drives seven gates) and by X0 with the source's 1 pF (31 mrad). Under the 58 uA headroom rule only channel length moves the mirrors' fT, and L is now at 0.6 um in X1.

**Band-pass noise (limit 15 nA rms).**

| attempt | change | noise |
|---|---|---|
| 1 | first cut | 18.9 nA at tt |
| 2 | CCCDBA reference at full ib, PMOS mirrors at L = 1 um | 17.2 nA at tt, 17.8 nA at ff_cold |
| 3 | X1 redrawn like the CCCDBA (mirrors at gm/ID 10 for headroom), reference at full ib | 18.5 nA at tt, 19.2 nA at ff_cold |

At tt, X1 carries 12.5 nA of the 18.5 nA, X3 9.0 nA, X2 8.5 nA and X0 5.5 nA (a split by device from the noise bench's own sources). X1's eight mirror devices in the flat path each give 3.6 to 4.1 nA over 10 MHz, which is 4kT gamma gm at gm = 100 uS. The 15 nA limit needs X1's flat path under about 8 nA, which means mirror transconductances under about 40 uS at 10 uA (gm/ID 4), while the 58 uA headroom at 3.0 V holds the mirrors at gm/ID 10 in this topology. The row stays unmet with its best figure in this cut.
