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

**Limit cycle at f0 code 0 and Q code 0 after a 5 uA step.** At code 0 the f0 current is 0.11 uA and X1 carries 7 nA, so a 5 uA input step is 45 times the f0 current. The band-pass then falls into a sustained oscillation of about 6 uA at 59 kHz, against a small-signal f0 of 26 kHz and Q of 13.6 (tt, schematic with the extracted CCCDBA core, a 200 us transient of the step bench's deck). A 10 nA step decays. The step bench now steps each case by the same fraction of its f0 current (5 uA at code 511), which judges small-signal stability, and the large-signal case is listed in the pending list until the loops are shown to recover from it. The changed design still holds a limit cycle there, about 0.6 uA peak at 103 kHz 400 us after the step, and about 0.25 uA peak at 92 kHz with the damping floor of three Q DAC units (tt, same deck).

## Benches and measurements

**Step bench without a figure at the highest-Q case.** At f0 code 0 and Q code 0 the window is scaled by 2000 to 6000, and the bench failed with "step record does not cover the quiet start and the ringing window" (tt). Two causes: the scaled time step left one point before the step, because the quiet start of 2 us was not scaled, and the stop time, written with six digits, ended the record up to 2e-6 short of the window. The quiet start now scales with the window, and the transient's times are written with nine digits.

**Band-pass phase never crossing zero at the highest Q.** With Q of 20 to 200 at f0 code 0 and Q code 0, the pass band spans a few per cent of f0 or less, and a sweep of 60 points a decade held no two points within 6 dB of the peak on either side of the crossing (tt, ss_hot, ff_cold). That case now sweeps 2 kHz to 300 kHz at 2000 points a decade.

**THD bench taking 12 to 14 minutes a corner.** Two transients of 22 us at 2 ns steps ran for 700 to 840 s a corner in the sign-off run. A natural response that decays in about 0.3 us needs no 10 us of settling, and 10 ns steps read the same THD within 0.1% of its value: 5 us of settling and two periods now run in about 60 s.

**Timestep too small at the code step with 10 ns steps in the tran bench.** With its maximum step raised from 5 to 10 ns, the power-up transient stopped at the code step (12 us, node xdut.xbias.fd1, tt). The bench keeps 5 ns.

**Ringing of 1.08% at tt from a settled output.** The step bench judged the band-pass against its level before the step, and the band-pass settles about 9 nA away from it (its DC gain is not exactly zero), so a static shift read as ringing. The ringing is now half the peak-to-peak swing inside the 10 to 12 us window, against the first swing, and the shift is printed apart as `settled_shift_na`.

**Two zero-phase crossings at f0 code 0.** At code 0 (f0 near 26 kHz) the mirror lag turns the band-pass phase through zero again near 3.5 MHz, where the output is about 47 dB down, and the measurement refused the sweep. Only the pass band (within 6 dB of the peak) is now searched; a pytest case holds such a sweep.

**Headroom table cut short.** ngspice's `show` truncates instance names to 20 characters and lists capacitors with unreadable values, so the range bench could not name devices. The bench now walks the netlist hierarchy and prints VDS - Vdsat of every MOS by its full path.

## Changed design

Figures are schematic with the extracted CCCDBA core unless named otherwise, from `signoff sim signoff/dietune.toml BENCH --corner CORNER`, or from a block bench.

**THD past the limit when the f0 current is scaled down.** Halving the f0 current (the DAC's output divider from 4 to 8) with both capacitors halved gave 16.1 nA of noise at tt, but THD of 0.88% at tt and 1.06% at ss_hot; at 0.7 of the current, 16.6 nA and 1.00% at ss_hot (thd and noise benches in a scratch copy). The loop NMOS sits near weak inversion, where the class-AB terminal's third-order error grows with the square of signal over bias. The current was kept, and the noise was cut at the devices instead.

**Singular matrix at X1's empty n pin.** With X1's n loop removed, its n pin kept only a wire estimate, and the noise and ac benches stopped with "singular matrix: check node xdut.n1" (tt). A node with no DC path. No wire estimate is put on a port that holds no device, and the top level ties X1's n pin and its spare output to vmid.

**Idle loop paths of X2 still make noise.** X2's p terminal is open, but its eight p-path mirror devices carry the bias and put 1.7 to 1.8 nA each into z2 (26 nA^2 at tt), in the low-pass path, where flicker counts in full. An open terminal passes no feed or reference noise, but it cannot stop its own mirrors. Not fixed, because X2 and X3 are one cell. Narrowing the p path's turn stage to 5/2 and 6/1 cut its thermal part and raised its flicker (1.54 nA in X2.xzbottom_p at ss_hot, code 122).

**Loop mirrors held at gm/ID 9 to 10.** Every mirror whose diode stacks on a loop output device must keep VSG(58 uA) + Vdsat + 0.1 V within vdd/2 at 3.0 V, which fixes its W/L and so its gm at 10 uA. These devices (4 in X1, 8 in each CCCDBA) are the largest group left, 3.1 nA each in X1 at ss_hot, code 122.

**X1 out of headroom at Q code 31 and f0 code 511.** X1's loop runs at the CCCDBA's current density times r to hold the Q law, and r = 2 there. VGS_n (1.31 V) + VSG_p (1.30 V) at that density exceeds the 2.25 V that 3.0 V leaves for two saturated bias sources at ss_cold. The range bench reads -205 mV at ss_hot. Not fixed, and listed.

**X1's lag not brought down by removing its n loop.** With X1 at half the f0 current its mirror nodes are slower, because gm halves while the wiring, cascode drains and the loop output drain do not. Its output copies lag 44 mrad at 1 MHz at tt (41 to 48 mrad over the corners, cccda block bench). Removing the n loop and the buffer in front of X1 took out two poles, and the halved current put about as much back. The shape row is met through X0 and the summers.

**Buffer feed at 95 to 98 mV at code 511.** The CCCDBA buffer feeds keep 95 to 98 mV above Vdsat at f0 code 511 on the slow corners in the filter (range bench), against 0.1 V, because the z nodes sit a few mV above vmid there. The block bench gives 103 mV with z held at vmid. Unchanged from the first cut.

**Buffer noise rose with a larger diode ratio.** With the CCCDBA buffer's diodes, feed and sink at four times its output pair, the band-pass noise rose from 15.35 to 18.41 nA (split of the noise deck at ss_hot, code 121). The buffer's diodes sit on z, so the feed and sink currents flow through z and their noise is injected there at full weight, while only the part that reaches w falls with the ratio. A ratio of one is the optimum (15.37 nA at a half, 15.89 nA at a quarter), and the buffer keeps its sizes.

**Level-shifted diodes in X1 gave little and broke the top code.** X1's constrained diodes took their gates through a 150 kohm rppd carrying an eighth of the loop current, which let the diodes and copies go from gm/ID 9.5 to 5. The diodes fell from 19.0 to 14.2 nA^2, but the two shift sources, mirrored from gm/ID 14 and 15 references, added 3.9 nA^2, so X1 fell by only 2.8 nA^2. The shift grows with the current and reaches 1.09 V at 58 uA (Q code 31), which left xbottom_p at -336 mV at ss_hot (cccda block bench). Not built; the scaled middle stages and a quieter X1 bias were taken instead.

**Longer channels on the turn stages cost lag or headroom.** The CCCDBA's p-path turn diodes and z copies at twice L cut 2.8 nA^2 and raised the p-to-z lag at 1 MHz from 46.5 to 59.8 mrad (cccdba block bench, ss_hot). X1's turn diodes and output copies at twice L gave 61 mrad and -148 mV at 29 uA. Both were rejected.

**Shape error over 14% at ff_cold after the larger middle stages.** The larger first copies add 3.3 mrad to the CCCDBA's p-to-z path and 2.3 to 2.8 mrad to X1, and the all-pass error at the trimmed code went from 13.8 to 14.27% (ac, ff_cold). The series rppd went from l = 1.8 um to 2.0 um (about 300 ohm), which gives 12.93%.

The next entries were met on the third attempt on X1, which raised the damping floor at the low codes and balanced X1's damping terminal. "Filter deck" means a run of the sign-off decks outside signoff, through the same corner header.

**Low-pass THD held near 0.5% by third harmonic after the terminal was balanced.** With X1's output PMOS 8 times wider (192u/2u, diodes 8 times) the low-pass HD2 at ss_hot, code 87 fell from 0.60% to 0.10%, but THD only fell from 0.82% to 0.53%, because HD3 stayed at 0.52% (thd bench, harmonics of the bench's own record). Cause: the HD3 is made at z2, where X2's buffer and X3's p terminal carry the integrator current in series (38 mV each at 200 kHz), and the integrator passes it to z1. X1 does not make it. With X1 replaced by a linear resistor of the same value the low-pass HD3 was 0.53% (filter deck, ss_hot, code 87). A damping element with about 2% HD3 of the expanding kind would cancel half of it, but a class-AB loop near the CCCDBA's density gives 0.1 to 0.4% even at four times the width (loop deck). Fix: none in X1. THD stays at 0.52 to 0.55% at ss_hot, code 87, against the 0.5% aim.

**A balanced output PMOS at l 2u doubled X1's lag.** The 192u/2u PMOS put about 100 fF of drain and overlap capacitance on bottom_p, and X1's copies lagged 88 mrad at 1 MHz against 50 mrad on main (cccda block, ss_hot). Fix: the same balance at l 1u and half the width, which lags 60 mrad at that size and 46 to 58 mrad in the final loop.

**Q at f0 code 511 fell to 0.75 with a wide, sparse loop.** X1 at 30u/2u NMOS and 96u/1u PMOS needed only 3.6 uA for Q = 1 at the nominal code, so it ran at a lower density than the CCCDBA. Its R then kept falling as 1/I toward code 511 while the CCCDBA's fell as 1/sqrt(I), and range_q_high read 0.753 at ss_hot (limit 0.8). Fix: a smaller, denser loop (18u/2u NMOS, 38u/1u PMOS), which keeps the ratio R(5.8 I)/R(I) within 4% of the CCCDBA's. range_q_high is 0.84 to 0.86 on the slow corners.

**X1's turn cascode at -324 mV at f0 code 511, Q code 31.** The denser loop and the Q floor put 62 uA into X1 at that code, and the 10u/1u turn PMOS diode at 4 times that current took 2.05 V of VSG, leaving xbottomcasc_p 0.13 V of VDS (range bench, ss_hot; main -205 mV). Fix: the turn PMOS diode and the output PMOS copies widened (now 21u/1u at 6 times the current, copies 3.5u/1u), which leaves -132 mV at ss_hot and -94 mV at ss_cold.

**Band-pass noise up by 0.35 nA with Q centred at 1.00.** With the balanced loop centred for Q = 1.00 at tt (main 1.04), the noise at ss_hot, trimmed code rose from 13.90 to 14.28 nA. Only 6 nA^2 of it was X1. X2 and X3 rose by 4 nA^2 because Q at that code fell from 1.02 to 0.97, which widens the band-pass noise bandwidth (split of the noise bench's deck by generator). Fix: X1's first copies and turn stage at 6 times the loop current and its feed, sink, diodes and PMOS reference at 12 times, which give 13.80 nA (noise bench, ss_hot, code 122), for about 60 uA of supply.

**Wrong direction when re-centring with a smaller loop.** A loop scaled down at the same current was expected to need less current for Q = 1. It needs more, because R at a fixed density goes as 1/I, so a smaller loop has a higher R at the same current. The current at the nominal code is set by R and the loop's gm/ID together (I = 1/(R gm/ID)), and a loop near the CCCDBA's density therefore needs about half the f0 current whatever its size.

**Input copier gain of 0.990 and offset of +1.33 uA with 0.6 um PMOS copies.** The first cccda_input (30 uA, PMOS mirror 16u/0.6u uncascoded) read a gain of -0.990 at vmid, -0.985 at vmid + 0.5 V and an offset of +1.33 uA (cccda_input_block, tt). The PMOS copies sit at VSD = vdd/2 against 0.95 V on their diode, and a 0.6 um PMOS has gm/gds of about 200. Fixed by wide-swing cascodes on both halves, with the diode side cascoded too: gain 1.0005, offset -45 nA.

**Summer cascodes crushed at 30 uA peak input.** With the NMOS cascode gates on the ib stack (1.77 V at ss_cold) and 16u PMOS cascodes, the margins at +-30 uA were -44 mV (ss_cold) and -47 mV (ss_hot) in a summer deck. A class-AB branch runs from about 8 to 45 uA at that input, so one diode's VGS falls toward the threshold while the other mirror needs more VDS. Fixed by cascode gates from their own low-density diodes, wider cascodes, mirror devices at gm/ID 8 and the input loop at 25 uA. The smallest margin at +-30 uA is now 104 mV (ss_cold).

**Input copier noise of 5.5 nA at ibp.** X0 at 30 uA with mirrors at gm/ID 6 gave 5.5 nA in the band-pass at ff_cold, each of the four mirror devices in the copy to n3 giving 2.6 to 2.9 nA (channel noise, NMOS flicker at L = 1 um and induced gate noise). X0 went to 20 uA with its mirrors near gm/ID 4.5 and L of 0.6 um (PMOS) and 1.5 um (NMOS): 3.5 to 3.8 nA, for R_n0 of 1.5 kohm and about 0.6 points of shape error.

**Input copier cascodes at 92 mV with the output at vmid - 0.5 V (ss_cold).** The cascode gate on the ib stack sits at two NMOS VGS, which left the copy's cascode too little VDS at an output of 1.0 V. Fixed by a gate diode of its own (0.5u/4u at 5 uA).

**Wider X0 loop devices do not lower the source lag.** Doubling them lowered R_n0 from 1.5 to 1.25 kohm, but their drain capacitance on the mirror nodes added 1.4 mrad, and the shape error moved from 15.6 to 15.7% at ff_cold. The loop devices were kept at 48u/0.6u and 36u/0.4u.

**Filter runs with X0 at the wrong bias.** X0 was redesigned for an ib of 10 uA while the bias distributor still gave 15 uA, so four rounds of filter runs ran X0 at 30 uA and read 0.8 points of shape error too good. The block bench, with its own ib, was right. Caught when the corner runs gave 14.1% at tt against 13.2%; the bias output went to 22 fingers (10 uA) and the candidates were run again.

## Layout

Figures from `signoff run signoff/cccdba.toml --only drc,lvs`.

**DRC TGO.a in 9 places.** The ThickGateOx rectangle ended 0.2 um beyond the substrate tie strips, under the 0.27 um that the rule asks over Activ. ThickGateOx is now drawn 1 um beyond every other shape.

**DRC LU.a in the feed mirror rows.** The 81 um wells of the reference and feeds had n-well ties at their ends only, so their middle lay about 40 um from a tie (limit 20 um). A PMOS group longer than 30 um now gets tie columns inside its well, at finger boundaries placed symmetrically about its centre.

**LVS refused the schematic.** The 30 wire estimates (cparasitic) of the CCCDBA netlist count as ideal elements that no layout holds. They were dropped from that netlist, because every filter bench now simulates the extraction of the drawn core.

**Crossings record running mismatch samples.** The crossings target ran the trim bench with signoff's default sample count, so the trim row's mismatch samples were drawn at every crossing corner too (eight trims a corner), which tripled its time. The target now passes `--samples 0` to the filter benches; the mismatch record is its own target.

**Records blind to deck benches with a post.** The records read figures from run.log and command.log only, so a deck bench whose figures come from its post (drift, tran) failed with "the run printed no figure". post.log is now read too.

## Headroom at the top codes

**The range bench read the dummies of the extracted core.** `headroom_mv` took the smallest VDS - Vdsat over every MOS of the filter, and since the CCCDBA was drawn, the 40 dummy fingers of each extracted instance (drain, gate and source on one net) were among them, each reading -Vdsat. With X1 at +109 mV the figure still read -92.1 mV (ss_cold) and -115.7 mV (ss_hot) from x2.x101. Before the third attempt the dummies sat just above X1's own figure, so the earlier records read X1 (range bench, ss_cold and ss_hot, schematic with the extracted core). Fix: the device list leaves out devices whose drain, gate and source share one net.

**X1's turn cascode out of room with the compressed bias.** Its gate stays on the uncompressed ib, so the wide cascode took the VDS that the lower loop current freed; narrowed to 12u/1u, with the output cascodes at 2u/1u so that the turn diode and its copies share one VDS. Narrowing the turn cascode alone raised X1's gain by 4% at 27 uA. A narrower turn PMOS saved 0.4 mrad but drove its cascode to -103 mV, and a higher loop current took the loop NMOS to 41 to 77 mV; both were dropped. The lower loop current first cost 7 mrad of lag and 14.06% of shape error at ff_cold, which the bottom mirror at l = 1.5 um took back (at l = 1 um it lost 5% of gain). Low-pass THD at ss_hot, code 87 rose from 0.54 to 0.64%; its cause is not isolated (cccda_block and filter benches, schematic with the extracted core).

## Attempts at the THD stretch goal

Figures are from the schematic of every cell unless the extracted core is named; the attempts are recorded one by one in the attempt records. "Quick look" means the thd deck run by hand at one code outside signoff, with C1 and C2 reset to the unchanged design's f0 and Q.

**Second harmonic of 1.9% with X2's buffer alone at twice the current.** HD3 at ss_hot, code 87 fell from 0.52 to 0.39% but HD2 rose from 0.10 to 1.86% (thd bench, ss_hot, schematic; quick look for the split). The low-pass current leaves w1 through the buffer's NMOS half and enters X3's p terminal through its PMOS half, so the two loops' second-order errors cancel only while the loops are alike. The third attempt moved both together.

**Tuning range lost with a series rppd in the z2 path.** 4 kohm between X2's w1 and X3's p gave 0.37% but f0 at code 511 of 1679 kHz and Q there of 0.705 at ss_hot (thd and range benches, extracted core), because the resistor does not fall with the f0 current. Dropped. Buffer degeneration of 2 kohm a device moved HD3 only from 0.52 to 0.49% and raised HD2 to 0.48% (quick look). Dropped.

**Band-pass noise of 15.04 nA in the first sizing of the third attempt.** z copies at three quarters of the turn stage passed the middle of the chain with 2.25 times its noise power, and X2's idle p path put it on z2 (noise bench at ss_hot, code 120, and the noise_paths bench of the budget set, schematic). Copies at a third of a turn stage at three times the loop current gave 14.52 nA. The supply rose by 164 uA at tt, because X2's idle p path and X3's idle w1 pair carry the extra current too; the attempt was not adopted for that.

## Datasheet curves

**Band-pass peak gain outside +-1 dB at the top codes.** The peak gain falls with the f0 code at every corner, from +0.60 to +0.95 dB at code 0 to -0.85 to -1.45 dB at code 511, and crosses -1 dB from about code 330 (ss_cold), 375 (ss_hot) and 470 (tt), while Q falls from 1.16 to 0.84 to 0.90 (codes bench of `make curves`, extracted core; the model's code sweep agrees). The cause was not traced by a run. The likely one is the balance of the series rppd's lead, which grows in proportion to f0, against the mirrors' lag, which shrinks as their bias rises, so that the lead wins toward code 511 and the lag toward code 0. After X1's third headroom attempt the same bench reads -0.90 to -1.60 dB at code 511, crossing -1 dB from about code 310 (ss_cold). The bp_gain row judges the trimmed code only, where it holds. Not fixed; the datasheet gives the curve. Function attempt 5 added lead (series rppd at 358 ohm), which lowers Q at code 511 to 0.93 to 0.98 (range bench, four corners) and so lowers the top codes' peak gain further; the codes bench was not re-run on it.

**f0 read against the source current moves with the source capacitance.** A 10 pF source beside the 100 kohm reads f0 3.8% low at the code trimmed with 1 pF, because X0's input resistance of 1.49 kohm and the source capacitance form a divider that lags 0.09 rad at 1 MHz. Against the current that reaches the pin, f0 stays at 1002.3 kHz (impedance bench of `make curves`, tt). Not fixed; the trim must be run with the application's own source, which the datasheet states.

**Retune settling read as the whole window.** After X1's loop bias was compressed, the retune bench read 19.9 to 20 us of settling, the whole time between the code steps, where it had read 1.1 us. The output had settled within 2 to 4 us, but the bench compared it with a fitted sine, and the harmonics of the steady output (1.8% of the band-pass tone, 1.1% of the low-pass, 1 MHz at 5 uA) lay above the 1% tolerance everywhere (retune bench of `make curves`, tt). Fix: the steady state is the last period before the next step, repeated, so the harmonics of a steady output no longer count; the same record then reads 0.87 to 1.0 us.

## Model

The block figures below come from block checks run while the model was fitted: the fit's own decks run once on the transistor cell and once on the module in its place, at tt and ss_hot, on the netlist with the extracted CCCDBA core. Those checks are not a target of the project; the model bench's comparison of the whole filter is.

**The plain law misses the terminal resistance.** One EKV pair a terminal (a specific current and a slope for each half) left the CCCDBA's R off by -2.7 to +2.0% over 0.11 to 58 uA at tt, with errors that change sign three times, and a fitted series resistance came out negative. X1's R missed by -3.3 to +3.5% from 0.01 to 62 uA. The loop's rest current and the halves' effective slopes drift with the inversion level, and X1's loop runs at 1.04 to 0.95 of its ib. Fix: a gain from the bias pin to the rest current with a log drift, a drift of the slopes with the log of the bias, and separate halves, with log R weighted above the sweeps. R then holds within 0.36% (tt) and 0.55% (ss_hot) in the CCCDBA, and within 0.47% and 0.64% from 1 to 27 uA in X1. The worst large-signal sweep error of the CCCDBA rose from 1.3 to 4.4% of 20 uA in exchange.

**One copy gain per bias missed X1's gain by 2.3%.** X1's copy gain runs from 1.032 at 0.01 uA to 0.986 at 62 uA, and differs between its N and P halves (about 1.01 and 0.985), so it follows each half's current. Fix: a gain with a log drift for each half, within 0.26% (tt) and 0.55% (ss_hot) from 1 to 27 uA.

**Terminal fits that ran to their bounds or swapped the halves.** X1's first fit compared an absolute terminal voltage with a law relative to vmid and ran its offset 1.65 V off; the deck now records v(p, vmid). Only the asymmetry of the sweeps tells the N and P halves apart, so the fit has two minima; three starts are made and the best end kept. At ss_hot the biases above 31 uA, where X1 runs out of headroom (R stays near 2160 ohm), pulled the fit to its bounds; they now weigh 0.1, and the module stays 5 to 23% off from 40 to 62 uA at ss_hot. The filter uses X1 at 27 uA or less at the nominal Q code.

**Lags below 1 uA.** The copies of the CCCDBA at 0.11 uA and of X1 below 0.6 uA show a second pole at 1 MHz (0.27 to 2.5 rad of lag), which a first-order lag does not carry; the phase there is 27 to 330 mrad off. f0 at those currents is 25 kHz or less, where the lag fits within 3%. A power law of X1's lag in the bias missed by 10 to 22 mrad from 0.6 to 1 uA; the time constant now follows a conductance of the law's shape.

**The buffer gain read away from rest.** The CCCDBA's z-to-w1 gain was first taken with w1 held at vmid, about 2 mV from the buffer's rest, where its conductance differs, and the transfer missed by 1.05% at 27 uA. It is now divided by the law's conductance at the held point (0.44% at tt, 0.93% at ss_hot).

**`root` is reserved in OpenVAF.** A variable named root stopped the compile ("$root is only allowed as a prefix"). Renamed.

**Model f0 2% high with the bias law.** With the CCCDBA and the bias distributor modelled, and the rest on transistors, the model's f0 read 2.0 to 2.4% above the transistors' at tt. The bias law alone gave +2.08%. Cause: the bench's 10 Mohm from vdd into iref leaks (vdd - V(iref))/10 Mohm, about 0.2 uA into the transistor cell's diode at about 1.4 V; the bias fit took the source's 10 uA as the reference and so folded the leak into the gains, while the model's iref pin sat near 0.1 V and drew 0.32 uA more. Fix: the model holds iref at the level that the fit reads on the cell, and the fit divides by the reference that reaches the cell. The bias law alone then reads +0.07%, and the whole model 0.19% at tt (model bench).

**The f0 law of the bias distributor, not its bits.** Weights read one bit at a time added up to codes 40 to 511 within 0.7% only, because the gain of the DAC's output mirror falls from 1.039 at code 0 to 1.012 at code 511. The law is now a gain that is quadratic in ln(code + 1), within 0.12% over 13 codes.

**Model transients stalled at their first step.** The THD record's transients of the model filter at 50 kHz failed with "timestep too small" at t = 0 (ff_cold, 1 uA) or crawled through bursts of picosecond steps near each peak of the input (tt and ss_hot, 90,000 points for 40 us), while 10 uA at 200 kHz ran. With the transistor summers in place of the model's, the same deck ran. Cause: the fit read no input capacitance for the summer (the loop's inductive phase at 1 MHz), so its input node was purely algebraic behind a steep exponential law. Fix: the input capacitance of the CCCDA, input copier and summer models has a floor of 50 fF, which gives 75 ps against 1.5 kohm; the failing deck then ran in 1,011 points. After X1's third headroom attempt the 1 uA, 50 kHz records at tt, ss_cold and ss_hot still took bursts of steps below the ten digits that ngspice prints, which read as repeated times, and the record stopped on them. The transient reader now keeps the first of rows printed at the same time.

## Open misses and their attempts

Each attempt has a record of its own in doc/attempts (the change, the run, the figure). Attempts 1 to 3 of each row were made on the first cut, and attempt 4 is the first of the changed design.

| row | attempt | change | worst figure |
|---|---|---|---|
| noise | 1 | first cut | 18.9 nA at tt |
| noise | 2 | CCCDBA reference at full ib, PMOS mirrors at L = 1 um | 17.8 nA at ff_cold |
| noise | 3 | X1 drawn like the CCCDBA | 19.2 nA at ff_cold |
| noise | 4 | changed design: X1 on z1 without its n loop, CCCDBA reference at 4 ib, X0 without its p loop | 15.39 nA at ss_hot, trimmed code 121 |
| noise | 5 | middle stages of X1 (four times) and of the CCCDBA's p path (twice) scaled up, X1's bias at eight times its output pair, rppd at about 300 ohm | 13.90 nA at ss_hot, trimmed code 122, met |
| function | 1 to 3 | first cut and its mirror reworks | 30.0%, 27.9%, 25.1% |
| function | 4 | changed design, faster X0 and summers | 13.8% at ff_cold, met |
| thd_stretch (stretch) | 1 | a 4 kohm rppd between X2's buffer and X3's p terminal, C2 at 14.2 pF | 0.366% at ss_hot; range_high and range_q_high missed |
| thd_stretch (stretch) | 2 | X2's buffer output pair at twice the current, C2 at 29.4 pF | 1.91% at ss_hot (HD2 rose to 1.86%) |
| thd_stretch (stretch) | 3 | X3's p terminal and X2's buffer both at 1.5 times the f0 current, C2 at 33.0 pF | 0.281% at ff_cold on the schematic, met; not adopted |
| x1_headroom (aim) | 1 | X1's turn stage and outputs at gm/ID 6 to 7 | -205 mV at ss_hot |
| x1_headroom (aim) | 2 | damping floor (62 uA in X1 at the top codes), wider turn PMOS diode and output copies | -132 mV at ss_hot, -94 mV at ss_cold |
| x1_headroom (aim) | 3 | X1's loop bias compressed by rppd under its reference copies (30 of 62 uA at the top code), loop NMOS doubled | X1 +109 mV at ss_hot; filter +96 mV at ss_hot in X2's buffer feed; adopted |
| autotune_f0_mismatch | 1 | first cut of the loop; master a third instance of the drawn CCCDBA | 3.09% at tt, sample 2 of 8 |
| autotune_f0_mismatch | 2 | master of two CCCDBA cores summed on C_m, with twice the f0 current and probe | 0.09 to 1.12% over the 8 samples, met; not adopted (about 210 uA more, past the manual mode's 1.5 mA while the master stays powered there) |
| autotune_f0_mismatch | 3 | the CCCDBA's z-path mirror families at twice W and twice L, schematic only | spread 0.94% against 1.61% without it (schematic, same draws); 3.93% worst, the schematic reading high throughout; not adopted (needs the core redrawn) |
| autotune_f0_mismatch | 4 | attempt 2 with the cores' f0 current switched off in manual mode, the support's source, cascode and memory for twice the current | 0.13 to 1.62% over the 8 samples, met; not adopted (no operating point at ss_cold in manual mode) |
| autotune_f0 | 1 | first cut of the loop | no lock at ss_hot in 60 us; 0.17 to 0.71% at the other corners |
| autotune_stability | 1 | first cut of the loop | no lock at ss_hot; span 0 to 1 at the other corners |
| autotune_f0 | 2 | the logic's clock as a digital line in the loop bench | 0.19 to 0.71% at tt, ss_cold and ss_hot; ff_cold voided by the co-simulation check (3 ns against 2 ns) |
| autotune_stability | 2 | the same | span 0 at tt, ss_cold and ss_hot; ff_cold voided |
| function | 5 | the integrators' series rppd from l = 2.0 to 2.5 um (293 to 358 ohm), for the redrawn core's lag | 11.81% at ff_cold, met |
| autotune_f0 | 3 | the lock deck at the analog step tolerance (xtrtol 7) | 0.19 to 0.76% at the four corners, no time reversal; met |
| autotune_stability | 3 | the same | span 0 at the four corners; met |

The noise and function rows are met by the changed design, and every row of the specification that is built is met in `signoff run signoff/dietune.toml` on the schematic with the extracted CCCDBA core. The headroom aim of +100 mV at f0 code 511 and Q code 31 is met by X1 after its third attempt (+109 mV), and the filter misses it by 4 mV at ss_hot in X2's buffer feed (+96.1 mV), which stays in the pending list as x1_headroom. The third attempt at the THD stretch goal, made on the design before X1's third attempt, meets it on the schematic (0.18 to 0.28% at the four corners), but it was not adopted: it adds 164 uA of supply at tt, past the 1.2 mA aim of the changed design, takes the noise margin at ss_hot from 1.2 to 0.5 nA, and its layout was neither checked nor extracted. thd_stretch therefore stays a printed stretch miss, 0.38 to 0.64% in the adopted design.

## Loop logic

**A swapped probe locked as usual.** A pair rule that held the code on any pair of disagreeing readings gave the same code and the same lock with the probe's polarity reversed, so the fault was invisible to every check. The lock window now counts only consistent pairs (c - 1/2 reads raise and c + 1/2 reads lower), so a reversed probe never asserts locked (Icarus bench, 26 failed checks with the fault applied).

**42,949 unknown cycles read in a clean run.** Icarus 13 evaluates `$isunknown` on a concatenation as true inside an `if` for known values. The bench tests the reduction XOR of the outputs against 1'bx instead.

**A case that stopped the comparator while locked waited two frames.** A move needs two agreeing readings after the change, which can take three frames. The case now waits four.

**Unconstrained endpoint in timing.** The asynchronous inputs had no input delay, so the first stage of the clock_ok synchroniser stayed unconstrained. The SDC sets a zero input delay under their 10 ns bound.

## Layout of the redrawn core

**Dummies with their gates off were refused by LVS.** A dummy with its source and drain on a signal net and its gate on vss or the well's supply is counted as a device that the schematic lacks. Each dummy now ties its gate, source and drain to the net of the diffusion it abuts, so it never conducts and the LVS drops it as shorted.

**The first arrangement raised the p-to-z error to 5.90% at tt.** It put dummies on p, n and the mirror drains, whose capacitance slows the loops (about +0.09 points per 20 fF on top_p and +0.04 on p). Each finger's orientation is now chosen for the fewest islands and then the cheapest dummy nets, which gives 5.35% (`signoff run signoff/cccdba.toml`, extracted core, limit 12%).

**Row 2 grew to 324 um.** The seven islands of the bias cascode group each needed two dummies. The group was split in two and two groups moved to other rows.

## Self-calibrating loop

**The loop's first transient found no operating point.** With the logic's outputs at 0 before its first evaluation, reset_m was low at the operating point, so the master's memory gate and the comparator's sampling nodes hung on capacitors alone and the matrix was singular at the memory device. The master's phases now pass a nand with the run line in the vdd domain, so the master sits in reset whenever the loop is idle, and the tune bench starts with tune low and raises it after 0.1 us, as a receiver does.

**KLU called a recovered operating point singular.** With KLU, the first Newton step of the whole IP stops on the internal source node of the eight-device half-LSB stack in the bias distributor, and dynamic gmin stepping then completes; the default solver reaches the same point without the warning but takes 55 s instead of 30 s. The benches' log check voided every such run. A singular matrix now voids a run only when no stepping completes after it (tests in tests/test_sim.py).

**The master's loop gain could not be read.** Its amplifier sensed z on the same node that the cascode drives, so no source could break the loop. The master now has a sense line, zs, tied to z at the CCCDBA's pin, and its block bench injects the test voltage there.

**The logic's image was not loaded from a folder with a capital in its path.** ngspice lowercases the netlist, quoted strings too, so a d_cosim model line that named /work/.../prof/D/tune_logic.vvp opened .../prof/d/tune_logic.vvp. Icarus printed "Unable to open input file", ngspice went on with no more than a warning of mismatched port counts, and the logic's outputs stayed at 0 for the whole run. The model line now names the image by its file name alone, which ngspice opens from the run folder where it starts, and a log with either message voids the run (tests in tests/test_logic.py and tests/test_sim.py).

**The tune bench took 39 to 55 minutes of CPU for the lock alone at tt.** The four events of each frame (the master's phases, the strobe, and the code and probe at the frame's end) each took 200 to 400 time steps of 2 to 60 ps, about 1,480 points a frame, because the step control held the charge of every small node of the level shifters, the phase gates and the comparator's latch to its floor of 10 fC (chgtol). Runs of the first 2 us of the lock deck at tt gave 3,419 points at the default, 1,736 with the relative tolerance at 1e-3, 995 with the charge floor at 1 pC, and no change with trtol at 20. The lock deck now sets the floor at 100 fC. A floor of 1 pC ran the whole lock at tt in 20,493 points and 21 minutes of CPU with three other runs on the machine, against 56,803 points and 55 minutes, with the same nine search codes and the same lock time (18.44 us), but its step failed at ff_cold at 2.44 us ("timestep too small"), where the floor of 100 fC runs on. ngspice integrates charge, so what a switch leaves on a node is kept whatever the step; the master's output at the end of the first integration at tt agrees within 6 uV (0.001% of the 0.5 V full scale) between the floors of 10 and 100 fC. XSPICE sets trtol to 1 whenever the deck holds a digital device, so `.options trtol` did not relax the step; the control variable xtrtol does, and the lock deck now sets it to 7 (see Sign-off run time).

**The code moved after lock at tt.** With the charge floor at 10 fC the loop locked at code 90 and moved to 91, 90 and 91 again in the 20 us after lock (span 1, so autotune_stability holds); with the floor at 1 pC it held 91 from the search's last step. The two runs read the master differently at code 90.5, so its balance at tt lies within the step control's error of that half code. The probe gives a dead band of one code by design, so a balance that falls on a half code can still move the code by one, rarely; the search's rounding puts f0 within half a code either way.

**An operating point with vddd at 0 found no solution.** The hysteresis of the supply detectors and the idle DAC units left gmin and source stepping without a solution ("Transient op failed, timestep too small" on vmid). The tune bench now reaches that state as a receiver does: vdd ramps up in 1 us with tune high and vddd held at 0, and the DAC's lines are read at 2 us.

**The loop never locked at ss_hot: the bench's clock was late by up to a time step.** At ss_hot the search ended at code 128 and tracking wandered between 126 and 128, a move every 2 to 5 us, for the whole 60 us of the lock run, and at ff_cold it wandered between 67 and 68 and locked at 37.4 us (tune bench at the four corners). A run of the ss_hot lock deck that saved the master's phases showed the integration window at 498.0 ns in some frames and 503.0 ns in others. The clock was an analog source that reached the logic through the input bridge, which passes a crossing at the first time step after it, and the steps between edges reach the 5 ns step limit, so the logic's edges came late by 0 to 5 ns. A 1% longer window reads the master 1% slower, about two codes at ss_hot, far more than the half-LSB probe can separate. Fix: in the loop fixture the clock is a digital line read from a file of edge times (d_source), so the logic's edges fall exactly on the clock; the window then reads 500.06 ns in every frame of the first 4.2 us of the same deck, which took 2,944 points against 2,933 before. This was attempt 2 at autotune_f0 and autotune_stability.

**The supply in tune mode is 1422 uA at tt.** The master with its support draws about 270 uA (a full CCCDBA core of 196 uA, the amplifier, the string and the followers), the comparator 23 uA and the detectors and level shifters a few uA, against the 200 uA that the plan gave the loop, so tune mode misses its 1.3 mA aim (tune bench). The master and comparator also stay powered in manual mode.

**The shape error reached 15.02% at ff_cold after the core was redrawn.** The sign-off run on a clean clone read 15.02% at ff_cold at the trimmed code 68 against the 15% limit, where the first release read 12.9% at its trimmed code 66; the untrimmed f0 at ff_cold fell from 1188 to 1166 kHz and Q at the trimmed code rose from 1.044 to 1.055. The trim bench at tt, on the schematic with the extracted core, reads f0 at code 87 as 991.96 kHz on the first release's netlist (trimmed code 88), and 974.39 kHz both on the redrawn core without the loop and on the present top level with the loop (trimmed code 91), so the 1.8% fall comes from the redrawn core, not from the loop: its dummies now carry the outer nets of their islands, and their capacitance lies on the CCCDBA's internal nodes. Its figure at ff_cold is set by the all-pass output, +1.2 dB at 1.26 MHz from the band-pass's upper side (ac bench, ff_cold). Fix (attempt 5): the rppd in series with C1 and C2 went from l = 2.0 to 2.5 um (293 to 358 ohm at tt), whose lead of 0.049 rad at 1 MHz takes back the lag; the ac bench reads 9.56 to 11.81% over the four corners, with Q at the trimmed code 1.014 to 1.043 (`signoff sim signoff/dietune.toml ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0`).

**The loop bench's co-simulation check voided ff_cold.** With the digital clock, the ff_cold run printed one "time reversal" of 3.0 ns, which the bench's bound of 2 ns rejects, although its lock record shows a lock at 18.4 us and code 67 held. The bound is kept. The reversals fell at the end of the step that reached a clock edge, where the circuit then rejected that step. With the lock deck at trtol 7 (attempt 3), no reversal is printed at any corner, and the ff_cold run locks at 18.44 us with code 67 held and f0 0.76% from 1.0 MHz (tune bench, ff_cold).

**The headroom figure read the missing-clock detector.** The range bench's smallest VDS - Vdsat at f0 code 511 and Q code 31 read -1605 to -2081 mV in the sign-off run on a clean clone, all in the missing-clock detector's timing device (xclock.xtimeain), which sits at the top beside the clock pin and so escaped the rule that leaves out the loop's devices under xloop. That device is meant to sit out of saturation with the clock stopped. The figure now leaves out xclock as well (test in tests/test_benches.py).

**The model bench ran out of time at ss_hot.** In the same run, with twelve simulations on the 8-core machine, the model bench at ss_hot had not finished after its 30 minutes, so model_f0 had no value there; at tt it read 0.14%. The loop's cells, which the model keeps as transistors, make every filter deck of the fit heavier. The bench now has 60 minutes.

**The two-core master read up to 7.7 LSB off after a large code step.** In attempt 4 at autotune_f0_mismatch, the master's block bench read the first frame after a step from code 256 to 128 5.8 LSB low at tt and 7.7 LSB low at ss_hot, against 0.07 and 0.11 LSB with one core, and the tune bench at ss_hot locked at code 130 (2.12%) against 127 (0.67%) (`signoff sim signoff/dietune.toml tune --corner tt,ss_hot`, schematic with the extracted core). Cause: the support's source into z gave 12 uA, about the two cores' z current at the balance, so at the search's first codes the cascode to C_m nearly turned off and the amplifier's loop slowed (unity gain in reset 6.1 against 9.7 MHz at tt). Fix: the source at 24 uA and the cascode and memory at twice their width; the first frame after 256 to 128 then read 0.58 LSB low at tt and 0.51 at ss_hot (`signoff sim signoff/dietune.toml tune_master_block --schematic --corner tt,ss_hot`), and the tune bench of the sign-off run of commit 6042602 on a clean clone locked at code 127 at ss_hot (0.69%).

**The balance bench stopped where two codes hold.** With the two-core master, one sample read its ramp at 92 + 1/2 above the threshold and at 93 - 1/2 below it, because that sample's DAC step from 92 to 93 is smaller than its probe, and the bench stopped ("codes [92, 93] would all hold"). A loop there keeps whichever code it reaches and does not toggle. Fix, in attempt 4: the bench judged the worse of the two codes; it went back with the one-core master, whose eight samples each hold one code (tune_balance, tt). The one-core bench still stops on such a sample, so the row would then read no value and fail, not pass.

**The two-core master's unbiased cores stopped the operating point at ss_cold.** In attempt 4 the cores' f0 current was switched off in manual mode. In the sign-off run of commit 6042602 on a clean clone every operating point of the whole IP at ss_cold then failed gmin and source stepping and the transient operating point, with a singular matrix at the master's phase gate: the ac decks found it only in the rerun with the 1 Tohm shunt, the noise bench ran out of its 40 minutes, and the startup and drift transients found none. The master went back to one core, which stays biased in manual mode.

**The planted model fault found no operating point at ss_cold.** In the sign-off run on a clean clone after the integrators' longer series rppd, the fault check of model_f0 (the f0 output that feeds X3 drawn with 12 fingers in place of 16) voided its model bench at ss_cold: the ac deck at code 121 failed dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point in turn ("Transient op failed, timestep too small"), so the row read no value there and the check could not call the fault caught. The same deck with `.options rshunt=1e12` found its operating point by dynamic gmin stepping in 39 s; on the product's netlist at tt the shunt neither helps nor slows the operating point (35 s either way, ac deck at code 121). Fix: a deck whose operating point fails in every stepping runs once more with the 1 Tohm shunt from every node, which carries at most 3.6 pA, and its log says so; a deck that fails again fails (tests in tests/test_sim.py). The faulted model bench at ss_cold then reads 11.48% against the 2% limit, so the fault is caught there (`signoff sim signoff/dietune.toml model --corner ss_cold` on a copy with the fault's patch).

## Sign-off run time

**The sign-off run on a clean clone did not end within CI's two hours.** The loop's cells sit in every deck of the whole IP, and its benches were long. Runs of single benches at tt, one ngspice run a bench and eight runs on the 8-core machine (`signoff sim signoff/dietune.toml BENCH --corner tt --samples 0`), read 221 s of CPU for ac, 225 s for trim, 366 s for noise, 393 s for range, 518 s for thd, 527 s for step, 615 s for tran, 689 s for model, 306 s for dac and 485 s for tune_balance a sample, and the tune bench took 45 minutes a corner. Each operating point of the whole IP takes 1,505 Newton iterations of dynamic gmin stepping at about 19 ms each, where the first release's took 880 at about 10 ms (op of the ac deck at tt, at code 92 on the present netlist and at code 87 on the first release's); a deck's parsing adds 11 s. With the rows' order, the tune bench's four corners start last, so they set the run's end. Changes:

- The lock deck sets trtol back to 7 (`set xtrtol=7`), the value of every analog deck of the project, which XSPICE lowers to 1 in any deck with a digital device. The lock at tt then took 17,787 points and 1,322 s of CPU, with the same nine search codes, the lock at 18.44 us and code 91 held, and no time reversal of the logic (one of 0.37 ns before); the whole tune bench took 1,983 s at tt with eight to ten runs on the machine (tune bench, tt).
- tune_balance steps at most 2 ns between the controls' breakpoints in place of 0.5 ns: 182 s a sample against 485 s at tt, with the same balance code and f0 error at each of the eight samples (0.20 to 3.09%; tune_balance bench, tt, eight samples). The lock deck's 5 ns ran the nominal deck in 126 s, each reading within 0.06 mV of the 0.5 ns run (a half code moves the ramp by 3.9 mV), but a code change at a frame's start stopped the step ("timestep too small") on a DAC node at sample 6 with a print step of 1 ns and at sample 5 with 0.5 ns; with the lock deck's charge floor of 100 fC as well it failed on the nominal deck. A limit of 1 ns also ran all eight samples, in 249 s a sample.
- The dac bench takes all 512 codes in one dc sweep of a code source, each code line a B source of its bit, so every code starts from the last one; 182 of the 512 points still fall back to gmin stepping. It took 145 s against 306 s at tt, with no fall and the smallest step at 1.0043 LSB against 1.0039 LSB, and the planted bit-7 fault still reads 2 falls (dac bench, tt).
- The model bench no longer runs the low-pass THD pair of the model and the transistors; the THD record compares them before it chooses its netlist, and the row judges f0 alone.

Options that did not shorten the operating point, each tried on the ac deck at code 92 at tt: the default solver (1,682 iterations); rshunt at 1e12 (1,543); noopiter, gminsteps=1, srcsteps=1 or itl1=400 (1,502 to 1,505); gmin at 1e-10 or 1e-9 (1,493 and 1,484); gminfactor 3 or 100 (1,844 and 1,342); itl2 from 10 to 200 (954 to 2,842, with no order); gminsteps=0 or spice3 gmin stepping (no solution); nodesets from the solution at another code (1,597, the stepping starts all the same). The bias distributor alone needs gmin stepping at every code, and its half-LSB probe stack nearly doubles the iterations there (797 against 470).

After these changes `.ci/run` on a clean clone with an empty HOME passed in 5762 s (96 minutes) and 511 CPU-minutes on the 8-core machine, with SIGNOFF PASS for cccdba and SIGNOFF OPEN for dietune, whose two failing rows (function and autotune_f0_mismatch) stand in the pending list: the sign-off rows took 3951 s, of which the tune bench's four corners, submitted last in the rows' order, took their last 30 to 31 minutes, and the planted faults 1779 s, most of it the model bench's rerun at four corners. The 30-minute aim stays in the pending list as ci_time.
