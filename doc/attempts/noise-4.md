# noise, attempt 4: the changed design

Attempts 1 to 3 were made on the first cut. This is the first attempt of the changed design.

**Change.** X1's p terminal sits on z1, so the current it draws is the damping, and its n loop is replaced by one turn stage; X1 is half a CCCDBA p loop at half the f0 current, with its diodes, feed, sink and reference at four times the output pair. The CCCDBA's PMOS reference runs at 4 ib, and its turn stage and z copies at gm/ID 5 to 6. X0 is a cell of its own without the idle p loop (3.5 to 3.8 nA at ibp, from 5.5 to 6.0 nA). The outputs of every bench are loaded by a class-AB next stage.

**Run.** `signoff sim signoff/dietune.toml noise --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on the schematic with the extracted CCCDBA core; the bench judges the worse of the nominal code and the trimmed code.

**Figure.** Worst 15.39 nA at ss_hot, trimmed code 121 (13.20 nA at the nominal code). tt 13.81 nA, ss_cold 13.65 nA, ff_cold 14.38 nA (nominal code). The limit is 15 nA.
