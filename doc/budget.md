# Error budget

The filter's f0 is set by the two integrating capacitors and the terminal resistances of the two CCCDBA loops, w0 = 1/sqrt(C1 C2 R_2 R_3). The capacitors are cap_cmim (22.0 pF each) and the resistances follow the f0 bias current, I_f0 = (code + 1) IREF/88, through the loop's gm. A fixed code therefore leaves f0 to spread with the capacitance, the mobility and threshold of the loop devices, the temperature and the supply, and the trim takes the spread out by choosing the code. The budget below sets each term against the trim's range and step, and then the band-pass noise current against the capacitance and the bias.

Every figure is from the schematic of the filter with the extracted CCCDBA core (C only) in both CCCDBA instances, except where a row names another netlist: the block benches probe devices by their schematic names, so their figures come from the block's schematic alone. The runs are named in the last column. "Budget run" is `make budget` (`signoff sim benches/budget.toml trim noise_paths`), whose figures are tabled in budget_runs.md, and "sign-off run" is `signoff run signoff/dietune.toml` at the four corners of the specification.

## f0 spread at a fixed code

Each term is the untrimmed f0 at the nominal codes (f0 code 87, Q code 12) at the typical corner with one factor moved, against 992.0 kHz at tt.

| term | moved to | untrimmed f0 | change | run |
|---|---|---|---|---|
| capacitance and resistors | wcs (C + 10%) | 909.4 kHz | -8.3% | budget run, tt_wcs |
| | bcs (C - 10%) | 1091 kHz | +10.0% | budget run, tt_bcs |
| MOS mobility and threshold | ss | 969.7 kHz | -2.2% | budget run, ss_typ |
| | ff | 1015 kHz | +2.3% | budget run, ff_typ |
| temperature | 0 C | 1044 kHz | +5.2% | budget run, tt_0c |
| | 70 C | 913.3 kHz | -7.9% | budget run, tt_70c |
| supply | 3.0 V | 981.2 kHz | -1.1% | budget run, tt_3v0 |
| | 3.6 V | 1002 kHz | +1.0% | budget run, tt_3v6 |
| mismatch, one sigma | 30 samples at tt | sigma 10.5 kHz | 1.06% | mismatch record |
| all together | ss_hot (ss, 3.0 V, 70 C, wcs) | 810.9 kHz | -18.3% | sign-off run |
| | ff_cold (ff, 3.6 V, 0 C, bcs) | 1188.1 kHz | +19.8% | sign-off run |

The capacitance and the temperature are the large terms. f0 goes as 1/C, and the loop gm falls with temperature at a fixed IREF (with the mobility in strong inversion and with the thermal voltage toward weak inversion), so f0 falls about 13% from 0 to 70 C at any code (the drift stretch row, 12.3 to 12.8%). The transistor corner moves f0 by only 2%. The terms add almost linearly at the extreme corners.

## Trim range and step

The trim must reach 1.0 MHz from 0.81 to 1.19 times it. The law f0 ~ (code + 1)^a, with a between 0.6 and 0.95 over the codes, needs codes from about 66 to 122 for that, and the codes run from 0 to 511, so the range has ample room: code 511 reaches 2195 kHz at ss_hot and the range_low code 600 kHz or less at every corner (range bench, sign-off run).

| corner | trimmed code | f0 step per code near 1 MHz | half a step | trim error | run |
|---|---|---|---|---|---|
| tt | 88 | 0.70% | 0.35% | 0.09% | sign-off run, trim bench readings |
| ss_cold | 99 | 0.62% | 0.31% | 0.02% | sign-off run |
| ss_hot | 122 | 0.50% | 0.25% | 0.04% | sign-off run |
| ff_cold | 66 | 0.97% | 0.49% | 0.18% | sign-off run |

The step is finest where the spread is slowest (ss_hot needs the highest code) and coarsest at ff_cold, where the trim lands on the lowest code. Half a step, at most 0.49%, is the quantisation term. The error after trim is at most 0.18% at the corners and 0.32% over the single-factor runs against the 3% limit. What remains of the 3% covers what the trim cannot see: f0's drift with temperature after the trim (12.3 to 12.8% from 0 to 70 C in the drift bench of the sign-off run, about 0.18% per kelvin, so what is left of the 3% allows about 15 K of change after a trim at the operating temperature), ageing and the supply moving after the trim (1% from 3.0 to 3.6 V).

## Band-pass noise

The band-pass noise current from 1 kHz to 10 MHz is the sum in power of the noise of each part, which ngspice's noise analysis gives generator by generator. X2 and X3 are the two CCCDBA integrators, X1 the damping CCCDA on z1, X0 the input copier, rz1 and rz2 the capacitors' series resistors, and "others" the bias distributor, the summers, the output loads and the 100 kohm source.

| part | tt, code 87 | tt, trimmed 88 | ss_cold, trimmed 99 | ss_hot, trimmed 122 | ff_cold, code 87 |
|---|---|---|---|---|---|
| X2, integrator on C2 | 7.22 | 7.27 | 7.25 | 8.19 | 7.86 |
| X1, damping | 6.52 | 6.54 | 6.49 | 7.31 | 6.48 |
| X3, integrator on C1 | 6.06 | 6.10 | 5.98 | 6.73 | 6.64 |
| X0, input copier | 3.45 | 3.46 | 3.21 | 3.38 | 3.73 |
| rz1, rz2 | 1.02 | 1.03 | 1.10 | 1.23 | 1.04 |
| others | 0.65 | 0.66 | 0.63 | 0.71 | 0.69 |
| total, nA rms | 12.03 | 12.10 | 11.93 | 13.39 | 12.78 |

All figures are nA rms (budget run, noise_paths bench), and each total matches the noise bench's figure of the sign-off run at that corner and code. The limit is 15 nA.

### Against capacitance and bias

At a fixed f0 the loop gm must follow C, and each device's noise current density goes as its gm (thermal) at a fixed gm/ID, while the noise bandwidth is fixed by f0. The band-pass noise power therefore rises with C and with the bias together, about in proportion. At the trimmed code the budget run gives 12.46 nA with C + 10% (tt_wcs, code 101) and 11.72 nA with C - 10% (tt_bcs, code 76), which is a noise power going as C^0.61. At a fixed code, where the bias stays and f0 moves instead, the noise goes the other way (11.62 nA at tt_wcs, 12.52 nA at tt_bcs), because the band-pass's noise bandwidth follows f0.

The same scaling sets the trade against distortion: a smaller current and capacitance lower the noise, but the 10 uA signal of the THD row then drives the loops harder, and the mirrors slow down. The changed design keeps 22 pF and 10 uA at the nominal code and takes its noise down through the devices instead: the middle stages of each mirror chain run at several times the loop current at the same density, which passes their noise scaled by 1/K. The worst figure, 13.39 nA at ss_hot and the trimmed code, leaves 1.6 nA of the 15 nA.

The hot slow corner is the worst because the trim raises its bias by 40% over the nominal code (code 122 against 87) to make up for the mobility, and the noise power follows the bias. At 70 C and the typical transistors the trimmed noise is 12.98 nA (tt_70c, code 101) against 11.56 nA at 0 C (tt_0c, code 81).

## Q, peak gain and the other rows

| term | figure | run |
|---|---|---|
| Q at the trimmed code | 1.021 to 1.044 against 0.9 to 1.1 | sign-off run, trim bench |
| Q at the trimmed code over the single-factor corners | 1.025 (tt_wcs) to 1.046 (tt_bcs) | budget run |
| band-pass peak gain at the trimmed code | -0.23 to +0.38 dB against +-1 dB | sign-off run |
| band-pass peak gain over 30 mismatch samples at tt and ff_cold | -0.22 to +0.63 dB, sigma 0.13 and 0.15 dB, 4.2 sigma from +1 dB at ff_cold | mismatch record |
| X1's copies' lag at 1 MHz, which raises Q | 48.7 to 56.7 mrad at the four corners | cccda_block bench, schematic of the CCCDA |
| CCCDBA p to z lag at 1 MHz | 41 to 47 mrad | crossings record, cccdba_block, schematic of the CCCDBA (not the extracted core) |
| CCCDBA p to z complex error at 1 MHz and 10 uA, which holds the lag and the gain error together | 4.63 to 5.38% at the four corners | `signoff run signoff/cccdba.toml`, extracted core |
| series rppd lead at 1 MHz, w0 R C | about 41 mrad | cells/dietune.spice, about 300 ohm |
| low-pass THD, 10 uA peak at 200 kHz | 0.38 to 0.64% against 1% (worse code at each corner) | sign-off run |
| supply current at tt and 3.3 V | 1071 uA against 1.5 mA | sign-off run, tran bench |
| smallest VDS - Vdsat at f0 code 511 and Q code 31 | +96 mV (ss_hot, X2's buffer feed) to +161 mV (tt), against the +100 mV aim | sign-off run, range bench |

The lead of the series rppd is proportional to f0 while the mirror lag is about proportional to frequency too, so their balance holds over the codes near 1 MHz. It departs toward code 511, where the peak gain and Q drift by a few per cent (Q 0.95 to 1.01 at code 511).

## The model beside the transistors

The Verilog-A model is fitted at each corner to block runs of the same netlist and compared with the transistor filter by the model bench of the sign-off run (schematic with the extracted CCCDBA core, the model fitted to the same).

| corner | f0 at range_low code, model / transistors (kHz) | at the trimmed code | at code 511 | worst f0 error | Q at the trimmed code, model / transistors | THD at 10 uA, 200 kHz, model / transistors |
|---|---|---|---|---|---|---|
| tt | 592.4 / 591.7 (code 39) | 998.6 / 999.1 (88) | 2747 / 2747 | 0.12% | 1.035 / 1.034 | 0.55 / 0.37% |
| ss_cold | 594.4 / 591.8 (43) | 999.0 / 1000.2 (99) | 2517 / 2503 | 0.56% | 1.016 / 1.021 | 0.46 / 0.32% |
| ss_hot | 597.8 / 596.3 (54) | 995.0 / 999.6 (122) | 2212 / 2195 | 0.78% | 1.018 / 1.024 | 0.34 / 0.24% |
| ff_cold | 586.5 / 586.8 (29) | 1001.8 / 1001.8 (66) | 3275 / 3280 | 0.15% | 1.052 / 1.044 | 0.86 / 0.52% |

The model's f0 holds within 0.78% against the 2% of the model_f0 row. Its Q lies within 0.8% of the transistors' and its low-pass THD reads 1.4 to 1.7 times theirs, because the law's N and P halves are fitted for the terminal resistance first and bend more than the devices in the large-signal sweep (4.4% of 20 uA in the CCCDBA).
