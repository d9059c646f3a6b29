# autotune_stability, attempt 2: the logic's clock as a digital line in the loop bench

**Change.** As attempt 2 at autotune_f0: the logic's clock is a digital line in the loop fixture.

**Run.** `signoff sim signoff/dietune.toml tune --corner tt,ss_cold,ss_hot,ff_cold`, schematic with the extracted CCCDBA core in all three instances.

**Figure.** A code span of 0 after lock at tt, ss_cold and ss_hot. At ff_cold the lock record holds code 67 from lock to the end, but the run was voided by the bench's check of the co-simulation (3 ns against 2 ns), so the row has no value there.
