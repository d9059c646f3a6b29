# autotune_f0_mismatch, attempt 1: the first cut of the master

**Change.** None beyond the first cut. The master is a third instance of the drawn CCCDBA, with its buffer w2 driving its own n terminal as X3 drives X2, fed by the bias distributor's third f0 output (32u/4u in 16 fingers, drawn as the two integrator outputs). tune_master holds z on a reference step of the rppd string, passes the z current through a cascode to one cap_cmim plate of the integrators' shape, and cancels the current at the baseline with a memory that samples it during reset.

**Run.** `signoff sim signoff/dietune.toml tune_balance --corner tt -j 2` (eight fixed-seed mismatch samples, the master alone at forced codes with short transients of 1 us frames, then the filter by ac at the balance code), schematic with the extracted CCCDBA core in all three instances.

**Figure.** 0.44 to 3.09% over the eight samples, one sample past the 3% limit (sample 2, balance code 93, f0 1030.9 kHz); 0.19% at tt without mismatch. The balance code spreads by 1.8 codes and f0 by 1.56% at one sigma. The filter's own untrimmed f0 spreads by 1.06% at one sigma over 30 samples at tt (the mismatch record), so the master adds about 1.1% at one sigma, against the 0.5% that the plan's budget gives it. A master that is one instance of the filter's own cell matches the two integrators no better than they match each other, which sets this term.

After the master's amplifier was compensated for its phase margin at code 0 (a change of its mirror and second stage, not aimed at this row), the same run gave 0.20 to 3.09% over the eight samples, sample 2 still the worst at 3.09%, with f0 spreading by 1.51% at one sigma.
