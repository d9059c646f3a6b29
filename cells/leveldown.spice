* level shifter, vdd to vddd

.subckt leveldown a y vddd vdd vss

* input inverters on vdd
xinv1n ab a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv1p ab a vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinv2n at ab vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xinv2p at ab vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pull-downs, hv gates at vdd level, drains never above vddd
xset n1 at vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset n2 ab vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch on vddd, core pmos weak against 3 V of nmos gate drive
xlatch1 n1 n2 vddd vddd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlatch2 n2 n1 vddd vddd sg13_lv_pmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output
xoutn y n1 vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xoutp y n1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* wire load estimate
xcw_ab ab vss cparasitic c=2f
xcw_at at vss cparasitic c=2f
xcw_n1 n1 vss cparasitic c=2f
xcw_n2 n2 vss cparasitic c=2f

.ends leveldown
