# noise, attempt 5: scaled middle stages and a quieter X1 bias

The second attempt of the changed design.

**Change.** A mirror chain of diode, copy, diode and copy at unity gain passes the noise of its two middle devices scaled by 1/K when they run at K times the current at the same density. The copies into the turn stage and the turn diodes run at four times the loop current in X1 and at twice in the CCCDBA's p path; the output and z copies keep their sizes, and so does every VDS. X1's reference and tap run at 8 ib, and its feed, sink and both diodes at eight times its output pair. The series rppd went from l = 1.8 um to 2.0 um (about 300 ohm), whose extra lead takes back the lag that the larger middle stages add. A level-shifted input for X1's constrained diodes was built and measured first and dropped: it saved 2.8 nA^2 while its shift sources added 3.9 nA^2, and it took the headroom at Q code 31 from -197 to -336 mV.

**Run.** `signoff sim signoff/dietune.toml trim range dac ac thd noise tran step --corner tt,ss_cold,ss_hot,ff_cold --samples 0 -j 2` on the schematic with the extracted CCCDBA core, the worse of the nominal and the trimmed code.

**Figure.** 13.90 nA at ss_hot, trimmed code 122; 12.45 nA at tt, 12.35 nA at ss_cold and 13.05 nA at ff_cold (nominal code). The row is met. By block at ss_hot, code 121: X1 8.09, X2 8.20, X3 6.73 and X0 3.39 nA.
