* clocked comparator of the f0 loop, auto-zeroed preamplifier with correlated double sampling

.subckt tune_comparator vout vlow vhigh reset_m strobe decision vdd vss

* bias, beta multiplier near weak inversion, 2 uA a branch
* gm of the preamplifiers then follows 1/R over the corners
xbiasn1 nbias nbias vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbiasn2 pbias nbias bsrc vss sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xbiasr bsrc vss vss rppd w=0.5u l=100u
xbiasp1 pbias pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbiasp2 nbias pbias vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* start-up
xstartpu start vss vdd vdd sg13_hv_pmos w=0.35u l=100u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xstartdn start nbias vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstart pbias start vss vss sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input capacitors, top plates on the preamplifier
* vout stays on its capacitor; the other one reads vlow while the preamplifier
* auto-zeroes and vhigh after, so the decision weighs vout(T) - vout(reset) against vhigh - vlow
xcinp ip vout cap_cmim w=31.6u l=31.6u
xcinn in cref cap_cmim w=31.6u l=31.6u
xrefln cref refl vlow vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreflp cref refl_n vlow vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrefhn cref refh vhigh vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrefhp cref refh_n vhigh vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage, pmos pair on nmos diode and cross-coupled loads
* pair gm/ID about 14 at 6 uA; the cross pair at 3/4 of the diode width sets the
* gain near 10 and holds the output common mode; short loads keep the output
* time constant near 7 ns
xtail1 tail1 pbias vdd vdd sg13_hv_pmos w=24u l=2u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
xin1a o1a ip tail1 tail1 sg13_hv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xin1b o1b in tail1 tail1 sg13_hv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xld1a o1a o1a vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld1b o1b o1b vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlx1a o1a o1b vss vss sg13_hv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xlx1b o1b o1a vss vss sg13_hv_nmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
* auto-zero, each input to its own drain
xaz1a ip az o1a vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaz1b in az o1b vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coupling to the second stage
xcc2a i2a o1a cap_cmim w=11.5u l=11.5u
xcc2b i2b o1b cap_cmim w=11.5u l=11.5u

* second stage, nmos pair on pmos diode and cross-coupled loads
xtail2 tail2 nbias vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xin2a o2a i2a tail2 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin2b o2b i2b tail2 vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xld2a o2a o2a vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xld2b o2b o2b vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlx2a o2a o2b vdd vdd sg13_hv_pmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xlx2b o2b o2a vdd vdd sg13_hv_pmos w=0.75u l=1u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xaz2a i2a az_n o2a vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xaz2b i2b az_n o2b vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch, precharged through the frame and evaluating in k = 15 only
xlt latchsrc evaluate vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlia xa o2a latchsrc vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlib xb o2b latchsrc vss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlna outn outp xa vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnb outp outn xb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpa outn outp vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpb outp outn vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlra outn evaluate vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlrb outp evaluate vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlrxa xa evaluate vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlrxb xb evaluate vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* hold
* equal inverters load the two latch outputs, which meet the same state at every
* evaluation; the nand latch that took them directly loaded them by its own state
* and gave the latch about 80 mV of offset
xsetn set outn vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetp set outn vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclrn clr outp vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclrp clr outp vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold1 hold clr vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold2 hold hold_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold3 hold clr holdps vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold4 holdps hold_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdn1 hold_n set vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn2 hold_n hold vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xholdn3 hold_n set holdnps vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xholdn4 holdnps hold vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdecn decision hold_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdecp decision hold_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phases
* armed is set by strobe and cleared by reset_m, so the latch evaluates from the
* falling edge of strobe to the next reset_m; a latch that evaluated through the
* whole frame kicked the second stage above vdd when it precharged in k = 14, which
* opened the off auto-zero switch and moved the threshold by about 1.6 mV
xarma1 armed reset_m vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xarma2 armed armed_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xarma3 armed reset_m armps vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xarma4 armps armed_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xarmb1 armed_n strobe vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xarmb2 armed_n armed vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xarmb3 armed_n strobe armnps vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xarmb4 armnps armed vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xevala evaluate armed_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xevalb evaluate strobe vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xevalc evaluate armed_n evalps vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xevald evalps strobe vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaznn az_n reset_m vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaznp az_n reset_m vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xazn az az_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xazp az az_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* the reference switch moves about 2 ns after the auto-zero switches open, and
* the two reference switches never overlap
xdl1n azd1 az vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl1p azd1 az vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl2n azd2 azd1 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl2p azd2 azd1 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl3n azd3 azd2 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl3p azd3 azd2 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl4n azd4 azd3 vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdl4p azd4 azd3 vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* refl = azd2 and azd4
xrlan refl_n azd2 rlns vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlbn rlns azd4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlap refl_n azd2 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlbp refl_n azd4 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlin refl refl_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrlip refl refl_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* refh = not (azd2 or azd4)
xrhan refh azd2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhbn refh azd4 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhap refh azd2 rhps vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrhbp rhps azd4 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrhin refh_n refh vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhip refh_n refh vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load estimate
xcw_nbias nbias vss cparasitic c=10f
xcw_pbias pbias vss cparasitic c=10f
xcw_bsrc bsrc vss cparasitic c=3f
xcw_start start vss cparasitic c=2f
xcw_ip ip vss cparasitic c=5f
xcw_in in vss cparasitic c=5f
xcw_cref cref vss cparasitic c=5f
xcw_tail1 tail1 vss cparasitic c=5f
xcw_o1a o1a vss cparasitic c=5f
xcw_o1b o1b vss cparasitic c=5f
xcw_i2a i2a vss cparasitic c=3f
xcw_i2b i2b vss cparasitic c=3f
xcw_tail2 tail2 vss cparasitic c=3f
xcw_o2a o2a vss cparasitic c=3f
xcw_o2b o2b vss cparasitic c=3f
xcw_latchsrc latchsrc vss cparasitic c=2f
xcw_xa xa vss cparasitic c=2f
xcw_xb xb vss cparasitic c=2f
xcw_outn outn vss cparasitic c=2f
xcw_outp outp vss cparasitic c=2f
xcw_hold hold vss cparasitic c=2f
xcw_hold_n hold_n vss cparasitic c=2f
xcw_hps holdps vss cparasitic c=1f
xcw_hnps holdnps vss cparasitic c=1f
xcw_set set vss cparasitic c=2f
xcw_clr clr vss cparasitic c=2f
xcw_evaluate evaluate vss cparasitic c=5f
xcw_evalps evalps vss cparasitic c=1f
xcw_armed armed vss cparasitic c=2f
xcw_armed_n armed_n vss cparasitic c=2f
xcw_armps armps vss cparasitic c=1f
xcw_armnps armnps vss cparasitic c=1f
xcw_az_n az_n vss cparasitic c=5f
xcw_az az vss cparasitic c=5f
xcw_azd1 azd1 vss cparasitic c=2f
xcw_azd2 azd2 vss cparasitic c=2f
xcw_azd3 azd3 vss cparasitic c=2f
xcw_azd4 azd4 vss cparasitic c=2f
xcw_refl refl vss cparasitic c=3f
xcw_refl_n refl_n vss cparasitic c=3f
xcw_rlns rlns vss cparasitic c=1f
xcw_refh refh vss cparasitic c=3f
xcw_refh_n refh_n vss cparasitic c=3f
xcw_rhps rhps vss cparasitic c=1f

.ends tune_comparator
