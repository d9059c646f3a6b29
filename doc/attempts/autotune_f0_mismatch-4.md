# autotune_f0_mismatch, attempt 4: the two-core master, powered down in manual mode

Attempt 2 met the row with a master of two CCCDBA cores, but its second core would have taken the manual mode's supply past 1.5 mA while the master stayed powered there.

**Change.** Attempt 2's master, with three more changes. At the top level the cores' f0 current passes a 64u/0.4u PMOS switch that is on only while sel (tune high and vddd good) is high, so that the cores draw nothing in manual mode; their own bias mirrors all start from that current. The master's support feeds 24 uA into z in place of 12 uA, with its cascode and offset memory at twice their width, because at 12 uA the cascode nearly turned off at the search's first codes and the first reading after a step from code 256 to 128 came 5.8 LSB low at tt (see the design failures). The balance bench reads the neighbours of a holding code and, where two adjacent codes both hold, judges the worse of the two.

**Run.** `.ci/run` of commit 6042602 on a clean clone with an empty HOME, stopped in its planted faults after the sign-off rows had run, whose sign-off run holds the tune_balance bench at tt over eight fixed-seed samples (the master alone at forced codes, then the filter by ac at the balance code) and the tune bench at the four corners, schematic with the extracted CCCDBA core in all four instances. The master's block bench ran at the four corners on the schematic (`signoff sim signoff/dietune.toml tune_master_block --schematic`).

**Figure.** 0.13 to 1.62% over the eight samples (sample 4 worst, code 92, 1016.2 kHz), against 3%: met. f0 at the balance code spreads by 9.7 kHz (0.97%) at one sigma. At sample 5 codes 92 and 93 both hold, at 989.1 and 995.9 kHz, and the row takes 1.09% at code 92. The master's deck and the filter's deck each draw their own mismatch, so the bias distributor's DAC, which the loop shares with the filter on the chip, is drawn apart in the two, and its own mismatch adds to this figure where the loop would take it out. The manual mode's supply at tt reads 1172 uA against 1362 uA with one core always powered (tran bench of the same run). The tune bench of the same run locks at the four corners at 18.4 to 20.4 us, codes 91, 103, 127 and 68, f0 0.18 to 0.73% from 1.0 MHz, code span 0, clock tone at most 0.41 nA, the supply in tune mode 1651 uA at tt, and 2360 to 2679 s of CPU a corner.

**Not adopted.** In the same run, with the two cores unbiased in manual mode, every operating point of the whole IP at ss_cold failed dynamic gmin, true gmin and source stepping (a singular matrix at the master's phase gate) and the transient operating point: the ac decks found it only in the rerun with the 1 Tohm shunt, which adds a second operating point to each, and the noise bench at ss_cold ran out of its 40 minutes, and the startup and drift transients, which run as decks of their own, found none. The run was stopped in its planted faults, and the master went back to one core. Adopting it needs the cores held at a defined level while they are off (or a small keep-alive current) so that the manual mode's operating point converges at every corner.
