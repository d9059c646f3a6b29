# noise, attempt 1: first cut

**Change.** The first transistor cut: CCCDBA and CCCDA loops with the NMOS at gm/ID 17 and mirrors at gm/ID 10, sized for 58 uA (116 uA in X1) at 3.0 V, X1 with its n loop, X0 as a full CCCDA.

**Run.** `signoff sim signoff/dietune.toml noise --corner tt` on the schematic, nominal codes (the bench then judged the nominal codes only).

**Figure.** 18.9 nA rms at tt against 15 nA.
