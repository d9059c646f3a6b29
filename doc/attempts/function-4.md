# function, attempt 4: the changed design

Attempts 1 to 3 were made on the first cut. This is the first attempt of the changed design, and it meets the row.

**Change.** X0 without its idle p loop, at 20 uA with cascoded mirrors near gm/ID 4.5 and five gates a mirror node (7.6 mrad at 1 MHz from n, 16.8 mrad from iin with the source's 1 pF); summers with their input loop at 25 uA and cascoded short-channel mirrors (3.1 mrad); X1 on z1, so the damping no longer passes through X3's buffer and n3, with one turn stage to its outputs. The outputs of every bench are loaded by a class-AB next stage behind 200 fF.

**Run.** `signoff sim signoff/dietune.toml ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on the schematic with the extracted CCCDBA core, the worse of the nominal and the trimmed code.

**Figure.** 9.2% at tt, 9.3% at ss_cold, 10.4% at ss_hot and 13.8% at ff_cold (trimmed code 65), against 15%.
