# Mismatch record

Untrimmed f0, band-pass peak gain at the trimmed code and the output offset currents over fixed-seed mismatch samples at the typical corner, and at the fast cold corner, where the trimmed peak gain is highest. Written by `make mismatch` from the run `signoff sim signoff/dietune.toml trim offset --samples 30 --corner tt,ff_cold`, on the schematic with the extracted CCCDBA core.

| bench | corner | figure | samples | mean | sigma | least | greatest |
|---|---|---|---|---|---|---|---|
| trim | ff_cold | f0_untrimmed_khz | 30 | 1186 | 13.24 | 1157 | 1209 |
| trim | ff_cold | bp_peak_db | 30 | 0.3607 | 0.1506 | 0.04142 | 0.6273 |
| trim | ff_cold | code | 30 | 66.13 | 1.383 | 64 | 69 |
| trim | ff_cold | f0_error_pct | 30 | 0.2497 | 0.1479 | 0.02103 | 0.4547 |
| trim | tt | f0_untrimmed_khz | 30 | 990.2 | 10.5 | 967.4 | 1009 |
| trim | tt | bp_peak_db | 30 | 0.07112 | 0.1302 | -0.2227 | 0.2957 |
| trim | tt | code | 30 | 88.47 | 1.525 | 86 | 92 |
| trim | tt | f0_error_pct | 30 | 0.1782 | 0.1063 | 0.03147 | 0.3542 |
| offset | ff_cold | lp_offset_na | 30 | 136.2 | 1078 | -2378 | 2437 |
| offset | ff_cold | bp_offset_na | 30 | -138.4 | 616.6 | -1656 | 1042 |
| offset | ff_cold | hp_offset_na | 30 | -346.9 | 1796 | -4482 | 3933 |
| offset | ff_cold | bs_offset_na | 30 | 171.9 | 1880 | -3526 | 4634 |
| offset | ff_cold | ap_offset_na | 30 | -504.2 | 2235 | -4570 | 4796 |
| offset | tt | lp_offset_na | 30 | 84.39 | 971.6 | -2165 | 2142 |
| offset | tt | bp_offset_na | 30 | -22.54 | 558.1 | -1399 | 1034 |
| offset | tt | hp_offset_na | 30 | -317.8 | 1580 | -3831 | 3430 |
| offset | tt | bs_offset_na | 30 | 81.41 | 1641 | -3029 | 3849 |
| offset | tt | ap_offset_na | 30 | -607.1 | 1955 | -4172 | 3944 |

The band-pass peak gain at the trimmed code lies 4.2 sigma at ff_cold and 7.1 sigma at tt from the nearer of -1 dB and +1 dB.
