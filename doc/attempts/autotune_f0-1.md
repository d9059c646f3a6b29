# autotune_f0, attempt 1: the first cut of the loop

**Change.** None beyond the first cut: the master (a third instance of the drawn CCCDBA with tune_master), the auto-zeroed comparator, the level shifters, the code selector and the logic of rtl/tune.sv, which searches by successive approximation from code 256 and then tracks with the half-LSB probe, locking after eight consistent pairs.

**Run.** `signoff sim signoff/dietune.toml tune --corner tt,ss_cold,ss_hot,ff_cold` (reset to lock with the logic by d_cosim and at least 20 us past lock, then the filter by ac at the code held), schematic with the extracted CCCDBA core in all three instances, step control's charge floor at 100 fC.

**Figure.** 0.19% at tt (code 91, lock at 18.4 us) and 0.71% at ss_cold (code 103, lock at 24.4 us). At ss_hot the loop never asserted locked in 60 us: the search ended at code 128 and tracking then wandered between 126 and 128, moving every 2 to 5 us, so the row has no value there. At ff_cold it wandered between 67 and 68 and locked only at 37.4 us. A move needs both readings (at the code minus and plus half an LSB) to agree, so a wander over three codes implies that the reading at a half code moves by up to about one LSB (about 3 mV at the comparator at ss_hot) from frame to frame, which the one-code dead band cannot absorb. The source of that movement is not yet found; the settling of the DAC after a code step (dac_step_settling) and what the master keeps of the previous frame through its reset are the first suspects.
