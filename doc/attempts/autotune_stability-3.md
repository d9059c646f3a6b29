# autotune_stability, attempt 3: the lock deck at the analog step tolerance

**Change.** As attempt 3 at autotune_f0: the lock deck sets `xtrtol=7`; the circuit, the logic and the bench's check of the co-simulation are unchanged.

**Run.** `signoff sim signoff/dietune.toml tune --corner CORNER --samples 0`, one corner a run, at tt, ss_cold, ss_hot and ff_cold, schematic with the extracted CCCDBA core in all three instances.

**Figure.** A code span of 0 from lock to the end at ff_cold (code 67), where the run now stands, and at tt (code 91), ss_cold (code 103) and ss_hot (code 127). Met at the corners run.
