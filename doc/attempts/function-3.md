# function, attempt 3: X1 redrawn with short PMOS mirrors

**Change.** X1 redrawn with PMOS mirrors at L = 0.6 um (47 mrad at 1 MHz), X0 at 18 mrad.

**Run.** `signoff run signoff/dietune.toml` on the schematic, nominal codes.

**Figure.** 20.8% at tt and 25.1% at ff_cold against 15%.
