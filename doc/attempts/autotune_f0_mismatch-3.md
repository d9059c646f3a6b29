# autotune_f0_mismatch, attempt 3: larger z-path mirrors in the CCCDBA

The master's z current and the integrators' come through the CCCDBA's current mirrors, and these set its matching: the n-terminal mirrors top_n and bottom_n copy 1:1 into z with 18u/1u PMOS and 16u/2u NMOS, whose threshold mismatch from the kit's area law (4.5 and 7 mV um) gives about 1.35% and 1.9% of current at one sigma for a pair at their gm/ID of 9 and 11, so about 1.2% for the class-AB sum, estimated from the kit's area law; the p path passes two such mirrors in series.

**Change.** In the cccdba cell, every device of the mirror families on the z paths, with their inverted copies to keep the ratios (top_p, topcopy_p, inv1_top, inv2_top; bottom_p, bottomcopy_p, inv1_bottom, inv2_bottom; topturn_p, zbottom_p; bottomturn_p, ztop_p; top_n, ztop_n; bottom_n, zbottom_n), at twice its width and twice its length: the same W/L and VDS - Vdsat, four times the area, so half the threshold mismatch. The cell's layout is not redrawn for it, so the change runs on the schematic in all three instances; the run without the change on the schematic gives the baseline, since the extracted netlist lists its devices in another form and so draws other mismatch.

**Run.** `signoff sim signoff/dietune.toml tune_balance --corner tt -j 2 --schematic`, with and without the change (eight fixed-seed samples each). The change keeps every instance's name and order, so each sample draws the same random numbers in both runs, and only the devices' areas scale them.

**Figure.** With the change 1.37 to 3.93% over the eight samples (sample 7 worst, code 92, 1039.3 kHz), and f0 at the balance code spreads by 9.6 kHz (0.94%) at one sigma; without it 1.57 to 6.36% (sample 7 worst, code 93, 1063.6 kHz), spreading by 16.7 kHz (1.61%). Both schematic runs read high throughout (means of 1024.8 and 1037.2 kHz), where the extracted core reads 0.19% at tt without mismatch, so only the spreads of the two schematic runs compare, and the worst sample's figure does not stand for the drawn core. The spread falls by 42%, but the row is judged on the drawn core, and the larger mirrors add four times their gate capacitance to the CCCDBA's internal nodes, where the extracted core's lag already set the function row's margin (11.81% at ff_cold against 15%). Not adopted: it needs the core's layout redrawn and every row of the manual mode run again on the new extraction.
