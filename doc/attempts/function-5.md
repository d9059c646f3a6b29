# function, attempt 5: more lead in the integrators' series rppd

The redrawn core, whose dummies carry their islands' outer nets, added lag to the CCCDBA's paths. The shape error at ff_cold then rose from the first release's 12.9% to 15.02% at the trimmed code 68, set by the all-pass output (+1.2 dB at 1.26 MHz) from the band-pass's upper side (ac bench, ff_cold).

**Change.** The rppd in series with each integrating capacitor C1 and C2 goes from l = 2.0 um to 2.5 um, with w = 2 um, so from 293 to 358 ohm at tt. Its phase lead, w0 R C, goes from 0.041 to 0.049 rad at 1 MHz.

**Run.** `signoff sim signoff/dietune.toml ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, schematic with the extracted core in all three CCCDBA instances. A variant at l = 3.0 um was run the same way.

**Figure.** The worse of the nominal and trimmed codes reads 9.56% at tt, 9.53% at ss_cold, 10.67% at ss_hot and 11.81% at ff_cold, against 15%: met. Q at the trimmed code is 1.014 to 1.043, and the band-pass peak gain -0.33 to +0.34 dB. The l = 3.0 um variant read 9.30 to 10.48% (ss_hot worst), but it took Q to 0.997 to 1.030 and the peak gain down to -0.50 dB at ss_hot, so the 2.5 um step was taken.
