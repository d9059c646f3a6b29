Design review
=============

The architecture was reviewed once before design work, from the requirements and the architecture alone. The cases were worked by hand, so every number in the failing case is an estimate. The table gives each finding with the fix carried into the architecture, the test or run that covers it and its state after the first transistor cut. Figures in the state column are schematic figures from ``signoff run signoff/dietune.toml`` (as ``make test`` runs it) at the typical corner unless a corner is named, and block figures from ``make blocks``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - 1
     - X3 copies built with the sense of z3 give ilp = -I_LP, a 200% complex error, and a high-pass of 2.0 at f0/4 where 0.064 is ideal. ``function_tt`` cannot see it, because abs(HP(f0)) is 1 either way.
     - high
     - both X3 copies are inverted and deliver -I_p3
     - ``ac`` post checks the sign of every output and judges the complex shape; pytest case with a sign-flipped low-pass (shape error above 150%)
     - built; no sign error in ``ac``; pytest case passes
   * - 2
     - I_BP = -V1/R_p1 is -1 at f0, so the band-pass phase never crosses zero and the trim finds nothing or a phase wrap.
     - high
     - ibp is an X1 copy (+I_d), and the sums become HP = I_in - I_BP - I_LP, BS = I_in - I_BP, AP = I_in - 2 I_BP
     - ``trim`` at every corner; pytest case where an inverted band-pass is rejected
     - built; trim finds the crossing at tt; pytest case passes
   * - 3
     - A class-AB follower at the f0 current has R_w about equal to the terminal it drives. Without it the Q law is wrong (4 and 0.71 at the Q code ends instead of 2.5 and 0.85) and a model gives f0 twice the transistors'.
     - high
     - every terminal is counted with its driving buffer, Q = (r^-1/2 + 1)/2, and the model fits R_w(I)
     - CCCDBA block bench printing R_p and R_w against bias; Q code sweep in the datasheet; ``model_f0``
     - block bench: R_w is 0.35% below R_p at 10 uA and 0.7% at 58 uA; Q code sweep and model pending
   * - 4
     - At 10 uA and gm/ID 10, R + R_w is about 10 kohm, so 20 pF puts f0 near 0.8 MHz.
     - high
     - C set from the tables so that f0 is 1.0 MHz at the nominal code
     - ``trim`` prints f0 at the nominal code
     - R + R_w came out at 6.5 kohm (loop NMOS at gm/ID 17 for headroom), so C is 22.7 pF; f0 is 995 kHz at code 87
   * - 5
     - Noise at z2 and in X1 reaches ibp through a low-pass and a notch, not the band-pass; unused terminals tied to vmid add whole loops; flicker corner near 0.8 MHz at L = 1 um. Total 19 nA at L = 1 um and 15.4 nA at L = 2 um.
     - high
     - unused terminals open, L of at least 2 um in X1, X2 and the z mirrors, budget split by path (12.3 nA)
     - ``noise`` at every corner
     - 18.5 nA at tt and 19.2 nA at ff_cold against 15 nA; X1's flat path carries 12.5 nA; pending after three attempts
   * - 6
     - NMOS loop devices with their sources at vmid gain about 0.32 V of threshold; the PMOS half at ss_hot and code 511 needs 1.65 V against 1.5 V, so f0 stalls near 1.5 MHz; X1 carries 116 uA.
     - high
     - PMOS wells tied to their sources, NMOS tables at VSB = 1.5 V, headroom checked at 58 and 116 uA
     - ``range`` prints ``headroom_mv``; ``range_high`` at ss_hot; crossings run
     - CCCDBA and X1 keep 0.103 V at 58 uA on both slow corners at their block benches, and X3's buffer feed keeps 98 mV in the filter at ss_hot, code 511, Q code 15; at code 511 and Q code 31 (116 uA in X1) ``headroom_mv`` is +94 mV at tt and -94 mV at ss_hot; ``range_high`` is 2169 kHz at ss_hot
   * - 7
     - Local exponent 0.56 and velocity saturation leave code 511 only 4% above 1.8 MHz at ss_hot.
     - medium
     - unit of IREF/88, nominal code 87, 58 uA at code 511
     - ``range_high``, ``range_low``, ``range_step`` at every corner
     - 2169 kHz at code 511 at ss_hot; the step nearest 600 kHz is 2.3% at ff_cold
   * - 8
     - Centring the Q code leaves the band-pass peak 1 + (sum of lags) high; with L = 2 um mirrors driving four gates the sum is 0.11 rad, so the peak is +0.9 dB.
     - medium
     - sum held to 0.04 rad, one copy gate per loop mirror node, output copies from a second stage, optional series rppd
     - ``bp_gain``, ``bp_gain_mismatch``, ``function``
     - the sum came out near 0.15 rad in the first cut and near 0.1 rad after the rework; a series rppd of about 270 ohm cancels it at the nominal code, and the peak is +0.33 dB at worst (+0.47 dB over mismatch); the output-path lag leaves ``function`` at 25% at ff_cold, pending
   * - 9
     - A single power law is about 5% off at codes 28 and 511, against the 2% model row.
     - medium
     - moderate-inversion R(I) or a table over about eight currents
     - ``model`` bench reports the worst error over the range_low code, the nominal code and code 511
     - model not built; pending
   * - 10
     - A 0.1 uA DAC unit has 2.4 to 3.4% sigma, so the 255 to 256 carry fails the 10-seed row with 34 to 75% probability; a bit written with m is worse.
     - medium
     - units matched to 1% or better at four times the LSB, divided at the output; each bit one device or separate instances
     - ``dac_monotonic``, ``dac_monotonic_mismatch``
     - no falls at any corner or over 10 mismatch samples
   * - 11
     - beta goes as T^-1.7, so f0 at a fixed code falls 21 to 23% from 0 to 70 C against the 10% stretch.
     - stretch
     - none in this release; a replica servo to an rppd ratio is a later mode
     - ``drift_stretch``, printed as unmet
     - 12.3 to 12.9% over the corners

Changes made during the first transistor cut
--------------------------------------------

Seven changes to the architecture were made while the first cut was brought up. They were reviewed in the same way, apart from the design work, with cases worked by hand and in simulation on the schematic (plain ngspice and ``signoff sim``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 30

   * - #
     - change
     - reason
   * - A
     - series rppd of about 270 ohm (w 2 um, l 1.8 um) between each integrating node and its capacitor
     - the f0 loop lags near 0.1 rad at 1 MHz, not 0.04 rad; the lead w0 R C cancels it at the nominal code
   * - B
     - loop NMOS of the CCCDBA and of X1's p terminal at gm/ID 17 (W 60 um) with a 160 um feed; R of 3.3 kohm at 10 uA; capacitors of 22.7 pF
     - body effect leaves no headroom at gm/ID 10 and 58 uA
   * - C
     - PMOS mirrors below the 2 um floor (18u/1u in the CCCDBA, 10u/0.6u in the CCCDA); X1's idle n loop at L = 1 um
     - lag; the filter noise moves by 0.07 to 0.35 nA
   * - D
     - the CCCDBA's two -I_p copies straight off the p loop's mirror nodes (three copy gates a node)
     - the quarter-size third stage lagged 183 mrad
   * - E
     - the CCCDA injects -I_p into its own n terminal and takes its six outputs from the n loop's mirrors
     - one stage fewer on the p path
   * - F
     - NMOS copies cascoded from the stacked bias diode; each PMOS reference at the full bias current
     - copy error of 4 to 8% and the reference's noise
   * - G
     - nominal codes 87 and 15 kept
     - f0 is 995 kHz and Q 1.005 at tt

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - change
     - failing case
     - severity
     - fix, or reason for none
     - state
   * - B, C
     - At f0 code 511, Q code 31 and 3.0 V, X1 (116 uA) runs out of headroom: ss_hot xpout_p -94 mV, xsink_p -89 mV, xnout_p -71 mV, xfeed_p -42 mV (ss_cold -67 mV). Q at that point is 0.916 at ss_hot and 0.873 at ss_cold against 0.811 at tt, so the Q law is up to 13% off at the top codes.
     - medium
     - size X1's loops for 116 uA at 3.0 V and re-centre the Q code, or cap I_Q at 58 uA at the high f0 codes and say so in the datasheet
     - open, in the pending list; ``range`` prints ``headroom_mv`` at that point
   * - C
     - The band-pass peak's mismatch spread doubles with the short PMOS mirrors: sigma 1.96% (16 seeds, tt, code 87) against 0.96% with the same mirrors at L = 2 um, so 3 sigma is 5.9% against the 2% allowance; at ff_cold (+0.33 dB) the row fails at 4 sigma.
     - low
     - more gate area in X1's copies to n3 and ibp and in X0's copy to n3
     - open; ``bp_gain_mismatch`` is met over its 8 samples (worst +0.47 dB)
   * - E
     - X0 has the same cell, so its idle p loop's copy drives iin directly and its noise reaches ibp through the band-pass: 3.8 to 4.1 nA in quadrature (18.50 to 18.10 nA at tt with those drains returned to vmid).
     - low
     - an input copier without the p-to-n copy
     - open, part of the noise miss
   * - A
     - The fixed lead grows with f0 while the lag does not, so at code 511 the band-pass peak is -1.40 dB at ss_cold (Q 0.893) and -1.30 dB at ss_hot. No row is judged there.
     - low
     - a series element that tracks the f0 bias (a triode MOS), or the peak gain against code stated in the datasheet
     - open; for the datasheet
   * - B
     - With the loop NMOS in weak inversion, Q at Q code 0 depends on the f0 code: 14.6 at code 0, 5.3 at code 87 and 2.6 at code 511 (ff_cold). The step bench runs at code 511, the lowest Q of Q code 0, so the highest-Q settings are not shown stable.
     - low
     - restate the Q law in the datasheet and add a step case at the highest Q (low f0 code, Q code 0, ff_cold) with its window scaled to Q/f0
     - open, in the pending list

Changes D, F and G held on every case worked: the cascodes keep at least 0.43 V at 58 uA, the output compliance of vmid +-0.5 V moves the gain by 1% or less, the filter starts from the supply ramp at both slow corners, and the trim and range rows hold at the crossings that were tried (ss MOS with bcs passives, ff MOS with wcs passives).

Review of the change for noise and speed
----------------------------------------

The change after the first cut was planned in two parts, the CCCDBA with X1 and the input copier with the summing mirrors, and the two plans were reviewed independently before the change was merged. The review worked the cases by hand, from the kit's device tables and with small decks of single devices and short stacks; it read the requirements, the plan of record and the two plans, not the netlists. Its figures are estimates. The state column gives the figures of the merged design from ``signoff sim signoff/dietune.toml`` at the four corners on the schematic with the extracted CCCDBA core, each the worse of the nominal and the trimmed code.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - state
   * - 1
     - X1's turn stage and outputs, sized at gm/ID 4 to 5 for 10 uA, carry 116 to 126 uA at f0 code 511 and Q code 31; at 3.0 V on ss at 70 C both halves of the turn stage are in triode, and the ibp compliance of vmid +-0.5 V is lost at code 511.
     - high
     - the turn stage and outputs were drawn at gm/ID 6 to 7 instead; capping I_Q at the top f0 codes was not taken, so the case stays listed
     - open: ``headroom_mv`` at code 511 and Q code 31 is -155 mV (ss_cold) and -205 mV (ss_hot) in X1, in the pending list as x1_headroom
   * - 2
     - The noise budget does not close: the probe's own scaling exponent (0.42, not 0.7), X0 at 4.7 to 5.1 nA rather than 4 nA and the unbudgeted shift sources leave 14.7 to 15.9 nA at ss_hot, code 122.
     - high
     - X0 drawn for 3.5 to 3.8 nA; the noise cut at the devices and not by scaling the current; the level-shifted mirrors left to a second attempt
     - open: 15.39 nA at ss_hot, trimmed code 121; 12.5 to 14.4 nA elsewhere
   * - 3
     - X0 and summer lags are 1.6 to 1.75 times the hand figures (a 12/0.6 PMOS gate is 21 fF, the loop device's drain about 60 fF), so the all-pass near 4 f0 lands at 13 to 17%.
     - high
     - X0's mirrors near gm/ID 4.5 with five gates a node, summers at 25 uA with short channels, each lag printed by its block bench
     - closed: X0 16.8 mrad at 1 MHz from iin with the source, summer 3.1 mrad (tt); shape error 9.2 to 13.8%
   * - 4
     - A fixed level shift of 0.65 to 0.76 V puts the mirror inputs at or below Vdsat from the nominal code down; the usable window is about 0.45 to 0.6 V.
     - medium
     - the level shift was not built in the merged change; the window is a requirement of the second noise attempt
     - carried into the second noise attempt
   * - 5
     - X1's loop at 116 uA is 0.16 to 0.21 V short at ss_0C; the fallback needs the mid-rail within about 10 mV of 0.485 vdd, which the host sets.
     - medium
     - the mid-rail stays at vdd/2, so the miss is kept with its figure
     - open, as for finding 1
   * - 6
     - The level-shifted mirror's local loop was modelled with the wrong poles; a deck gives a loop gain of 15 to 20 and 84 to 86 degrees of margin without added capacitance.
     - low
     - no capacitance is added; the loop gain and margin are printed by the block bench where the mirror is built
     - carried into the second noise attempt
   * - 7
     - The supply additions of the two plans were not tallied: +134 to +154 uA against the +150 uA room.
     - low
     - one tally from the tran bench
     - closed: 948 uA at tt (906 uA before the change)

Review of the architecture change and of the second noise attempt
------------------------------------------------------------------

The merged change moved X1's p terminal onto z1, so the current that X1 draws is the damping, and the Q law became Q = r^-1/2. It was reviewed independently once built, together with the plan of the second noise attempt, from the requirements, the plan of record, the earlier reviews and the changed plan, by hand, from the kit's device tables and with decks of single devices, mirror pairs and one translinear loop over 200 to 300 mismatch samples. Its figures are estimates. The state column names the run that settled each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - state
   * - 1
     - At f0 code 0 and Q code 0 X1 runs at 3.55 nA; Q is 178.6 at ff_cold (22.9 at ss_cold), so the loop lag that the rppd no longer cancels at the low codes leaves 8.7% of the damping, against 3% (one sigma) of damping spread from the loops alone. About 3 to 12% of dice would oscillate there.
     - high
     - a damping floor at the low codes, worked in the third attempt on X1 and the Q DAC
     - closed by the third attempt below: the highest Q that the codes allow is 7.5 to 8.5
   * - 2
     - Noise at ss_hot, trimmed code 121, is 15.39 nA; X1 carries about 41% of it, the open p path of X2 14%, and the plan of record's premises (the fast cold corner as the worst, open terminals as silent, L of at least 2 um) no longer hold.
     - high
     - the middle stages of the CCCDBA's p path (twice) and of X1 (four times) scaled up, X1's bias at eight times its output pair; switching X2's idle p path off was not taken, because X2 and X3 are one drawn cell
     - 13.93 nA at ss_hot, code 122 (noise bench, schematic with the extracted core)
   * - 3
     - The scaled p path adds 3.3 mrad at 1 MHz inside the two-integrator loop and 5 to 20 mrad to the inverted copies, with the shape error at 13.8% of 15% at ff_cold.
     - medium
     - the series rppd went from about 270 to 300 ohm, whose lead takes the added lag back
     - shape error 12.9% at ff_cold, trimmed code (ac bench)
   * - 4
     - The low-pass THD is the second harmonic of X1's damping terminal, whose NMOS and PMOS halves bend differently; a deck of that terminal alone matches all eight THD figures within 0.06%, and a 20% bias cut takes ss_hot to 0.99%.
     - medium
     - the halves of X1's output pair balanced, with the Q ratio re-centred, in the third attempt
     - closed by the third attempt below: 0.30 to 0.54%, third harmonic made at z2
   * - 5
     - At f0 the band-pass peak is now g_X0 g_X3(n to z) g_X1(p to ibp), with no ratio to cancel the copy errors: 3 sigma of 6.1 to 6.5%, so +0.43 dB at ff_cold reaches +0.98 dB at 3 sigma. The locked mismatch row runs at tt only.
     - low
     - the mismatch record also runs the trim at ff_cold
     - ``make mismatch``
   * - 6
     - The Q law holds at the nominal Q code only: 5.8 to 15.6 at Q code 0 and 0.51 to 0.68 at Q code 31, against 4 and 0.71; X1 at f0 code 511 and Q code 31 stays out of headroom.
     - low
     - Q against both codes is given from measurement; the headroom miss stays listed
     - the Q table of the third attempt; x1_headroom in the pending list

Third attempt on X1: damping floor and balanced damping terminal
----------------------------------------------------------------

Findings 1 and 4 of the review above were answered by one change of X1 and the Q DAC. The Q DAC keeps three units on at every code, so I_Q = I_f0 (qcode + 3)/32 and the damping no longer falls toward nothing at Q code 0. X1's output PMOS was widened so that its N and P halves bend alike, its loop was made smaller and denser so that its resistance follows the CCCDBA's over the f0 codes, and the nominal Q code became 12. The change was not reviewed again by an independent reviewer; the cases below were worked by running the benches on it. A later change of X1 alone, a loop bias that gives way at the top codes, answered case 4, and the states give the figures of the design with both changes. The state column names the run; "sign-off run" is ``signoff run signoff/dietune.toml`` at the four corners on the schematic with the extracted CCCDBA core, as ``make test`` runs it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - #
     - case worked
     - severity
     - outcome
     - state
   * - 1
     - Highest Q that the codes allow (f0 code 0, Q code 0) with the damping floor
     - high
     - Q 7.5 to 8.5 against 22.9 to 178.6 before; the step bench judges its ringing in a window scaled by Q/f0
     - closed: highest Q 7.5 to 8.4, ringing below 2e-4% at every corner (step bench, sign-off run)
   * - 2
     - Low-pass THD with the balanced terminal, at the nominal and the trimmed code
     - medium
     - HD2 of X1 fell from 0.60 to 0.10% at ss_hot; the HD3 of about 0.5% comes from z2, where X2's buffer and X3's p terminal carry the integrator current in series, and stays
     - 0.38 to 0.64% (thd bench, sign-off run, after the compressed X1 bias of case 4); the 0.3% stretch goal stays unmet in the pending list
   * - 3
     - Q at f0 code 511 with the denser loop (Q law across the f0 codes)
     - medium
     - a wide, sparse loop gave 0.75; the smaller loop keeps R(5.8 I)/R(I) within 4% of the CCCDBA's
     - 0.95 to 1.01 at code 511, 1.04 to 1.07 at the range_low code (range bench, sign-off run, with the compressed X1 bias of case 4)
   * - 4
     - X1's headroom at f0 code 511 and Q code 31 with 62 uA in the loop
     - medium
     - the turn PMOS diode and the output copies widened, which left -94 and -132 mV; then X1's loop bias compressed by an rppd under each reference copy, so that the loop carries 30 of the 62 uA at that code
     - X1 +109 mV; the filter +101.6 mV at ss_cold and +96.1 mV at ss_hot, in X2's buffer feed (range bench, sign-off run), x1_headroom in the pending list
   * - 5
     - Band-pass noise at the trimmed code with Q centred at 1.00
     - medium
     - X1's first copies and turn stage at 6 times the loop current and its feed, sink, diodes and reference at 12 times
     - 13.39 nA at ss_hot, code 122; 11.2 to 13.4 nA at every corner and judged code (noise bench, sign-off run)
   * - 6
     - Lag of the wider output PMOS inside the two-integrator loop, and the shape error
     - medium
     - the output PMOS at l = 1 um and half the width: 46 to 58 mrad at 1 MHz in X1's block bench
     - shape error 8.5 to 12.9% (ac bench, sign-off run)
   * - 7
     - A 5 uA step at f0 code 0 and Q code 0, 45 times the f0 current
     - low
     - the damping floor shrinks the limit cycle from 0.6 uA to 0.25 uA peak, at 92 kHz; it does not remove it
     - open: large_step_code0 in the pending list

Review of the self-calibrating f0 loop
--------------------------------------

The plan of the loop was reviewed once before the loop was built, from the requirements and the plan, by hand. Five faults were found and fixed in the plan before the blocks were designed. The state column gives the figures of the built loop. "Tune bench at the four corners" is ``signoff sim signoff/dietune.toml tune --corner tt,ss_cold,ss_hot,ff_cold``, "block benches" is ``signoff sim signoff/dietune.toml tune_master_block tune_comparator_block levelshift_block codemux_block detectors_block bias_block --schematic --corner tt,ss_cold,ss_hot,ff_cold`` (schematic supports, the master's core extracted), and the loop benches run on the schematic with the extracted core in all three CCCDBA instances.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - #
     - case worked
     - severity
     - fix
     - state
   * - 17
     - Swapping the comparator's inputs turns its offset into a dead zone of 2.4 to 3.6% of f0 against a replica terminal's 61 to 92 mV
     - high
     - an integrating master with a full scale near 0.5 V, and a comparator whose preamplifier is auto-zeroed on its input capacitors at each frame (correlated double sampling of the master's output against its two reference taps)
     - full scale 487 to 586 mV over the corners; offset after auto-zero -0.03 to +0.09 mV over the corners (block benches) and -0.03 to +0.22 mV over eight mismatch samples at tt (``signoff sim signoff/dietune.toml tune_comparator_block --schematic --corner tt --samples 8``), 0.045% of the full scale against 0.3% in the budget
   * - 18
     - A one-code dead band toggles the code when the master reads the filter's own code
     - high
     - a half-LSB probe into the master only, in and out on alternate frames; the code moves only when both readings agree
     - probe step 1.02 to 1.03 LSB over the corners (bias block bench); code span 0 after lock at the four corners once the bench's clock was made exact and the lock deck kept the analog step tolerance (tune bench, one corner a run)
   * - 19
     - The auto-mode budget did not close: mismatch, the source's 1 pF and lossy integration were left out
     - high
     - rounding to the nearest code, the master's z cascoded, mismatch judged on its own over eight samples
     - z output resistance 90 to 129 Mohm, lossy error 0.035 to 0.051% (block benches); f0 error at the balance code 0.19% at tt without mismatch, and 0.20 to 3.09% over eight samples (``signoff sim signoff/dietune.toml tune_balance --corner tt``): the mismatch row is missed and listed as autotune_f0_mismatch; of its four recorded attempts, a master of two CCCDBA cores meets it (0.09 to 1.12% over eight samples, same bench on the changed netlists) but is not adopted, because its 210 uA takes the manual mode past 1.5 mA while the master stays powered there, and with its cores switched off in manual mode (0.13 to 1.62% in the sign-off run of commit 6042602 on a clean clone, schematic with the extracted core in all four instances, stopped in its planted faults) the whole IP found no operating point at ss_cold
   * - 20
     - Mode and supply changes left the code and the locked flag wrong
     - medium
     - tune is a vdd-level pin, the selector's select and the master's reset live in the vdd domain, the logic is held in reset while tune is low or a supply is not good, locked needs readings of both signs away from codes 0 and 511, and a missing-clock detector clears it
     - the logic's self-checking bench passes every mode case (logic bench, 0 failures, 0 unknown outputs after reset); vddd on at 0.87 to 0.92 V with 93 to 109 mV of hysteresis, clock lost after 1.0 to 2.0 us (block benches); after a power-up with vddd at 0 the DAC takes the pins' code at the four corners (tune bench, one corner a run)
   * - 21
     - The reset-to-lock bench would not fit CI
     - medium
     - search by successive approximation at about 1 us a decision, rows with the logic acting at the four corners without mismatch, mismatch by short transients of the master without the logic
     - open: the search locks at 18.4 to 20.4 us, and the bench takes 30 to 31 minutes of CPU a corner (tune bench of the sign-off run on a clean clone), after the step control's charge floor was raised to 100 fC and the lock deck kept the analog step tolerance; tune_bench_cpu in the pending list

Review of the first release
---------------------------

The netlists, the benches, the layout script, the records and the datasheet of the first release were read, and its sign-off run was repeated on a clean clone. Six findings were reported. The state column names the run that settled each one.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 26

   * - #
     - finding
     - severity
     - fix
     - state
   * - 1
     - X1's output compliance was measured nowhere: the copies that lose VDS at vmid +-0.5 V were never read, and a DC input leaves the band-pass and high-pass outputs without signal
     - medium
     - cccda_block reads every copy with +-10 uA in p; the tone_compliance bench drives a 10 uA tone at f0 (band-pass) and at 4 f0 (high-pass) with the pin offset by +-0.5 V
     - xzbottom4 is 11.5 mV out of saturation at ss_hot with -10 uA in p (cccda_block, schematic); the tones change by at most 0.12% (tone_compliance, tt and ss_hot, extracted core); listed as x1_copy_compliance
   * - 2
     - A summer sits out of saturation at a crossing, and nothing listed it
     - medium
     - the crossing record keeps the limiting device's name with each margin
     - xtopcasc of the summer, -22.8 mV at ff_hot_3v0 with +30 uA in (summer_block, schematic); listed as crossing_summer
   * - 3
     - The CCCDBA's matched groups were broken into small diffusion islands
     - medium
     - every dummy takes its neighbour's outer diffusion net with its gate off, every island is bounded by dummies, and diode fingers share their drains as the copies do; the layout picture drawn again
     - SIGNOFF PASS of ``signoff run signoff/cccdba.toml`` (DRC, LVS, extraction), p-to-z error 5.35% at tt against 12%
   * - 4
     - The model's spread record gives X2 and X3 one mismatch draw
     - low
     - not built: fitting each instance at each sample
     - open: model_spread_instances in the pending list
   * - 5
     - The error budget took the CCCDBA's lag from a schematic crossing run while it said that every figure came from the extracted core
     - low
     - the budget names the netlist of each figure
     - closed in the error budget's text
   * - 6
     - The datasheet lacked the supply rejection and the mid-rail tolerance
     - medium
     - supply_rejection and midrail benches of ``signoff sim benches/datasheet.toml``
     - stated in the datasheet with their runs, the supply rejection with the loop
