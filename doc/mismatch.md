# Mismatch record

Untrimmed f0, band-pass peak gain at the trimmed code and the output offset currents over fixed-seed mismatch samples at the typical corner, and at the fast cold corner, where the trimmed peak gain is highest. Written by `make mismatch` from the run `signoff sim signoff/dietune.toml trim offset --samples 30 --corner tt,ff_cold`, on the schematic with the extracted CCCDBA core.

| bench | corner | figure | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| trim | ff_cold | f0_untrimmed_khz | 30 | 1184 | 14.11 | 1160 | 1217 |
| trim | ff_cold | bp_peak_db | 30 | 0.3477 | 0.1293 | 0.02996 | 0.5574 |
| trim | ff_cold | code | 30 | 66.27 | 1.388 | 63 | 69 |
| trim | ff_cold | f0_error_pct | 30 | 0.2324 | 0.1169 | 0.04214 | 0.4413 |
| trim | tt | f0_untrimmed_khz | 30 | 988.4 | 11.18 | 969.5 | 1014 |
| trim | tt | bp_peak_db | 30 | 0.05224 | 0.1112 | -0.234 | 0.2447 |
| trim | tt | code | 30 | 88.6 | 1.545 | 85 | 91 |
| trim | tt | f0_error_pct | 30 | 0.1578 | 0.107 | 0.01305 | 0.3516 |
| offset | ff_cold | lp_offset_na | 30 | -194.3 | 1036 | -3032 | 2326 |
| offset | ff_cold | bp_offset_na | 30 | 178.7 | 589.4 | -1027 | 1276 |
| offset | ff_cold | hp_offset_na | 30 | -331.7 | 1643 | -3232 | 3544 |
| offset | ff_cold | bs_offset_na | 30 | -286.7 | 2405 | -5523 | 3413 |
| offset | ff_cold | ap_offset_na | 30 | -1002 | 1975 | -5924 | 3084 |
| offset | tt | lp_offset_na | 30 | -213.8 | 935.1 | -2768 | 2048 |
| offset | tt | bp_offset_na | 30 | 262.4 | 538.9 | -850.7 | 1263 |
| offset | tt | hp_offset_na | 30 | -302.4 | 1444 | -2726 | 3033 |
| offset | tt | bs_offset_na | 30 | -321 | 2110 | -5048 | 3138 |
| offset | tt | ap_offset_na | 30 | -1019 | 1744 | -5234 | 2717 |

The band-pass peak gain at the trimmed code lies 5.0 sigma at ff_cold and 8.5 sigma at tt from the nearer of -1 dB and +1 dB.
