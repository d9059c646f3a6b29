# Error budget

The filter's f0 is set by the two integrating capacitors and the terminal resistances of the two CCCDBA loops, w0 = 1/sqrt(C1 C2 R_2 R_3). The capacitors are cap_cmim (22.0 pF each) and the resistances follow the f0 bias current, I_f0 = (code + 1) IREF/88, through the loop's gm. A fixed code therefore leaves f0 to spread with the capacitance, the mobility and threshold of the loop devices, the temperature and the supply, and the trim takes the spread out by choosing the code. The budget below sets each term against the trim's range and step, and then the band-pass noise current against the capacitance and the bias.

Every figure is from the schematic with the extracted CCCDBA core (C only). The runs are named in the last column. "Budget run" is `make budget` (`signoff sim benches/budget.toml trim noise_paths`), whose figures are tabled in budget_runs.md, and "sign-off run" is `signoff run signoff/dietune.toml` at the four corners of the specification.

## f0 spread at a fixed code

Each term is the untrimmed f0 at the nominal codes (f0 code 87, Q code 12) at the typical corner with one factor moved, against 990.7 kHz at tt.

| term | moved to | untrimmed f0 | change | run |
|---|---|---|---|---|
| capacitance and resistors | wcs (C + 10%) | 908.1 kHz | -8.3% | budget run, tt_wcs |
| | bcs (C - 10%) | 1090.0 kHz | +10.0% | budget run, tt_bcs |
| MOS mobility and threshold | ss | 968.7 kHz | -2.2% | budget run, ss_typ |
| | ff | 1013.5 kHz | +2.3% | budget run, ff_typ |
| temperature | 0 C | 1043.1 kHz | +5.3% | budget run, tt_0c |
| | 70 C | 912.2 kHz | -7.9% | budget run, tt_70c |
| supply | 3.0 V | 979.9 kHz | -1.1% | budget run, tt_3v0 |
| | 3.6 V | 1000.6 kHz | +1.0% | budget run, tt_3v6 |
| mismatch, one sigma | 30 samples at tt | sigma 11.2 kHz | 1.1% | mismatch record |
| all together | ss_hot (ss, 3.0 V, 70 C, wcs) | 809.9 kHz | -18.2% | sign-off run |
| | ff_cold (ff, 3.6 V, 0 C, bcs) | 1186.8 kHz | +19.8% | sign-off run |

The capacitance and the temperature are the large terms. f0 goes as 1/C, and the loop gm falls with temperature at a fixed IREF (with the mobility in strong inversion and with the thermal voltage toward weak inversion), so f0 falls about 13% from 0 to 70 C at any code (the drift stretch row, 12.3 to 12.8%). The transistor corner moves f0 by only 2%. The terms add almost linearly at the extreme corners.

## Trim range and step

The trim must reach 1.0 MHz from 0.81 to 1.19 times it. The law f0 ~ (code + 1)^a, with a between 0.6 and 0.95 over the codes, needs codes from about 66 to 122 for that, and the codes run from 0 to 511, so the range has ample room: code 511 reaches 2186 kHz at ss_hot and the range_low code 600 kHz or less at every corner (range bench, sign-off run).

| corner | trimmed code | f0 step per code near 1 MHz | half a step | trim error | run |
|---|---|---|---|---|---|
| tt | 88 | 0.70% | 0.35% | 0.22% | sign-off run, trim bench readings |
| ss_cold | 99 | 0.61% | 0.30% | 0.14% | sign-off run |
| ss_hot | 122 | 0.50% | 0.25% | 0.20% | sign-off run |
| ff_cold | 66 | 0.97% | 0.49% | 0.08% | sign-off run |

The step is finest where the spread is slowest (ss_hot needs the highest code) and coarsest at ff_cold, where the trim lands on the lowest code. Half a step, at most 0.49%, is the quantisation term. The reading of f0 at the band-pass zero-phase crossing is a few hundredths of a per cent, and the error after trim is at most 0.22% against the 3% limit. What remains of the 3% covers what the trim cannot see: f0's drift with temperature after the trim (about 0.18% per kelvin, so what is left of the 3% allows about 15 K of change after a trim at the operating temperature), ageing and the supply moving after the trim (1% from 3.0 to 3.6 V).

## Band-pass noise

The band-pass noise current from 1 kHz to 10 MHz is the sum in power of the noise of each part, which ngspice's noise analysis gives generator by generator. X2 and X3 are the two CCCDBA integrators, X1 the damping CCCDA on z1, X0 the input copier, rz1 and rz2 the capacitors' series resistors, and "others" the bias distributor, the summers, the output loads and the 100 kohm source.

| part | tt, code 87 | tt, trimmed 88 | ss_cold, trimmed 99 | ss_hot, trimmed 122 | ff_cold, code 87 |
|---|---|---|---|---|---|
| X2, integrator on C2 | 7.26 | 7.31 | 7.37 | 8.35 | 7.84 |
| X1, damping | 6.83 | 6.86 | 6.89 | 7.77 | 6.77 |
| X3, integrator on C1 | 6.08 | 6.13 | 6.06 | 6.82 | 6.63 |
| X0, input copier | 3.46 | 3.47 | 3.24 | 3.42 | 3.73 |
| rz1, rz2 | 1.03 | 1.04 | 1.12 | 1.26 | 1.04 |
| others | 0.65 | 0.65 | 0.63 | 0.72 | 0.69 |
| total, nA rms | 12.24 | 12.31 | 12.27 | 13.80 | 12.92 |

All figures are nA rms (budget run, noise_paths bench), and each total matches the noise bench's figure of the sign-off run at that corner and code. The limit is 15 nA.

### Against capacitance and bias

At a fixed f0 the loop gm must follow C, and each device's noise current density goes as its gm (thermal) at a fixed gm/ID, while the noise bandwidth is fixed by f0. The band-pass noise power therefore rises with C and with the bias together, about in proportion. At the trimmed code the budget run gives 12.87 nA with C + 10% (tt_wcs, code 102) and 11.82 nA with C - 10% (tt_bcs, code 76), which is a noise power going as C^0.85. At a fixed code, where the bias stays and f0 moves instead, the noise goes the other way (11.89 nA at tt_wcs, 12.66 nA at tt_bcs), because the band-pass's noise bandwidth follows f0.

The same scaling sets the trade against distortion. With IREF and both capacitors halved, and nothing resized, the first cut's noise fell from 18.6 to 13.7 nA at tt while its low-pass THD rose from 0.45 to 0.95% and its shape error from 21 to 43%. The changed design keeps 22 pF and 10 uA at the nominal code and takes its noise down through the devices instead: the middle stages of each mirror chain run at several times the loop current at the same density, which passes their noise scaled by 1/K,. The worst figure, 13.80 nA at ss_hot and the trimmed code, leaves 1.2 nA of the 15 nA.

The hot slow corner is the worst because the trim raises its bias by 40% over the nominal code (code 122 against 87) to make up for the mobility, and the noise power follows the bias. At 70 C and the typical transistors the trimmed noise is 13.23 nA (tt_70c, code 101) against 12.27 nA at 0 C (tt_0c, code 81).

## Q, peak gain and the other rows

| term | figure | run |
|---|---|---|
| Q at the trimmed code | 0.989 to 1.054 against 0.9 to 1.1 | sign-off run, trim bench |
| Q at the trimmed code over the single-factor corners | 0.994 (tt_wcs) to 1.050 (tt_bcs) | budget run |
| band-pass peak gain at the trimmed code | -0.24 to +0.36 dB against +-1 dB | sign-off run |
| band-pass peak gain over 30 mismatch samples at tt and ff_cold | -0.23 to +0.56 dB, sigma 0.11 and 0.13 dB, 5.0 sigma from +1 dB at ff_cold | mismatch record |
| X1's copies' lag at 1 MHz, which raises Q | 46 to 58 mrad | block benches, make blocks |
| CCCDBA p to z lag at 1 MHz | 41 to 47 mrad | crossings record, cccdba_block |
| series rppd lead at 1 MHz, w0 R C | about 41 mrad | cells/dietune.spice, about 300 ohm |
| low-pass THD, 10 uA peak at 200 kHz | 0.30 to 0.54% against 1% | sign-off run |
| supply current at tt and 3.3 V | 1106 uA against 1.5 mA | sign-off run, tran bench |
| smallest VDS - Vdsat at f0 code 511 and Q code 31 | -92 to -132 mV in X1, against the +100 mV aim | sign-off run, range bench |

The lead of the series rppd is proportional to f0 while the mirror lag is about proportional to frequency too, so their balance holds over the codes near 1 MHz. It departs toward code 511, where the peak gain and Q drift by a few per cent (Q 0.84 to 0.90 at code 511).
