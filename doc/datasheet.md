# dietune datasheet

dietune is a current-mode universal biquad for IHP SG13G2, built from sg13_hv devices, that filters a signal current at 1 MHz with a Q of 1 and delivers its low-pass, band-pass, high-pass, band-stop and all-pass responses as five output currents. f0 and Q are set by a 9-bit and a 5-bit code. In manual mode the codes are pins and a trim procedure run by the system brings f0 within 0.18% of 1.0 MHz at every corner of the specification; in tune mode a self-calibrating loop locks f0 to the receiver's 16 MHz reference clock and sets the f0 code itself. It replaces the off-chip ceramic channel filter of a low-IF receiver.

## Design

The filter is the two-CCCDBA, two-CCCDA, two-grounded-capacitor biquad of Tsukutani ("Electronically tunable CCCDBA-based current-mode universal biquad circuit", sections II and III), with the damping CCCDA X1 drawing its current from the first integrator's node z1. Each terminal is a class-AB MOS translinear loop whose resistance falls with its bias current, so f0 follows the f0 bias current and Q follows the ratio of the Q current to it.

```
          -I_in
  iin --> X0 ---+--> n3 [X3] z1 (C1) --+--> p1 [X1] --> ibp
                |     ^      |         |      (draws I_d = V1/R_p1 from z1: the damping)
                |     |      |         +--> +I_d copies to the hp, bs and ap sums
                |     |      +--> w2 --> n2 [X2] z2 (C2)
                |     |                         |
                |     +-- p3 <------------ w1 --+
                |
                |            [X3] -I_p3 --> ilp, hp sum
                +--> hp, bs, ap sums --> [summer] x3 --> ihp, ibs, iap

  iref --> [bias] --> I_f0 to X2 and X3, I_Q to X1, fixed currents to X0 and the summers
```

| block | cell | function |
|---|---|---|
| X0 | cccda_input | input copier, a class-AB input loop at a fixed bias (input resistance 1.5 kohm at tt, 1.3 to 1.7 kohm at the crossings, see Input) with four copies of -I_in |
| X3, X2 | cccdba | the two integrators on C1 and C2 (22.0 pF of cap_cmim each, with 358 ohm of rppd in series at tt), at the f0 current |
| X1 | cccda | the damping terminal on z1 at the Q current, with five copies of the band-pass current |
| xshp, xsbs, xsap | summer | class-AB summing mirrors of the high-pass, band-stop and all-pass outputs |
| xbias | bias | the f0 DAC, I_f0 = (f0code + 1) IREF/88, and the Q DAC, I_Q = I_f0 (qcode + 3)/32, with a third f0 output and a half-LSB probe for the master |
| xmcore, xmaster | cccdba, tune_master | the loop's master: a third CCCDBA that integrates its z current on one cap_cmim plate C_m for 500 ns from a reference step |
| xcompare | tune_comparator | clocked comparator with an auto-zeroed preamplifier, which holds the master's output against its full scale |
| xmux, xgood, xclock | codemux, supply_good, clock_detect | code selector, supply-good detectors and missing-clock detector, all in the vdd domain |
| level shifters | levelup, leveldown | one bit between vddd and vdd for each line that crosses |
| logic | tune (SystemVerilog, on vddd) | the frame's phases, the search and tracking of the code, and the lock flag |

In manual mode the codes are static pins and the trim is a procedure of the system. In tune mode the loop compares the master's time constant R C_m with 500 ns of the clock once a microsecond, searches the code by successive approximation from code 256 and then tracks it one code at a time. A half-LSB probe current into the master only lets it read the master at the code minus and plus half an LSB while the filter stays at its code, so the code rounds to the nearest one and holds once locked, except where the balance lies within the comparator's noise of a half code. There the code can move between those two codes, and locked falls while it does. The Q code stays on its pins in both modes.

The Tune mode section and the figures marked "with the loop" come from runs of the IP with the loop in its top level. The other sections keep the first release's runs, made on the filter before the loop was added; the run with the loop moved the manual-mode rows as the README's Results give them.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V; the loop's logic 1.08 to 1.32 V |
| vmid | input | mid-rail reference at vdd/2, supplied by the host |
| iref | input | 10 uA reference current, sunk by the IP |
| iin | input | signal current into a low-impedance node at vmid (1.5 kohm at tt) |
| ilp, ibp, ihp, ibs, iap | output | response currents into a next stage held near vmid, compliance vmid +-0.5 V (see Outputs); ibp is in phase with iin at f0 |
| f0c0 to f0c8 | input | f0 code, static CMOS levels, f0c8 the MSB; nominal code 87 |
| qc0 to qc4 | input | Q code, static CMOS levels, qc4 the MSB; nominal code 12 |
| tune | input | 1 selects the loop's code, 0 the code pins; a static CMOS level on vdd |
| vddd | supply | 1.2 V for the loop's logic, 1.08 to 1.32 V; may be absent in manual mode |
| clk | input | reference clock, 16 MHz, 1.2 V CMOS |
| rst_n | input | resets the logic, which then searches again; hold low after power-up until the supplies have settled; 1.2 V |
| locked | output | the code has held with readings of both signs over the lock window; 1.2 V |
| code0 to code8 | output | the code that the loop drives into the DAC; 1.2 V |

## Operating conditions

| quantity | range |
|---|---|
| supply | 3.0 to 3.6 V; the loop's logic 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| mid-rail | vdd/2, from a source of 10 ohm or less |
| reference current | 10 uA, from a source of 10 Mohm or more in parallel |
| reference clock | 16 MHz, for tune mode |
| signal source | a Norton current source; every figure below is for 100 kohm in parallel with 1 pF |
| output load | a class-AB current input (the summer's input loop) behind 200 fF of wiring and pad, held near vmid |

## Trim

The system trims f0 once, at its operating temperature, with its own signal source in place:

1. Set the Q code to 12 and the f0 code to 87, and read f0 as the frequency at which the band-pass output is in phase with the input.
2. Set the f0 code to (87 + 1)(1 MHz / f0)^2 - 1, rounded, and read f0 there.
3. Step the code by one toward 1.0 MHz until the reading crosses it, and keep the code whose f0 lies nearest 1.0 MHz.

At the corners the procedure picks codes 66 (ff_cold) to 122 (ss_hot) in 3 to 13 readings, and f0 moves by 0.50 to 0.97% a code near 1 MHz (trim bench readings of the sign-off run, extracted core). After the trim f0 moves by about 0.18% a kelvin (drift bench of the same run), so a change of about 15 K from the trim temperature uses the rest of the 3% limit. The source's capacitance enters through the input resistance: a 10 pF source reads f0 3.7% below a 1 pF source at the same code (see Input), so the trim must see the application's own source.

## Results

Every row of the specification below is from `signoff run signoff/dietune.toml` (the sign-off run), on the transistor netlists with the extracted CCCDBA core (C only) in all three CCCDBA instances and the other cells from their schematics, at the four corners: tt (3.3 V, 27 C), ss_cold and ss_hot (3.0 V, 0 and 70 C, slow passives) and ff_cold (3.6 V, 0 C, fast passives). The rows noise, thd and function are the worse of the nominal code and the trimmed code.

The other rows of this table are the first release's sign-off run, before the loop was added; the run with the loop (README, Results) moved each of them by little and kept it met. The longer series rppd of the integrators (function, attempt 5) moves Q at the trimmed code to 1.014 to 1.043 and the band-pass peak gain to -0.33 to +0.34 dB (ac bench at the four corners, extracted core).

| figure | limit | result | where | source |
|---|---|---|---|---|
| f0 after trim, from 1.0 MHz | 3% | 0.02 to 0.18% | ff_cold worst | sign-off run, extracted core |
| Q at the trimmed code | 0.9 to 1.1 | 1.021 to 1.044 | ff_cold highest | sign-off run, extracted core |
| band-pass peak gain at the trimmed code | +-1 dB | -0.23 to +0.38 dB | ff_cold highest | sign-off run, extracted core |
| band-pass peak gain, 8 mismatch samples | +-1 dB | -0.16 to +0.23 dB | tt | sign-off run, extracted core |
| f0 at the range_low code | 600 kHz or less | 587 to 596 kHz | | sign-off run, extracted core |
| f0 at code 511 | 1800 kHz or more | 2195 to 3280 kHz | ss_hot lowest | sign-off run, extracted core |
| Q at the range_low code and at code 511 | 0.8 to 1.25 | 1.04 to 1.07, 0.95 to 1.01 | | sign-off run, extracted core |
| f0 step near 600 kHz | 3% | 1.2 to 2.3% | | sign-off run, extracted core |
| f0 DAC falls over 512 codes | 0 | 0, at 4 corners and 10 mismatch samples | | sign-off run, schematic |
| low-pass THD, 10 uA at 200 kHz | 1% | 0.38 to 0.64% | ss_hot, code 87 | sign-off run, extracted core |
| band-pass noise, 1 kHz to 10 MHz | 15 nA rms | 11.2 to 13.4 nA | ss_hot, code 122 | sign-off run, extracted core |
| supply current at tt, 3.3 V, nominal codes | 1.5 mA | 1362 uA | | sign-off run with the loop, extracted core |
| 1 MHz tone after power-up, against the ideal | 1 dB | 0.31 dB | tt | sign-off run, extracted core |
| power-up against the small-signal response | 1 dB | 0.10 to 0.16 dB | | sign-off run, extracted core |
| shape error of the five outputs, f0/4 to 4 f0 | 15% | 9.56 to 11.81% | ff_cold, code 68 | ac bench at the four corners after function attempt 5, extracted core |
| band-pass ringing after a step | 1% | below 2e-4 % | | sign-off run, extracted core |
| model f0 against the transistors | 2% | 0.14 to 0.77% | ss_hot | sign-off run with the loop, model and extracted core |
| stretch: low-pass THD | 0.3% | 0.38 to 0.64% | ss_hot, missed | sign-off run, extracted core |
| stretch: f0 drift at a fixed code, 0 to 70 C | 10% | 12.3 to 12.8% | ff_cold, missed | sign-off run, extracted core |

## Tune mode

With tune high, vddd present and the clock running, the logic leaves reset, searches the code in nine frames of 1 us from code 256 and then tracks it. locked rises after eight consistent pairs of readings away from codes 0 and 511. clock_ok falls 1 to 2 us after the clock stops low (detectors block bench, schematic). A clock stopped high is not detected, and locked then stays high. The figures below are from the tune bench of the sign-off run at the four corners (schematic with the extracted CCCDBA core in all three instances, logic by d_cosim) and, for mismatch, the tune_balance bench at tt over eight fixed-seed samples.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lock time | 18.4 us | 18.4 us | 20.4 us | 18.4 us |
| code held | 91 | 103 | 127 | 67 |
| f0 at the code held, from 1.0 MHz | 0.19% | 0.71% | 0.67% | 0.76% |
| Q and band-pass peak gain there | 1.045, +0.16 dB | 1.032, -0.12 dB | 1.035, -0.15 dB | 1.054, +0.46 dB |
| largest clock-related tone at any output | 0.21 nA | 0.20 nA | 0.20 nA | 0.20 nA |
| supply at vdd in tune mode | 1422 uA | 1475 uA | 1709 uA | 1247 uA |
| code at the DAC after a power-up with vddd at 0 | the pins' | the pins' | the pins' | the pins' |

The lock times are for rst_n released with the IP already powered. Released during a power-up, the search reads the master before it has settled and can end tens of codes high. Tracking then moves one code every two frames, so the first lock takes several times longer, and f0 is off until it does.

The logic never ran ahead of the circuit at any corner (the bench's check allows 2 ns). Over eight mismatch samples at tt the master's balance code gives 0.20 to 3.09% (tune_balance bench), one sample past the 3% limit. The comparator's offset after auto-zero is -0.03 to +0.22 mV over eight samples at tt against a full scale of 487 to 586 mV (its block bench). The tones are read over 2 us of the whole IP in tune mode at the code held, with the logic's lines replayed and no input.

## Untrimmed f0 spread

| source | run | untrimmed f0 at codes 87, 12 |
|---|---|---|
| transistors, four corners | sign-off run, extracted core | 811 kHz (ss_hot) to 1188 kHz (ff_cold) |
| model, four corners and three crossings | `make spread`, fitted to the extracted core | 811 to 1187 kHz; within 0.35% of the transistors at every corner |
| transistors, 30 mismatch samples at tt | `make mismatch`, extracted core | 990.2 kHz mean, 1.06% sigma |
| transistors, 30 mismatch samples at ff_cold | `make mismatch`, extracted core | 1186 kHz mean, 1.12% sigma |
| model, 30 mismatch samples of the block benches at tt | `make spread` | 991.6 kHz mean, 1.02% sigma |

The error budget splits the spread by term: the capacitors move f0 by -8.3 and +10.0% at their corners, temperature by +5.3 and -7.9% at 0 and 70 C, the transistor corners by 2.2 to 2.3% and the supply by 1% (budget.md, from `make budget`). The model's f0 against each code is in code_sweep.md.

## Output offset currents

Untrimmed DC output currents with no input, at the nominal codes, in nA. The schematic and the extracted core give the same offsets within 0.03 nA, because the extraction adds capacitance only (`signoff sim signoff/dietune.toml offset --corner tt,ss_cold,ss_hot,ff_cold --samples 0`, with and without `--schematic`; the table is the extracted run).

| corner | lp | bp | hp | bs | ap |
|---|---|---|---|---|---|
| tt | +119 | +84 | -209 | -89 | -173 |
| ss_cold | +42 | +220 | -235 | -193 | -414 |
| ss_hot | +89 | +157 | -220 | -132 | -289 |
| ff_cold | +173 | -21 | -198 | -24 | -3 |
| one sigma over 30 mismatch samples, tt | 972 | 558 | 1580 | 1641 | 1955 |
| one sigma over 30 mismatch samples, ff_cold | 1078 | 617 | 1796 | 1880 | 2235 |

The mismatch figures are from `make mismatch` (extracted core). The offsets are set by mismatch more than by the design: the high-pass, band-stop and all-pass outputs, which sum copies from X0, X1 and X3, reach 3.8 to 4.8 uA in the worst of the 30 samples, about half the 10 uA signal of the THD row. A next stage that is DC-coupled must take that, or the outputs must be AC-coupled.

## Band-pass noise

The band-pass output noise current from 1 kHz to 10 MHz is 12.10 nA rms at tt and the trimmed code 88, and 13.39 nA at ss_hot and code 122, the worst of the corners (sign-off run, extracted core). Its density is 50 pA/rtHz at 1 kHz, falls as about 1/f toward 100 kHz, is 8.2 pA/rtHz at 1 MHz and stays at a few pA/rtHz up to 10 MHz, where the band-pass transfer falls, so more than half of the noise power lies between 1 and 10 MHz; the integral of the density matches the noise bench within 0.06% (`make curves`, noise_density bench, tt, code 88, extracted core). The integrators X2 and X3 and the damping X1 carry most of it, 7.3, 6.1 and 6.5 nA at tt (budget.md).

![Band-pass noise density at tt](curve_noise_tt.png)

## Tuning

f0 follows the f0 code as about (code + 1)^0.6 near the nominal code and faster toward code 0, from 20 to 33 kHz at code 0 to 2.2 to 3.3 MHz at code 511 over the corners, and never falls from one code to the next (`make sweep`, model at every code). Q at the nominal Q code stays between 0.98 and 1.23 over all the f0 codes. At the trimmed code Q runs from 3.1 to 4.1 at Q code 0 to 0.63 to 0.66 at Q code 31, as tabled in code_sweep.md.

![f0 against f0 code, model](f0_code.png)

![Q against Q code at the trimmed f0 code, model](q_code.png)

The band-pass peak gain falls with the f0 code, from +0.58 to +0.93 dB at code 0 to -0.90 to -1.60 dB at code 511, and leaves -1 dB above about code 310 at ss_cold, 360 at ss_hot and 445 at tt. The supply current rises with the f0 code from 451 uA at code 0 to 1072 uA at code 87 and 3.8 mA at code 511 at tt, because every loop and its copies run at the f0 current (`make curves`, codes bench, four corners, extracted core). These curves precede function attempt 5, whose longer series rppd adds lead and lowers Q at code 511 to 0.93 to 0.98 (range bench), so the top codes' peak gain now lies lower; the codes bench was not re-run.

![Band-pass peak gain and supply current against f0 code](curve_codes.png)

## Input

The input resistance at iin is 1.49 kohm at tt with a phase under 0.3 degrees from 10 kHz to 10 MHz (1.33 to 1.72 kohm at the crossings of the ranges, input copier's block bench, `make crossings`, schematic). With 100 kohm of source resistance it takes about 1.5% of the signal current. The source's capacitance forms a divider with it: f0 read against the source current is 999.1 kHz with 1 pF, 994.7 with 2 pF, 981.9 with 5 pF and 961.7 kHz with 10 pF, while f0 against the current that reaches the pin stays at 1003 kHz and the peak gain moves by 0.04 dB (`make curves`, impedance bench, tt, code 88, extracted core).

![Input impedance and f0 against the source capacitance](curve_source_tt.png)

## Outputs

With a DC input of +-10 uA, every output stays within 0.94% of 10 uA over vmid +-0.5 V at ss_cold and within 0.83% at tt. The low-pass output at +10 uA has the least room, up to vmid + 0.53 V at ss_cold. A DC input leaves the band-pass and high-pass outputs without signal, so their compliance is read with a tone instead: a 10 uA peak tone at f0 on the band-pass output and at 4 f0 on the high-pass output changes by at most 0.12% with the pin held at vmid - 0.5 V or vmid + 0.5 V against vmid (tone_compliance bench of `signoff sim benches/datasheet.toml`, tt and ss_hot at their trimmed codes, extracted core).

X1's copies are also read alone with +-10 uA in p and their pins at vmid and vmid +-0.5 V (cccda_block bench, schematic). At -10 uA the sinking copy whose pin sits at vmid - 0.5 V (xzbottom4) keeps +53 to +147 mV of VDS - Vdsat at tt, ss_cold and ff_cold and falls 11.5 mV short of saturation at ss_hot, where its copy gain is 1.011. The tone readings above show no loss at that pin level, and the shortfall is listed as x1_copy_compliance.

![Output current error against output voltage](curve_compliance.png)

The response at tt and the nominal codes is drawn below (`make plots`, ac bench, tt, extracted core).

![Response of the five outputs at tt](response_tt.png)

## Supply rejection

The output current per volt of ripple on vdd, at the trimmed code, with the next stages on a supply of their own (supply_rejection bench of `signoff sim benches/datasheet.toml --corner tt,ss_cold,ss_hot,ff_cold`, with the loop, extracted core). Each figure is the worst of the four corners, in nA per V.

| output | 100 kHz | f0 | 4 f0 |
|---|---|---|---|
| ilp | 546 | 1205 | 3104 |
| ibp | 268 | 1852 | 2067 |
| ihp | 503 | 1752 | 1233 |
| ibs | 191 | 1967 | 1920 |
| iap | 453 | 3822 | 3991 |

10 mV of ripple at f0 therefore gives at most 38 nA on the all-pass output, against the 10 uA full scale. vmid and IREF come from the receiver and are not included.

## Mid-rail tolerance

vmid is held at vdd/2 in every bench. With vmid moved from vdd/2 at ss_hot, the corner with the least headroom, the trim lands within 0.25% of 1.0 MHz, Q stays 1.020 to 1.024 and the band-pass peak gain -0.21 to -0.27 dB from -150 mV to +150 mV, while f0 at code 511 stays above 1800 kHz from -150 mV to +100 mV (1930 kHz at +100 mV, 1473 kHz at +150 mV). The smallest VDS - Vdsat at f0 code 511 and Q code 31 is +1.6, +49 and +97 mV at -150, -100 and -50 mV, and +36, -22 and -66 mV at +50, +100 and +150 mV. The rows read here therefore hold for vmid within -150 mV and +100 mV of vdd/2, and every device at the top codes stays saturated within -150 mV and +50 mV (midrail bench of `signoff sim benches/datasheet.toml`, ss_hot, extracted core). The other rows (THD, noise, range_low, step) were not run with vmid moved.

## Distortion

Low-pass THD at 10 uA peak and 200 kHz is 0.24 to 0.64% over the corners and the judged codes, with the third harmonic made at z2, where X2's buffer and X3's p terminal carry the integrator current in series (sign-off run). Its dependence on amplitude and frequency is in thd_record.md (`make thd_record`). The record was taken on the model at all four corners, because the model's THD at the thd bench's point lies within a factor of 2 of the transistors'; it reads 1.4 to 1.7 times theirs there, so the record errs on the high side. At tt and the trimmed code the model gives 0.13% at 50 kHz and 1.34% at 500 kHz for 10 uA, and 0.02% at 1 uA and 1.9% at 20 uA at 200 kHz.

![Low-pass THD against input amplitude at 200 kHz](thd_amplitude.png)

## Retune

A step of the f0 code from 88 to 120 with a 1 MHz tone of 5 uA at the input settles within 1% of the new output amplitude in 0.98 us or less on the band-pass and low-pass outputs, and in 1.0 us or less on the step back. The band-pass amplitude moves from 5.04 to 4.56 uA and the low-pass from 5.18 to 5.77 uA, and both return within 3e-7 (`make curves`, retune bench, tt, extracted core). A code change therefore costs about a microsecond of output.

![Retune transient](curve_retune_tt.png)

## Supply current

The IP draws 1362 uA at tt, 3.3 V and the nominal codes in manual mode (sign-off run on a clean clone, tran bench), of which the loop's master, comparator and detectors take about 290 uA; the first release drew 1071 uA. The current grows with the f0 code (above).

## Area

| part | area | source |
|---|---|---|
| CCCDBA core, drawn | 226.7 x 150.8 um, 34,175 um2 | bounding box of the cell that `layout/cccdba.py` draws (`make layout`) |
| three CCCDBA (X2, X3 and the master's core) | 102,525 um2 | drawn core |
| X1, X0, three summers and the bias distributor | about 88,700 um2 | estimate: their device areas (25,700 um2) times 3.45, the ratio of the drawn CCCDBA's area to its device area (34,175 to 9,905 um2) |
| C1 and C2, eight cap_cmim plates of 60.6 um | 29,379 um2 | cell netlist |
| the loop's analog blocks: the master's support with its rppd reference string, the comparator, the code selector, the supply-good and missing-clock detectors, 16 level shifters and the reset and integrate gates | about 26,600 um2 | estimate: their device areas (7,700 um2, of which 4,200 um2 rppd) times 3.45, as above |
| their cap_cmim plates: C_m, the master's other capacitors, the comparator's and the clock detector's | 10,532 um2 | cell netlists |
| logic, placed and routed | 152.0 x 152.0 um, 23,101 um2 | die of the stock OpenROAD flow (`python3 -m dietune.logic flow`, final report), holding 4,282 um2 of standard cells, 32% of its core |
| whole IP | about 0.28 mm2 | estimate, before wiring between blocks |

A device area is the sum over the cell netlists of each transistor's gate (W x L) with its source and drain areas, and of each rppd's w x l. Only the CCCDBA core and the logic are drawn; the other figures are an estimate and carry its uncertainty.

![CCCDBA core layout](cccdba_layout.png)

## Model

A Verilog-A model of every block (model/, compiled by OpenVAF) is fitted at each corner to DC sweeps to +-20 uA and ac runs of the blocks on the same netlist. Its f0 agrees with the transistors within 0.77% at the range_low, trimmed and top codes at every corner (model bench of the sign-off run) and its Q within 0.8% (budget.md tables each corner), and its low-pass THD reads 1.4 to 1.7 times the transistors' at the thd bench's point (THD record). The code sweep, the untrimmed spread over mismatch and the THD record are taken on it.

## Known limits

- Over mismatch the loop's f0 reaches 3.09% at one sample of eight at tt, because the master matches the integrators no better than they match each other (tune_balance bench).
- The supply in tune mode is 1422 uA at tt, above the 1.3 mA aim, and the master and comparator draw about 290 uA in manual mode too.
- At f0 code 511 and Q code 31, X2's buffer feed keeps 96 mV above Vdsat at 3.0 V on the slow hot corner, 4 mV short of the 100 mV aim (range bench of the sign-off run, extracted core); X1 keeps about 109 mV there (its own reading in the record of the third headroom attempt).
- At f0 code 0 and Q code 0, a 5 uA input step (45 times the f0 current) leaves the band-pass in a limit cycle of about 0.25 uA at 90 kHz, 400 us after the step (a 400 us transient of the filter through the bench fixture at tt, extracted core); steps in proportion to the f0 current decay (step bench of the sign-off run).
- The band-pass peak gain leaves +-1 dB above about code 310 on the slow cold corner, and is -1.60 dB there at code 511 (codes bench of `make curves`) before the longer series rppd, after which the gain at the top codes lies lower at every corner, ff_cold included.
- f0 at a fixed code falls 12.3 to 12.8% from 0 to 70 C (drift bench of the sign-off run), so the trim holds for about 15 K of change.
