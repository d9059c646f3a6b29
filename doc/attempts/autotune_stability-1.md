# autotune_stability, attempt 1: the first cut of the loop

**Change.** None beyond the first cut (see the record of autotune_f0, attempt 1).

**Run.** `signoff sim signoff/dietune.toml tune --corner tt,ss_cold,ss_hot,ff_cold`, schematic with the extracted CCCDBA core in all three instances.

**Figure.** A code span of 0 after lock at tt and ss_cold and of 1 at ff_cold (67 to 68), within the limit of 1. At ss_hot the loop never asserted locked in 60 us, so the row has no value there; its code wandered between 126 and 128.
