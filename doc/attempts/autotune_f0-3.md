# autotune_f0, attempt 3: the lock deck at the analog step tolerance

**Change.** The loop bench's lock deck sets `xtrtol=7`, so that ngspice keeps the truncation-error tolerance (trtol) of 7 that every analog deck of the project runs at, where XSPICE lowers it to 1 in any deck with a digital device. The circuit, the logic and the bench's check of the co-simulation (the logic at most 2 ns ahead of the circuit) are unchanged.

**Run.** `signoff sim signoff/dietune.toml tune --corner CORNER --samples 0`, one corner a run, at tt, ss_cold, ss_hot and ff_cold, schematic with the extracted CCCDBA core in all three instances, eight to eleven runs on the 8-core machine.

**Figure.** At ff_cold the logic ran no time ahead of the circuit (no time reversal in the log, against 3 ns before), lock at 18.44 us, code 67 held, f0 0.76% from 1.0 MHz (992.4 kHz). At tt 0.19% (code 91), at ss_cold 0.71% (code 103) and at ss_hot 0.67% (code 127, lock at 20.44 us), each with the same lock time and code as attempt 2 and no time reversal. Met at the corners run.
