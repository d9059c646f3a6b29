# noise, attempt 3: X1 drawn like the CCCDBA

**Change.** X1's p loop redrawn exactly as the CCCDBA's (loop NMOS at gm/ID 17), with its mirrors at gm/ID 10 for headroom at 58 uA and its reference at the full ib.

**Run.** `signoff run signoff/dietune.toml` on the schematic, nominal codes.

**Figure.** 18.5 nA at tt and 19.2 nA at ff_cold against 15 nA. X1's flat path carried 12.5 nA of the 18.5 nA.
