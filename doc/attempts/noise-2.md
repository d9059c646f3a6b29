# noise, attempt 2: CCCDBA reference at full ib, shorter PMOS mirrors

**Change.** The CCCDBA's PMOS reference moved from a quarter of ib to the full ib, and the PMOS mirrors of the CCCDBA went to L = 1 um.

**Run.** `signoff sim signoff/dietune.toml noise --corner tt,ff_cold` on the schematic, nominal codes.

**Figure.** 17.2 nA at tt and 17.8 nA at ff_cold against 15 nA.
