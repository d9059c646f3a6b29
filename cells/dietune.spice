* dietune current-mode universal biquad, top level

.subckt dietune iin ilp ibp ihp ibs iap iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8
+ qc0 qc1 qc2 qc3 qc4 vdd vss vmid

* bias distributor
xbias iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4
+ if0a if0b iq ix0 is1 is2 is3 vdd vss bias

* input copier, n0 takes the input
x0 iin n3 hpin bsin apin ix0 vdd vss vmid cccda_input

* integrator on C1, p3 from X2, n3 takes -I_in, w1 open
x3 w21 n3 z1 w31 w32 ilp hpin if0b vdd vss vmid cccdba

* damping, p1 on z1
* the current that X1 draws from z1 is the damping itself, so no copy returns to n3
x1 z1 vmid vmid ibp hpin bsin apin apin iq vdd vss vmid cccda

* integrator on C2, p2 and w2 open, its -I_p copies idle
x2 p2 w32 z2 w21 w22 vmid vmid if0a vdd vss vmid cccdba

* summing mirrors
xshp hpin ihp is1 vdd vss vmid summer
xsbs bsin ibs is2 vdd vss vmid summer
xsap apin iap is3 vdd vss vmid summer

* integrating capacitors, four cap_cmim plates each, repeated rather than m
* 22.0 pF each at 1.5 fF/um2; the rppd in series (about 300 ohm) gives a phase lead of w0 R C, 0.041 rad at 1 MHz, against the lag of the mirrors
xr1 z1 z1c vss rppd w=2u l=2u
xr2 z2 z2c vss rppd w=2u l=2u
xc1a z1c vss cap_cmim w=60.6u l=60.6u
xc1b z1c vss cap_cmim w=60.6u l=60.6u
xc1c z1c vss cap_cmim w=60.6u l=60.6u
xc1d z1c vss cap_cmim w=60.6u l=60.6u
xc2a z2c vss cap_cmim w=60.6u l=60.6u
xc2b z2c vss cap_cmim w=60.6u l=60.6u
xc2c z2c vss cap_cmim w=60.6u l=60.6u
xc2d z2c vss cap_cmim w=60.6u l=60.6u

* estimated wire loads, about 0.2 fF/um of routing between blocks
xw_z1 z1 vss cparasitic c=40f
xw_z2 z2 vss cparasitic c=40f
xw_n3 n3 vss cparasitic c=30f
xw_w21 w21 vss cparasitic c=20f
xw_w31 w31 vss cparasitic c=20f
xw_w32 w32 vss cparasitic c=20f
xw_hpin hpin vss cparasitic c=30f
xw_bsin bsin vss cparasitic c=20f
xw_apin apin vss cparasitic c=20f
xw_iin iin vss cparasitic c=20f
xw_if0a if0a vss cparasitic c=20f
xw_if0b if0b vss cparasitic c=20f
xw_iq iq vss cparasitic c=20f
xw_ix0 ix0 vss cparasitic c=20f
.ends
