* dietune current-mode universal biquad, top level

* self-calibrating f0 loop: the bias distributor with the master's f0 output, the master and
* its comparator, the code selector, the supply detectors and the level shifters to the logic;
* the missing-clock detector sits at the top, beside the clock pin

.subckt dietune_loop iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8
+ qc0 qc1 qc2 qc3 qc4 if0a if0b iq ix0 is1 is2 is3 vddd clock_ok tune
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8
+ logic_reset_m logic_integrate logic_strobe logic_probe logic_run logic_decision logic_clock_ok vdd vss vmid

* mode and supplies
xgood tune vddd sel run vddd_good vdd_good vdd vss supply_good

* lines from the logic, held low while vddd is absent
xup_code0 logic_code0 vddd_good loop0 vddd vdd vss levelup
xup_code1 logic_code1 vddd_good loop1 vddd vdd vss levelup
xup_code2 logic_code2 vddd_good loop2 vddd vdd vss levelup
xup_code3 logic_code3 vddd_good loop3 vddd vdd vss levelup
xup_code4 logic_code4 vddd_good loop4 vddd vdd vss levelup
xup_code5 logic_code5 vddd_good loop5 vddd vdd vss levelup
xup_code6 logic_code6 vddd_good loop6 vddd vdd vss levelup
xup_code7 logic_code7 vddd_good loop7 vddd vdd vss levelup
xup_code8 logic_code8 vddd_good loop8 vddd vdd vss levelup
xup_reset_m logic_reset_m vddd_good reset_up vddd vdd vss levelup
xup_integrate logic_integrate vddd_good integrate_up vddd vdd vss levelup
xup_strobe logic_strobe vddd_good strobe vddd vdd vss levelup
xup_probe logic_probe vddd_good probe vddd vdd vss levelup

* master phases, held in reset while the loop is idle
* C_m, the memory gate and the comparator's sampling nodes stay driven in manual mode; reset
* passes an inverter and a nand, integrate a nand and an inverter, so their edges keep the
* levelups' skew
* gates of minimum length, each PMOS twice its NMOS for equal edges at about 20 fF of line;
* the two-high stacks at 2u so that the nand's edge keeps pace with the inverter's
xrsti_n reset_upb reset_up vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsti_p reset_upb reset_up vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn_a reset_m reset_upb rstns vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstn_b rstns run vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstp_a reset_m reset_upb vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstp_b reset_m run vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xintn_a integrate_n integrate_up intns vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xintn_b intns run vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xintp_a integrate_n integrate_up vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xintp_b integrate_n run vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xinti_n integrate integrate_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinti_p integrate integrate_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* lines to the logic
xdown_run run logic_run vddd vdd vss leveldown
xdown_decision decision logic_decision vddd vdd vss leveldown
xdown_clock_ok clock_ok logic_clock_ok vddd vdd vss leveldown

* code selector
xmux f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 loop0 loop1 loop2 loop3 loop4 loop5 loop6 loop7 loop8 sel
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 vdd vss codemux

* bias distributor
xbias iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 qc0 qc1 qc2 qc3 qc4 probe
+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd vss bias

* master: a third cccdba whose buffer w2 drives its own n terminal, as X3 drives X2,
* while tune_master holds z on the reference step and integrates the z current on C_m
xmcore mp mn mz mw1 mn vmid vmid if0m vdd vss vmid cccdba
xmaster mz mz vout vlow vhigh reset_m integrate im vdd vss tune_master
xcompare vout vlow vhigh reset_m strobe decision vdd vss tune_comparator

* estimated wire loads
xw_if0m if0m vss cparasitic c=20f
xw_im im vss cparasitic c=20f
xw_mz mz vss cparasitic c=20f
xw_mn mn vss cparasitic c=10f
xw_mp mp vss cparasitic c=5f
xw_mw1 mw1 vss cparasitic c=5f
xw_vout vout vss cparasitic c=20f
xw_vlow vlow vss cparasitic c=10f
xw_vhigh vhigh vss cparasitic c=10f
xw_decision decision vss cparasitic c=10f
xw_sel sel vss cparasitic c=20f
xw_probe probe vss cparasitic c=10f
xw_reset_m reset_m vss cparasitic c=20f
xw_integrate integrate vss cparasitic c=20f
xw_strobe strobe vss cparasitic c=10f
xw_dac0 dac0 vss cparasitic c=10f
xw_dac1 dac1 vss cparasitic c=10f
xw_dac2 dac2 vss cparasitic c=10f
xw_dac3 dac3 vss cparasitic c=10f
xw_dac4 dac4 vss cparasitic c=10f
xw_dac5 dac5 vss cparasitic c=10f
xw_dac6 dac6 vss cparasitic c=10f
xw_dac7 dac7 vss cparasitic c=10f
xw_dac8 dac8 vss cparasitic c=10f
.ends dietune_loop

.subckt dietune iin ilp ibp ihp ibs iap iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8
+ qc0 qc1 qc2 qc3 qc4 vdd vss vmid vddd clk tune
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8
+ logic_reset_m logic_integrate logic_strobe logic_probe logic_run logic_decision logic_clock_ok

* bias distributor and the loop
xclock clk clock_ok vdd vss clock_detect
xloop iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8
+ qc0 qc1 qc2 qc3 qc4 if0a if0b iq ix0 is1 is2 is3 vddd clock_ok tune
+ logic_code0 logic_code1 logic_code2 logic_code3 logic_code4 logic_code5 logic_code6 logic_code7 logic_code8 logic_reset_m logic_integrate logic_strobe logic_probe logic_run logic_decision logic_clock_ok vdd vss vmid dietune_loop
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
* 22.0 pF each at 1.5 fF/um2; the rppd in series (358 ohm at tt) gives a phase lead of w0 R C, 0.049 rad at 1 MHz, against
* the lag of the mirrors and of the core's dummies, which carry their islands' outer nets
xr1 z1 z1c vss rppd w=2u l=2.5u
xr2 z2 z2c vss rppd w=2u l=2.5u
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
