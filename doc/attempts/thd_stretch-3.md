# thd_stretch, attempt 3: X3's p terminal and X2's w1 at 1.5 times the f0 current

**Change.** The third-order error of the series pair goes as the square of signal over bias in each loop, and the second-order errors of the two cancel only while they are alike (attempt 2). Both were therefore moved to 1.5 times the bias at the same density, which keeps every VGS and VDS of the loop and gives R/1.5:

- the p loop (feed 240u, diodes and output pair 90u/2u and 72u/2u, sink 120u/4u) and its mirror diodes (27u/1u, 24u/2u)
- the inverted copies at 1:1 with the loop mirrors (27u/1u, 24u/2u, cascodes 24u/1u)
- the first copies at three times the loop mirror (81u/1u, 72u/2u, cascode 72u/1u) and the turn diodes at that current (22.5u/2u, 27u/1u, nine fingers), with the p-side z copies at a third of the turn stage (7.5u/2u and 9u/1u in three fingers, cascode 24u/1u)
- the buffer's w1 output pair at 1.5 times its diodes (90u/2u, 72u/2u), with wtop and wbottom at 45u/1u and 40u/2u for both pairs

The n loop, the w2 pair and every bias device are unchanged. With the z2 path at 2R/1.5, f0 and Q at code 87 are held by C2 at 1.5 times C1 (six plates of 60.6 um, 33.0 pF), and the rppd in series with C2 went to w = 3 um (about 200 ohm) so that its phase lead stays at w0 R C. A first sizing kept the turn stage at twice the old loop current and took the z copies at three quarters of it, which raised the middle of the chain's noise at z by 2.25 and gave 15.04 nA (see the failure notes). The layout was not redrawn for the runs below.

**Runs.** All on the schematic of every cell, including the CCCDBA without wire estimates (`--schematic`, `--samples 0` for the filter benches). The comparison is the unchanged design in the same setup.

| run | corner | figure | unchanged design | limit |
|---|---|---|---|---|
| `signoff sim signoff/dietune.toml thd --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic` | tt | 0.184% (code 87, trimmed code 87) | | 0.3% |
| | ss_cold | 0.187% (code 87; 0.147% at code 97) | | 0.3% |
| | ss_hot | 0.239% (code 87; 0.124% at code 120) | 0.529% | 0.3% |
| | ff_cold | 0.281% (trimmed code 65; 0.171% at code 87) | | 0.3% |
| `... noise --corner ss_hot --samples 0 --schematic` | ss_hot | 14.52 nA (code 120; 12.31 nA at code 87) | 13.71 nA | 15 nA |
| `... ac --corner ff_cold --samples 0 --schematic` | ff_cold | 12.06% (code 65) | 11.43% | 15% |
| `... trim range --corner ss_hot,ff_cold --samples 0 --schematic` | ss_hot | trim 0.10% (code 120), Q 0.986, peak -0.27 dB, range_low 595.0 kHz, f0 at 511 2209.5 kHz, Q 1.037 and 0.852, step 1.24%, headroom -134 mV | trim 0.22%, 2205.8 kHz, Q at 511 0.845, headroom -132 mV | |
| | ff_cold | trim 0.40% (code 65), Q 1.050, peak +0.33 dB, range_low 593.9 kHz, f0 at 511 3301 kHz, Q 1.089 and 0.890, step 2.32%, headroom +167 mV | | |
| `... tran --corner tt --samples 0 --schematic` | tt | supply 1270 uA, tone error 0.29 dB, power-up 0.10 dB | 1106 uA, 0.12 dB, 0.11 dB | 1500 uA, 1 dB, 1 dB |
| `signoff sim signoff/cccdba.toml cccdba --schematic` | tt, ss_cold, ss_hot, ff_cold | transfer error 4.87, 4.74, 5.30, 4.61% | | 12% |

The cccdba_block bench (`signoff sim signoff/dietune.toml cccdba_block --corner tt,ss_cold,ss_hot,ff_cold --schematic`) reads, at ss_hot, a supply of 272 uA (192 uA unchanged), R_p at 10 uA of 2.44 kohm against R_n of 3.66 kohm, R_w within 0.3% of R_p, p-to-z phase of 51.2 mrad at 1 MHz (46.6 mrad unchanged), and a smallest VDS - Vdsat of 103 mV in the feeds, as before.

**Figure.** Low-pass THD 0.281% at ff_cold, trimmed code 65, the worst over the four corners and both codes (schematic). The goal of 0.3% is met on the schematic, with 6% of margin at ff_cold. Every other row that was run stays met. The band-pass noise at ss_hot keeps 0.48 nA of margin against 0.84 nA in the adopted design, and the supply rises by 164 uA. These figures are not yet from the extracted layout: the drawing script accepts the new sizes (265.8 x 158.9 um, no violation from the project's own rule check), but DRC, LVS and the extraction were not run on it.
