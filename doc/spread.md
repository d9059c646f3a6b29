# Untrimmed f0 spread

f0 at the nominal codes (f0 code 87, Q code 12) before trim, from the Verilog-A model fitted at each corner and each mismatch sample to the block runs of the transistor netlist, beside the transistor filter's own reading from the trim bench of the same run. Written by `make spread` from the run `signoff sim benches/model_records.toml spread trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_3v0,ss_hot_bcs,ff_cold_wcs --samples 0; spread --corner tt --samples 30`. A mismatch sample draws the block benches' devices once, so the model of a sample carries that draw into both CCCDBA instances alike.

| corner | model f0 (kHz) | transistor f0 (kHz) | model against transistors |
|---|---|---|---|
| tt | 991.6 | 992.0 | -0.04% |
| ss_cold | 924.7 | 924.4 | +0.03% |
| ss_hot | 810.6 | 810.9 | -0.04% |
| ff_cold | 1186.9 | 1188.1 | -0.10% |
| ff_hot_3v0 | 1013.2 | 1016.7 | -0.35% |
| ss_hot_bcs | 972.3 | 973.3 | -0.09% |
| ff_cold_wcs | 990.0 | 990.5 | -0.05% |

| netlist | corner | samples | mean (kHz) | sigma (kHz) | sigma (%) | least | greatest |
|---|---|---|---|---|---|---|---|
| model | tt | 30 | 991.6 | 10.13 | 1.02 | 973.9 | 1016.5 |
