# function, attempt 2: faster CCCDBA mirrors

**Change.** The CCCDBA's PMOS mirrors at L = 1 um, and the inverted copies taken from the p loop's mirror nodes (33 mrad at 1 MHz).

**Run.** `signoff sim signoff/dietune.toml ac --corner tt` on the schematic, nominal codes.

**Figure.** 27.9% at tt against 15%.
