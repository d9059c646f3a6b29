.subckt tune_master z zs vout vlow vhigh reset_m integrate im vdd vss

* z carries the master's current into the cascode; zs senses z at the CCCDBA's pin, apart
* from the current path, and takes only the amplifier's gate

* bias from im
* gm/id 10 at 10 uA, l 2u
xbn im im vss vss sg13_hv_nmos w=10u l=2u ng=2 as=2.6p ad=1.9p ps=15.2u pd=10.4u
xbnp pb im vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xbp pb pb vdd vdd sg13_hv_pmos w=10u l=2u ng=2 as=2.6p ad=1.9p ps=15.2u pd=10.4u

* control complements
xirp resetb reset_m vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xirn resetb reset_m vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiip integrateb integrate vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiin integrateb integrate vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference string, rppd units of 1u x 40u
* taps from the bottom: lr and hr for vlow and vhigh, ts the step, tb the baseline at vdd/2;
* the upper half repeats the lower one, so that tb sits at vdd/2
* the step is a 3 x 3 array of units, so that it matches the m segment to about 0.06%
xr1 vss lr vss rppd w=1u l=680u
xr2 lr lm0 vss rppd w=1u l=40u
xr3 lm0 lm1 vss rppd w=1u l=40u
xr4 lm1 lm2 vss rppd w=1u l=40u
xr5 lm2 lm3 vss rppd w=1u l=40u
xr6 lm3 lm4 vss rppd w=1u l=40u
xr7 lm4 lm5 vss rppd w=1u l=40u
xr8 lm5 lm6 vss rppd w=1u l=40u
xr9 lm6 lm7 vss rppd w=1u l=40u
xr10 lm7 lm8 vss rppd w=1u l=40u
xr11 lm8 lm9 vss rppd w=1u l=40u
xr12 lm9 lm10 vss rppd w=1u l=40u
xr13 lm10 lm11 vss rppd w=1u l=40u
xr14 lm11 lm12 vss rppd w=1u l=40u
xr15 lm12 hr vss rppd w=1u l=35.9u
xr16 hr ts vss rppd w=1u l=440u
xr17 ts ls0a vss rppd w=1u l=40u
xr18 ls0a ls0b vss rppd w=1u l=40u
xr19 ls0b tb vss rppd w=1u l=40u
xr20 ts ls1a vss rppd w=1u l=40u
xr21 ls1a ls1b vss rppd w=1u l=40u
xr22 ls1b tb vss rppd w=1u l=40u
xr23 ts ls2a vss rppd w=1u l=40u
xr24 ls2a ls2b vss rppd w=1u l=40u
xr25 ls2b tb vss rppd w=1u l=40u
xr26 tb ur1 vss rppd w=1u l=680u
xr27 ur1 um0 vss rppd w=1u l=40u
xr28 um0 um1 vss rppd w=1u l=40u
xr29 um1 um2 vss rppd w=1u l=40u
xr30 um2 um3 vss rppd w=1u l=40u
xr31 um3 um4 vss rppd w=1u l=40u
xr32 um4 um5 vss rppd w=1u l=40u
xr33 um5 um6 vss rppd w=1u l=40u
xr34 um6 um7 vss rppd w=1u l=40u
xr35 um7 um8 vss rppd w=1u l=40u
xr36 um8 um9 vss rppd w=1u l=40u
xr37 um9 um10 vss rppd w=1u l=40u
xr38 um10 um11 vss rppd w=1u l=40u
xr39 um11 um12 vss rppd w=1u l=40u
xr40 um12 ur2 vss rppd w=1u l=35.9u
xr41 ur2 ur3 vss rppd w=1u l=440u
xr42 ur3 us0a vss rppd w=1u l=40u
xr43 us0a us0b vss rppd w=1u l=40u
xr44 us0b vdd vss rppd w=1u l=40u
xr45 ur3 us1a vss rppd w=1u l=40u
xr46 us1a us1b vss rppd w=1u l=40u
xr47 us1b vdd vss rppd w=1u l=40u
xr48 ur3 us2a vss rppd w=1u l=40u
xr49 us2a us2b vss rppd w=1u l=40u
xr50 us2b vdd vss rppd w=1u l=40u

* string decoupling
xctb tb vss cap_cmim w=36.5u l=36.5u
xcts ts vss cap_cmim w=36.5u l=36.5u
xclr lr vss cap_cmim w=18u l=18u
xchr hr vss cap_cmim w=18u l=18u

* step select
xstb t integrateb tb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsts t integrate ts vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplifier that holds z on t, two stages
* pair gm/id 20 at 2 uA, the nulling resistor puts a zero on the pole of z
* the loop is fastest at code 0, where the master's z conductance is least; the short
* mirror and the second stage at 12 uA keep its margin there without slowing the tail
* that the ramp leaves after integrate falls
xat at im vss vss sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1 o1a zs at vss sg13_hv_nmos w=10u l=2u ng=2 as=2.6p ad=1.9p ps=15.2u pd=10.4u
xa2 o1 t at vss sg13_hv_nmos w=10u l=2u ng=2 as=2.6p ad=1.9p ps=15.2u pd=10.4u
xal1 o1a o1a vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xal2 o1 o1a vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3 og o1 vdd vdd sg13_hv_pmos w=24u l=2u ng=2 as=6.36p ad=4.56p ps=34.1u pd=25.5u
xa4 og im vss vss sg13_hv_nmos w=12u l=2u ng=2 as=3.18p ad=2.28p ps=22.1u pd=13.5u
xrc o1 oc vss rppd w=1u l=80u
xcc oc og cap_cmim w=12u l=12u

* cascode that passes the z current to the integrating node
xk zm og z z sg13_hv_pmos w=20u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xsrc z pb vdd vdd sg13_hv_pmos w=24u l=2u ng=4 as=5.72p ad=4.56p ps=33.8u pd=25.5u

* integrating capacitor, one plate of the integrators' shape
xcm zm vss cap_cmim w=60.6u l=60.6u

* offset memory, diode connected while reset_m is high
xmem dmem gmem vss vss sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xmc zm vcm dmem vss sg13_hv_nmos w=40u l=2u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xsm zm reset_m gsw vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* zero source where the testbench breaks the memory loop
vmem gmem gsw 0
xsmd gmem resetb gmem vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xch gmem vss cap_cmim w=30u l=30u
xcmp vcm pb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmd vcm vcm vss vss sg13_hv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* followers to the comparator, alike so that their gains cancel
xfo vss zm vout vout sg13_hv_pmos w=40u l=4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xfos vout pb vdd vdd sg13_hv_pmos w=32u l=8u ng=4 as=7.68p ad=6.08p ps=45.1u pd=35.5u
xfl vss lr vlow vlow sg13_hv_pmos w=40u l=4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xfls vlow pb vdd vdd sg13_hv_pmos w=32u l=8u ng=4 as=7.68p ad=6.08p ps=45.1u pd=35.5u
xfh vss hr vhigh vhigh sg13_hv_pmos w=40u l=4u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xfhs vhigh pb vdd vdd sg13_hv_pmos w=32u l=8u ng=4 as=7.68p ad=6.08p ps=45.1u pd=35.5u

* wire load estimate
xcw_im im vss cparasitic c=10f
xcw_pb pb vss cparasitic c=20f
xcw_resetb resetb vss cparasitic c=5f
xcw_integrateb integrateb vss cparasitic c=5f
xcw_t t vss cparasitic c=5f
xcw_at at vss cparasitic c=2f
xcw_o1a o1a vss cparasitic c=2f
xcw_o1 o1 vss cparasitic c=2f
xcw_oc oc vss cparasitic c=2f
xcw_og og vss cparasitic c=5f
xcw_zm zm vss cparasitic c=10f
xcw_dmem dmem vss cparasitic c=2f
xcw_gmem gmem vss cparasitic c=5f
xcw_vcm vcm vss cparasitic c=5f
xcw_lm0 lm0 vss cparasitic c=2f
xcw_lm1 lm1 vss cparasitic c=2f
xcw_lm2 lm2 vss cparasitic c=2f
xcw_lm3 lm3 vss cparasitic c=2f
xcw_lm4 lm4 vss cparasitic c=2f
xcw_lm5 lm5 vss cparasitic c=2f
xcw_lm6 lm6 vss cparasitic c=2f
xcw_lm7 lm7 vss cparasitic c=2f
xcw_lm8 lm8 vss cparasitic c=2f
xcw_lm9 lm9 vss cparasitic c=2f
xcw_lm10 lm10 vss cparasitic c=2f
xcw_lm11 lm11 vss cparasitic c=2f
xcw_lm12 lm12 vss cparasitic c=2f
xcw_ls0a ls0a vss cparasitic c=2f
xcw_ls0b ls0b vss cparasitic c=2f
xcw_ls1a ls1a vss cparasitic c=2f
xcw_ls1b ls1b vss cparasitic c=2f
xcw_ls2a ls2a vss cparasitic c=2f
xcw_ls2b ls2b vss cparasitic c=2f
xcw_um0 um0 vss cparasitic c=2f
xcw_um1 um1 vss cparasitic c=2f
xcw_um2 um2 vss cparasitic c=2f
xcw_um3 um3 vss cparasitic c=2f
xcw_um4 um4 vss cparasitic c=2f
xcw_um5 um5 vss cparasitic c=2f
xcw_um6 um6 vss cparasitic c=2f
xcw_um7 um7 vss cparasitic c=2f
xcw_um8 um8 vss cparasitic c=2f
xcw_um9 um9 vss cparasitic c=2f
xcw_um10 um10 vss cparasitic c=2f
xcw_um11 um11 vss cparasitic c=2f
xcw_um12 um12 vss cparasitic c=2f
xcw_us0a us0a vss cparasitic c=2f
xcw_us0b us0b vss cparasitic c=2f
xcw_us1a us1a vss cparasitic c=2f
xcw_us1b us1b vss cparasitic c=2f
xcw_us2a us2a vss cparasitic c=2f
xcw_us2b us2b vss cparasitic c=2f
xcw_ur1 ur1 vss cparasitic c=2f
xcw_ur2 ur2 vss cparasitic c=2f
xcw_ur3 ur3 vss cparasitic c=2f
.ends tune_master
