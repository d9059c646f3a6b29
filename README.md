# dietune

dietune is a current-mode universal biquad for IHP SG13G2, built from sg13_hv devices on a 3.0 to 3.6 V supply for 0 to 70 C. It is an electronically tunable channel filter at 1 MHz with a Q of 1, meant to replace the off-chip ceramic filter in the low-IF section of a receiver. Its main figure is f0 after trim, within 3% of 1.0 MHz at every corner.

The circuit is the two-CCCDBA, two-CCCDA, two-grounded-capacitor biquad of Tsukutani ("Electronically tunable CCCDBA-based current-mode universal biquad circuit", sections II and III), changed so that the damping CCCDA X1 draws its current from the first integrator's node z1. Each terminal is a class-AB MOS translinear loop whose resistance falls with its bias current (as its inverse square root in strong inversion, faster toward weak inversion), so f0 follows the f0 bias current and Q follows the ratio of the f0 current to the Q current. The bias distributor sets I_f0 = (f0code + 1) IREF/88 (10 uA at the nominal code 87) and I_Q = I_f0 (qcode + 3)/32; three Q DAC units stay on at every Q code, which keeps the damping from falling toward nothing at the low codes. The nominal Q code is 12. The low-pass and band-pass outputs are taken directly, and three class-AB summing mirrors form the high-pass, band-stop and all-pass outputs.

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

| instance | cell | connections |
|---|---|---|
| X0 | cccda_input | n0 takes iin, four outputs deliver -I_in to n3 and the three summers; it has no p loop |
| X3 | cccdba | p3 from X2.w1, n3 takes -I_in, z1 on C1, w2 to X2.n, two -I_p3 copies to ilp and the high-pass summer, w1 open |
| X1 | cccda | p1 on z1, so the current it draws (I_d = V1/R_p1) is the damping; five +I_d copies to ibp, the high-pass and band-stop summers and twice the all-pass summer; n1 and zp1 tied to vmid |
| X2 | cccdba | n2 from X3.w2, z2 on C2, w1 to X3.p, p2 and w2 open |

dietune has two modes. In manual mode the f0 and Q codes are static pins and the trim is a procedure that the system runs (read f0 at the nominal code, estimate the code from the square-root law, step one code at a time to the code nearest 1.0 MHz). In tune mode (the tune pin high, with vddd and the 16 MHz reference clock present) a self-calibrating loop sets the f0 code and the Q code stays on its pins.

## Self-calibrating f0 loop

In tune mode the f0 code comes from a loop that locks f0 to the receiver's 16 MHz reference clock, so no trim is needed. A master, a third instance of the drawn CCCDBA fed by its own output of the f0 DAC, holds its z terminal on a reference step V_s and integrates the z current on one cap_cmim plate C_m of the integrators' shape for eight clock periods, T = 500 ns. The master's voltage V(T) = V_s T / (R C_m) is held against the full scale m V_s by a clocked comparator, and the logic moves the code until R C_m = T/m, which sets f0 = m C_m / (2 pi C T) from a ratio of cap_cmim plates and the clock. The temperature coefficient of mobility drops out. A probe current of half an f0 LSB goes into the master only, in and out on alternate frames, so that the logic compares the master at c - 1/2 and c + 1/2 while the filter stays at code c: the code moves only when both readings agree, and so it rounds to the nearest code and holds once locked, except where the balance lies within the comparator's noise of a half code. There the code can move between those two codes, and locked falls while it does.

```
             vdd domain                                               vddd domain (1.2 V)
  f0c0..8 ------------------------+
                                  v
  [bias] f0 DAC --if0a, if0b--> X2, X3       [codemux] <--- loop0..8 --[levelup]x9--- code0..8
     |  ^                                       | sel                                      ^
     |  +----- dac0..8 ------------------------+                                          |
     +--if0m (+- probe)--> [cccdba master] z --> [tune_master] C_m, step, memory           |
                                                   | vout, vlow, vhigh                     |
                                                   v                                       |
                                            [tune_comparator] --decision--[leveldown]--> [tune.sv]
                                                   ^                                       |  ^
               reset_m, integrate, strobe, probe --+------------------[levelup]x4---------+  |
  tune --> [supply_good] --> sel, run --[leveldown]---------------------------------------->+  |
  clk --> [clock_detect] --> clock_ok --[leveldown]----------------------------------------->+  |
  clk, rst_n --------------------------------------------------------------------------------+
```

| block | cell | contents |
|---|---|---|
| master core | cccdba | a third instance of the drawn core (extracted in every bench), its buffer w2 driving its own n terminal as X3 drives X2 |
| master support | tune_master | rppd reference string with the step, the baseline and the comparator's two reference taps; a two-stage amplifier that holds z on the step through a cascode; C_m; an offset memory that samples the baseline current during reset; three matched followers to the comparator |
| comparator | tune_comparator | auto-zeroed, correlated double sampling preamplifier on cap_cmim input capacitors, a second stage and a clocked latch |
| level shifters | levelup, leveldown | one bit from vddd to vdd (held low while vddd is absent) and from vdd to vddd |
| code selector | codemux | the pins' code in manual mode, the loop's code in tune mode; select from the vdd domain |
| supply detectors | supply_good | vddd-good and vdd-good; tune, sel and run from them |
| missing-clock detector | clock_detect | clock_ok falls 1 to 2 us after the clock stops low (detectors block bench, schematic). A clock stopped high is not detected, and locked then stays high. |
| bias distributor | bias | a third f0 output (if0m) drawn as the two integrator outputs, with the half-LSB probe, and a fixed current for the master's support (im) |
| logic | rtl/tune.sv | 16-clock frames (reset, integrate, strobe), search by successive approximation from code 256, then tracking one code at a time with the probe, lock after eight consistent pairs away from codes 0 and 511 |

| pin | direction | description |
|---|---|---|
| vddd | supply | 1.2 V for the logic, 1.08 to 1.32 V |
| clk | input | reference clock, 16 MHz, 1.2 V CMOS |
| tune | input | 1 selects the loop's code, 0 the code pins; a vdd-level static pin |
| rst_n | input | resets the logic, which then searches again; hold low after power-up until the supplies have settled; 1.2 V |
| locked | output | the code has held with decisions of both signs over the lock window; 1.2 V |
| code0 to code8 | output | the code that drives the DAC in tune mode; 1.2 V |

The logic is rtl/tune.sv with its two synchronisers (rtl/tune_sync.sv); rtl/tune_cosim.sv wraps it in one input and one output vector for d_cosim, and benches/tune_logic.spice bridges it into ngspice. Its self-checking bench (rtl/tune_tb.sv) and reset test (rtl/tune_reset_tb.sv) run in Icarus, and `python3 -m dietune.logic flow` takes it through the kit's stock OpenROAD flow (flow/).

## Results

The datasheet of the IP, with every figure's run and source, is `doc/datasheet.md`.

Every figure below is from `signoff run signoff/dietune.toml` as `.ci/run` runs it on a clean clone with an empty HOME (the commit that gave the lock deck its analog step tolerance), on the transistor netlists with the extracted CCCDBA core (C only) in all three CCCDBA instances and the other cells from their schematics, at the four corners of the specification (tt; ss at 3.0 V, 0 and 70 C with the slow passives; ff at 3.6 V, 0 C with the fast passives), with fixed-seed mismatch where a row asks for it. The rows noise, thd and function are the worse of the nominal codes and the code that the trim picks at that corner.

| row | limit | worst | where | state |
|---|---|---|---|---|
| f0 after trim, distance from 1.0 MHz | 3% | 0.19% | tt | met |
| Q at the trimmed code | 0.9 to 1.1 | 1.031 to 1.055 | ff_cold | met |
| band-pass peak gain | +-1 dB | -0.14 to +0.46 dB | ff_cold | met |
| band-pass peak gain, 8 mismatch samples | +-1 dB | -0.11 to +0.20 dB | tt | met |
| f0 at the range_low code | 600 kHz or less | 599.1 kHz | ss_cold | met |
| f0 at code 511 | 1800 kHz or more | 2159 kHz | ss_hot | met |
| Q at the range_low code, at code 511 | 0.8 to 1.25 | 1.05 to 1.08, 0.96 to 1.02 | ss_hot | met |
| f0 step nearest 600 kHz | 3% | 2.23% | ff_cold | met |
| f0 DAC falls over 512 codes, and over 10 mismatch samples | 0 | 0 | every corner | met |
| low-pass THD, 10 uA peak at 200 kHz | 1% | 0.67% | ss_hot | met |
| band-pass noise, 1 kHz to 10 MHz | 15 nA rms | 13.58 nA | ss_hot | met |
| supply current, tt, 3.3 V | 1.5 mA | 1362 uA | tt | met |
| whole filter from power-up, 1 MHz tone error | 1 dB | 0.57 dB | tt | met |
| power-up against the small-signal response | 1 dB | 0.17 dB | tt | met |
| shape error of the five outputs, f0/4 to 4 f0 | 15% | 15.02% in this run; 11.81% after attempt 5 (below) | ff_cold, code 68 | met after attempt 5 |
| band-pass ringing after a step, code 511 and the highest Q | 1% | below 2e-4 % | every corner | met |
| model f0 against the transistors, range_low, trimmed and top codes | 2% | 0.77% | ss_hot | met |
| stretch: low-pass THD | 0.3% | 0.67% | ss_hot | missed |
| stretch: f0 drift, 0 to 70 C | 10% | 12.8% | ff_cold | missed |

The commit after that run lengthened the rppd in series with each integrating capacitor from l = 2.0 to 2.5 um (293 to 358 ohm), whose lead takes back the lag that the redrawn core's dummies add (function, attempt 5). On it, one run of each bench at the four corners without mismatch (`signoff sim signoff/dietune.toml ac noise thd range step tran --corner tt,ss_cold,ss_hot,ff_cold --samples 0`) reads the shape error at 9.56 to 11.81% (ff_cold), Q at the trimmed code 1.014 to 1.043, the band-pass peak gain -0.33 to +0.34 dB, Q at the range_low code 1.04 to 1.07 and at code 511 0.93 to 0.98, low-pass THD 0.40 to 0.66%, band-pass noise 11.2 to 13.5 nA, the supply at tt 1362 uA, the 1 MHz tone error at tt 0.43 dB and the power-up error 0.10 to 0.16 dB; the full sign-off run of this commit is the next one.

The untrimmed f0 at the nominal codes runs from 797 kHz (ss_hot) to 1166 kHz (ff_cold), and the trim picks codes 68 (ff_cold) to 126 (ss_hot) and lands within 0.19% of 1.0 MHz (same run). The highest Q that the codes allow (f0 code 0, Q code 0) is 7.5 to 8.4. At f0 code 511 and Q code 31 the smallest VDS - Vdsat reads +96.1 mV (ss_hot, in X2's buffer feed) to +161.1 mV (tt) in the same run, as in the first release, against an aim of +100 mV (listed as x1_headroom); X1's own smallest margin there is +109 mV. The figure leaves out the loop's devices and the missing-clock detector, whose timing device is meant to sit out of saturation with the clock stopped. Every row that is not met, and every part of the specification not yet built, stands in `signoff/pending` with its reason.

### Tune mode

The loop's rows run at the four corners without mismatch, the logic acting by d_cosim (tune bench of the same sign-off run, schematic with the extracted core in all three CCCDBA instances), except the mismatch row, which runs the master at forced codes over eight fixed-seed samples at tt (tune_balance bench), and the logic's rows (logic and flow benches).

| row | limit | tt | ss_cold | ss_hot | ff_cold | state |
|---|---|---|---|---|---|---|
| f0 at the code held once locked, from 1.0 MHz | 3% | 0.19% (code 91) | 0.71% (code 103) | 0.67% (code 127) | 0.76% (code 67) | met |
| code span from lock to the end of the run | 1 | 0 | 0 | 0 | 0 | met |
| f0 at the master's balance code, 8 mismatch samples | 3% | 0.20 to 3.09% | | | | missed |
| failed checks of the logic's bench, unknown outputs after reset | 0, 0 | 0, 0 | | | | met |
| routing, DRC and antenna violations of the logic | 0 | 0 | | | | met |
| worst setup and hold slack, slow and fast views with a 5% derate | 0 ns or more | 9.497 ns, 0.131 ns | | | | met |

| aim | goal | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| lock time | 30 us | 18.4 us | 18.4 us | 20.4 us | 18.4 us |
| largest clock-related tone at any output, tune mode, no input | 10 nA | 0.21 nA | 0.20 nA | 0.20 nA | 0.20 nA |
| supply in tune mode | 1.3 mA at tt | 1422 uA | 1475 uA | 1709 uA | 1247 uA |
| code at the DAC after a power-up with vddd at 0, against the pins | equal | equal | equal | equal | equal |
| CPU time of the tune bench a corner | 5 to 8 min | 31 min | 30 min | 30 min | 30 min |

The lock times are for rst_n released with the IP already powered. Released during a power-up, the search reads the master before it has settled and can end tens of codes high. Tracking then moves one code every two frames, so the first lock takes several times longer, and f0 is off until it does.

The lock deck keeps ngspice's analog step tolerance (trtol 7), which XSPICE would lower to 1 for the logic's digital devices; with it the logic never runs ahead of the circuit at any corner, where at trtol 1 a rejected step at a clock edge once left it 3 ns ahead at ff_cold and voided that run. The master matches the two integrators no better than they match each other, so the mismatch row misses at one sample of eight (3.09%; 3.11% with the longer series rppd), and the supply in tune mode misses its aim at tt; both stand in the pending list. Four attempts at the mismatch row are recorded with the design failures: a master of two CCCDBA cores meets it, 0.09 to 1.12% over the eight samples (tune_balance at tt on the changed netlists, extracted core), but draws about 210 uA more, which takes the manual mode past its 1.5 mA limit while the master stays powered there; the core's z-path mirrors at four times their area cut the spread from 1.61 to 0.94% on the schematic, and would need the core redrawn; the two cores with their f0 current switched off in manual mode met it in the sign-off run of commit 6042602 on a clean clone, schematic with the extracted core in all four instances and stopped in its planted faults (0.13 to 1.62%, with the four tune corners at 0.18 to 0.73% and the manual mode at 1172 uA), but with the cores unbiased the whole IP found no operating point at ss_cold in manual mode, so the master went back to one core. The tune bench's CPU time was read in the sign-off run, four to eight runs on the 8-core machine; the lock takes 20 to 21 minutes of it.

Three planted faults are patches applied by `signoff run` to a copy of the project, each saying in its first lines that it is a deliberate test bug: `tests/faults/dac_bit7_copy.patch` (a wrong copy in the f0 DAC, caught by the dac_monotonic row), `tests/faults/bias_if0b_fingers.patch` (the f0 output mirror that feeds X3 drawn with 12 fingers of 16, which the bias cell's block bench does not read, so the fitted model's f0 parts from the transistors' and the model_f0 row fails) and `tests/faults/well_tap_span.patch` (n-well taps in long PMOS groups spaced too far apart for the latch-up distance, caught by DRC).

At the crossings of the ranges every trim and range figure holds its row's limit, and the smallest VDS - Vdsat at f0 code 511 and Q code 31 reads +87 mV at ff_hot_3v0 and +95 mV at ss_hot_bcs. Over 30 fixed-seed mismatch samples the untrimmed f0 spreads by 1.06% (one sigma) at tt, the trimmed band-pass peak gain stays 4.2 sigma from +1 dB at ff_cold, and the untrimmed output offset currents are 0.56 to 2.2 uA (one sigma), largest on the band-stop and all-pass outputs.

Records outside CI, each with the run that made it: `doc/crossings.md` (each block's bench and the trim and range benches at the crossings of the ranges), `doc/mismatch.md` (30 fixed-seed samples at tt and ff_cold), `doc/budget.md` (the error budget, with the runs in `doc/budget_runs.md`), `doc/design_review.rst` (the reviews and their findings) and `doc/failures.md` (each failure met, with its cause and fix, and the attempts at each missed row in doc/attempts). The response at the typical corner is drawn in `doc/response_tt.png` (`make plots`, schematic with the extracted core).

## Model

A behavioural model in Verilog-A (`model/`, compiled by OpenVAF) stands in for each block: the CCCDBA, the CCCDA (X1), the input copier (X0), the summing mirror and the bias distributor, one module a block, each with the ports of its transistor cell. Each class-AB translinear terminal is written as its N and P halves, each an EKV current law from weak to strong inversion with its gate held by its diode (`model/law.vams`, and `dietune/law.py` for the fit), so the model distorts as the loops do. Its copies carry their gains for each half, their output conductance and their lag at 1 MHz, and the bias distributor is its law, I_f0 = gain (f0code + 1) IREF/88 with a gain that drifts with ln(code + 1), and I_Q = I_f0 (qcode + 3)/32 with each Q bit's weight. The capacitors stay the kit's cap_cmim with the series rppd.

The `model` bench fits every parameter at its own corner from DC sweeps to +-20 uA and ac runs of each block on the same netlist (the extracted CCCDBA core included), builds the model filter from the fitted modules under the cells' names, and compares its f0 with the transistor filter's at the range_low code, the trimmed code and code 511. The model's low-pass THD against the transistors' is compared by the THD record, not by this bench. `make model` compiles the modules to build/model for design work. The records that only the model can make are `make sweep` (f0 and Q at every code, `doc/code_sweep.md`, `doc/f0_code.png`, `doc/q_code.png`), `make spread` (the untrimmed f0 over corners and mismatch, `doc/spread.md`) and `make thd_record` (low-pass THD against amplitude and frequency, `doc/thd_record.md`).

## CCCDBA layout

The CCCDBA core is drawn by `layout/cccdba.py` (gdstk) as one flat cell of 226.7 x 150.8 um (34,175 um2) in eight rows of folded sg13_hv devices, NMOS below and PMOS above, picture in `doc/cccdba_layout.png`. The script reads every device size and connection from `cells/cccdba.spice` and keeps only the placement groups and the order of the rows. Each loop pair and each mirror with its copies is interdigitated about a common centroid, and the bias and feed mirrors are split over two rows. Every diffusion island is bounded by a dummy finger at each end, so no active finger of a matched group sits at an island edge. A dummy takes the net of the diffusion it abuts on its gate, source and drain, so it never conducts and LVS drops it as shorted (a gate tied off to a rail would leave it a device that the schematic lacks). Each finger's orientation is chosen for the fewest islands and then for dummies on the nets that load the loops least, and a mirror's diode fingers sit in the middle of the group, sharing their drain as the copies do. Every PMOS group with its own source sits in its own n-well tied to that source, and a substrate tie strip runs between the rows. A new or renamed device stops the script until it is given a group.

Drain and source columns rise on Metal1 to Metal2 tracks above their row, gates drop to tracks below it, and nets that join rows run on Metal3. The ports are labelled on their Metal3 lines. The netlist carries no wire estimates, because every bench of the filter simulates the extraction of the drawn core (C only).

`signoff/cccdba.toml` carries DRC, LVS and the extraction, and one row on the core alone: the complex error of the p-to-z and n-to-minus-z current transfers at 1 MHz and 10 uA of f0 bias, with z held at vmid, p and n driven from 100 kohm in parallel with 1 pF, and w1 and w2 loaded by a second CCCDBA (`benches/cccdba.sp`). From `signoff run signoff/cccdba.toml` on the extracted layout, which signs off with SIGNOFF PASS:

| corner | p to z | n to -z | limit |
|---|---|---|---|
| tt | 5.35% | 2.92% | 12% |
| ss_cold | 5.25% | 2.88% | 12% |
| ss_hot | 5.89% | 3.21% | 12% |
| ff_cold | 5.02% | 2.74% | 12% |

The 136 dummies add capacitance on the loop nodes and raise the p-to-z error by about 0.45 points against the core drawn with dummies on vss alone (4.91% at tt), all of it from the dummies' diffusion.

`make layout` draws the core into build/gds/cccdba.gds and runs `layout/rules.py`, the project's own check of two of the kit's rules (LU.b, and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2), which must report no violation.

## Use

```
make          # every bench at the typical corner, with its table (build/typical)
make test     # pytest, then signoff run on each configuration in signoff/, then the pending list
```

`make blocks` runs the block benches (CCCDBA, CCCDA, input copier, summing mirror, bias distributor, and the loop's master, comparator, level shifters, code selector and detectors) at every corner, and `make gmid` writes the gm/ID tables of the sg13_hv devices under build/gmid. `make crossings`, `make mismatch` and `make budget` write the records of the same names in doc/; they run outside CI, for 15 to 30 minutes each on 8 cores. `.ci/run` installs what the run needs and calls `make test`.

The project needs `signoff`, the sign-off tool installed on the design machines, together with ngspice 45, OpenVAF and the IHP SG13G2 kit under `PDK_ROOT`. The last line that `signoff run` prints is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block (cccdba, cccda, cccda_input, summer, bias, and the loop's tune_master, tune_comparator, levelup, leveldown, codemux, supply_good, clock_detect) and the top level dietune.spice |
| rtl | the loop's logic in SystemVerilog, one module a file, its d_cosim wrapper and its Icarus benches |
| flow | the stock OpenROAD flow's configuration, constraints and script for the logic |
| benches | the sign-off decks, the shared fixtures of the whole IP and of the loop (written by make_fixture.py), the logic's ngspice bridge, the block benches under blocks/, the CCCDBA's own bench and the corner sets of the crossings and the budget |
| dietune | Python: gm/ID tables, measurements, the trim procedure, the command benches and their posts (the loop's in tune.py, master.py and logic.py), the model's law, fits and bench, the records |
| model | the Verilog-A modules of the blocks and the law that they share |
| layout | the gdstk script of the CCCDBA core, its picture script and the project's own rule check |
| signoff | the configurations, the copies of the locked limits and the pending list |
| tests | pytest, with the project's own cases in tests/cases and the planted faults in tests/faults |
| doc | design review, failure notes and attempts, error budget, records, plots |
