# autotune_f0_mismatch, attempt 2: a master of two CCCDBA cores

After attempt 1 the worst of the eight samples read 3.11% (sample 2, balance code 93), with f0 at the balance code spreading by about 1.5% at one sigma. One instance of the drawn cell matches the two integrators no better than they match each other; the master's own term was about 1.1% at one sigma against the 0.5% of the plan's budget.

**Change.** The master integrates the sum of two instances of the drawn cccdba cell, each wired as the first one (its buffer w2 driving its own n terminal, z on the common integrating node), so that its term falls by about the square root of two. Their ib pins are tied and take twice the f0 current: the bias distributor gets a second output device and series switch of the integrator outputs' shape into if0m, a second one-LSB probe stack with its switch, and a second half-LSB sink, so that the probe still steps the master by half a code. C_m is two plates of the integrators' shape, so the full scale stays at the same code. Tying the ib pins splits the current by the mismatch of the two bias diodes, which leaves the sum of the two conductances unchanged to first order.

**Run.** `signoff sim signoff/dietune.toml tune_balance --corner tt -j 3` on the changed netlists (eight fixed-seed mismatch samples, the master alone at forced codes with short transients, then the filter by ac at the balance code), schematic with the extracted CCCDBA core in all four instances. At sample 6 the bench stopped with "codes [92, 93] would all hold": the reading at 92 + 1/2 lay above the threshold and the one at 93 - 1/2 below it, because that sample's DAC step from 92 to 93 is smaller than its probe. A loop there keeps whichever of the two it reaches, so f0 at both was read on that sample's netlist by the bench's own ac reading (dietune.benches.Readings.f0 at codes 92 and 93).

**Figure.** 0.09 to 1.12% over the eight samples (sample 1 worst, code 90, 988.8 kHz; sample 6 0.39% at code 92 and 0.28% at code 93), against 3%: met. f0 at the balance code spreads by 6.9 kHz (0.69%) at one sigma, against about 1.5% for one core. The added instance draws all later devices' mismatch in a new order, so the samples are not the same draws as attempt 1's.

**Not adopted.** The second core draws about 210 uA more (the present core takes 202 uA from vdd at tt and code 91, read by an ammeter in its supply in an operating point of the whole IP, beside its f0 current). The master stays powered in manual mode, so the manual mode's supply at tt would go from 1362 uA to about 1570 uA against the 1.5 mA limit, and tune mode from 1422 uA to about 1630 uA against its 1.3 mA aim. Adopting it needs the master and its support powered down while tune is low, and then a warm-up of the cold master before the search's first decision, which the logic does not yet give; the tune bench would also gain a second extracted core of 494 devices. These are not yet built, so the row stays pending.
