# autotune_f0, attempt 2: the logic's clock as a digital line in the loop bench

**Change.** The loop fixture feeds the logic's clock as a digital line read from a file of edge times (d_source) in place of an analog source through the logic's input bridge, which had passed each edge at the first time step after it, up to 5 ns late, and so moved the master's 500 ns integration window between 498.0 and 503.0 ns from frame to frame. The circuit is unchanged.

**Run.** `signoff sim signoff/dietune.toml tune --corner tt,ss_cold,ss_hot,ff_cold`, schematic with the extracted CCCDBA core in all three instances.

**Figure.** 0.19% at tt (code 91), 0.71% at ss_cold (code 103) and 0.67% at ss_hot (code 127), each locked at 18.4 to 20.4 us and held without a move. At ff_cold the lock record reads lock at 18.4 us and code 67 held, but the bench's own check voided the run because the logic once ran 3 ns ahead of the circuit against the 2 ns that it allows, so the filter was not read there.
