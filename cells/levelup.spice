* level shifter, vddd to vdd

.subckt levelup a en y vddd vdd vss

* input inverters on vddd
* the set side sees two inverters and the reset side one, which offsets part of
* the reset side's longer path through the latch
xinv1n ab a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p ab a vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n at ab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p at ab vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable, from the vddd detector
xenbn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xenbp enb en vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pull-downs
* 1.08 V of gate drive must overpower the latch pmos at 3.6 V with a margin of about 4
xset n1 at s1 vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsete s1 en vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xreset n2 ab s2 vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xresete s2 en vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* the output is held low while en is low, so an unpowered vddd gives a known 0
xforce n2 enb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch, weak pmos
xlatch1 n1 n2 vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatch2 n2 n1 vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output
* the first inverter's pmos and its load copy the latch pmos and n1, so the rising
* edge also waits for one weak pmos to charge a node, as the falling edge does
* through xlatch1; this holds the skew to about 0.15 ns over vddd and vdd
xouta_n y1 n1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xouta_p y1 n1 vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutb_n y2 y1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutb_p y2 y1 vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutc_n y y2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutc_p y y2 vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire load estimate
xcw_ab ab vss cparasitic c=2f
xcw_at at vss cparasitic c=2f
xcw_enb enb vss cparasitic c=2f
xcw_s1 s1 vss cparasitic c=1f
xcw_s2 s2 vss cparasitic c=1f
xcw_n1 n1 vss cparasitic c=3f
xcw_n2 n2 vss cparasitic c=3f
xcw_y1 y1 vss cparasitic c=2f
xcw_y2 y2 vss cparasitic c=2f

.ends levelup
