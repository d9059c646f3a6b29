Design review
=============

The architecture was reviewed once before design work by reviewers who had only the requirements and the architecture. They worked concrete cases by hand, so every number in the failing case is an estimate. The table gives each finding with the fix carried into the architecture, the test or run that covers it and its state after the first transistor cut. Figures in the state column are schematic figures from ``signoff run signoff/dietune.toml`` (as ``make test`` runs it) at the typical corner unless a corner is named, and block figures from ``make blocks``.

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
     - CCCDBA and X1 keep 0.103 V at 58 uA on both slow corners; at code 511 and Q code 31 (116 uA in X1) ``headroom_mv`` is +94 mV at tt and -94 mV at ss_hot; ``range_high`` is 2169 kHz at ss_hot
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

Three changes to the architecture were made while the first cut was brought up. They have not yet had a review of their own, and stand as an open item in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - change
     - reason
     - covered by
   * - series rppd of about 480 ohm with each integrating capacitor
     - the loop lag is near 0.15 rad, not 0.04 rad, because L = 2 um PMOS mirrors have an fT near 60 to 110 MHz
     - ``bp_gain``, ``q_nominal``, ``range_q_low``, ``range_q_high``
   * - loop NMOS at gm/ID 17 (R = 3.3 kohm at 10 uA), C of 22.7 pF
     - body effect leaves no headroom at gm/ID 10 and 58 uA
     - ``trim``, ``range``, ``noise``
   * - nominal Q code 23 instead of 15
     - X1's loop is not yet drawn like the CCCDBA loops
     - ``q_nominal``, ``range_q_low``, ``range_q_high``
