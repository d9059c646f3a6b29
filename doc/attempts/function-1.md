# function, attempt 1: first cut

**Change.** The first transistor cut, with X1 lagging 79 mrad and the CCCDBA's inverted copies 183 mrad at 1 MHz.

**Run.** `signoff sim signoff/dietune.toml ac --corner tt` on the schematic, nominal codes.

**Figure.** Shape error 30.0% at tt against 15%.
