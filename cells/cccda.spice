* current-controlled current differencing amplifier, damping copy (X1)

* X1's loop takes its bias through degenerated copies, which give 0.8 of I_Q at the nominal
* codes and half of it at f0 code 511 and Q code 31, so R_p follows the cccdba terminals over
* the f0 codes and the loop keeps its headroom at the top codes; the n pin is a port only
.subckt cccda p n zp1 zp2 zp3 zp4 zp5 zp6 ib vdd vss vmid

* bias reference, gm/id 14 at l 4u
xbiastop ib ib ibref vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xbias ibref ibref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* pmos reference at 12 ib, 1:1 with the feed, gm/id 14
* the copy and the sink stand on about 220 ohm each, whose drop grows with the current, so the
* loop gives way at the top codes (62 uA of I_Q gives 30 uA of loop current) and the nmos loop
* device keeps its feed saturated; both share one resistor size, so feed and sink stay equal
xtap tapcasc ibref tapsrc vss sg13_hv_nmos w=480u l=4u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u
xtapcasc pbias ib tapcasc vss sg13_hv_nmos w=480u l=4u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u
xpref pbias pbias vdd vdd sg13_hv_pmos w=960u l=2u ng=96 as=185p ad=182p ps=1017u pd=996.5u

* p terminal loop, loop nmos near gm/id 19 and loop pmos near 16 at the nominal codes
* diodes, feed and sink at 12 times the output pair, so their noise reaches p scaled by 1/12
xfeed_p ngate_p pbias vdd vdd sg13_hv_pmos w=960u l=2u ng=96 as=185p ad=182p ps=1017u pd=996.5u
xndiode_p ngate_p ngate_p vmid vss sg13_hv_nmos w=432u l=2u ng=48 as=84.8p ad=82.1p ps=468.8u pd=450.2u
xsink_p pgate_p ibref sinksrc vss sg13_hv_nmos w=480u l=4u ng=48 as=94.2p ad=91.2p ps=518.8u pd=498.2u
xpdiode_p pgate_p pgate_p vmid vmid sg13_hv_pmos w=456u l=1u ng=48 as=89.5p ad=86.6p ps=493.8u pd=474.2u
* nmos at 36u, the width at which VGS at 30 uA (vsb 1.5 V table) leaves the feed 0.1 V above
* vdsat at 3.0 V and ss; Q at f0 code 511 is held by the compressed bias rather than the density
xnout_p top_p ngate_p p vss sg13_hv_nmos w=36u l=2u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
* pmos at l 1u because a balanced l 2u device adds about 30 mrad of lag at 1 MHz on bottom_p
xpout_p bottom_p pgate_p p p sg13_hv_pmos w=38u l=1u ng=4 as=10.1p ad=7.22p ps=59.12u pd=39.52u

* loop mirrors, one copy each into the turn stage
* sized to keep the loop outputs 0.1 V above vdsat at 30 uA (f0 code 511, Q code 31); a wider
* mirror adds noise
* the copies and the turn stage run at 6 times the loop current, so their noise
* reaches the outputs scaled by 1/6
xtop_p top_p top_p vdd vdd sg13_hv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.7u pd=18.7u
xtopcopy_p turnin_n top_p vdd vdd sg13_hv_pmos w=54u l=1u ng=6 as=13p ad=10.3p ps=74.88u pd=56.28u
* bottom mirror at l 1.5u, which takes 8 mrad of lag off at 1 MHz against l 2u at the same
* w/l; at l 1u its copies lose 5% of gain
xbottom_p bottom_p bottom_p vss vss sg13_hv_nmos w=6u l=1.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xbottomcopy_p bottomcasc_p bottom_p vss vss sg13_hv_nmos w=36u l=1.5u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
xbottomcasc_p turn_p ib bottomcasc_p vss sg13_hv_nmos w=48u l=1u ng=6 as=11.5p ad=9.12p ps=66.88u pd=50.28u

* turn stage, gm/id 6 at 28 uA
* the nmos diode is cascoded like its copies, so diode and copies share one vds; its cascode
* and theirs are narrow because their gate sits on ib, which is not compressed, and a wide
* cascode would leave xturncasc_n without vds at the top codes
* the pmos diode keeps xbottomcasc_p's drain off the cascode's source at 180 uA (Q code 31,
* f0 code 511)
xturncasc_n turnin_n ib turnmid_n vss sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xturn_n turnmid_n turnin_n vss vss sg13_hv_nmos w=12u l=2u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
xturn_p turn_p turn_p vdd vdd sg13_hv_pmos w=21u l=1u ng=6 as=5.04p ad=3.99p ps=30.88u pd=23.28u

* outputs, a sixth of the turn stage, +I_p each; zp1 carries no copy
xztop2 zp2 turn_p vdd vdd sg13_hv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xzbottom2 zcasc2 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc2 zp2 ib zcasc2 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xztop3 zp3 turn_p vdd vdd sg13_hv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xzbottom3 zcasc3 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc3 zp3 ib zcasc3 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xztop4 zp4 turn_p vdd vdd sg13_hv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xzbottom4 zcasc4 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc4 zp4 ib zcasc4 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xztop5 zp5 turn_p vdd vdd sg13_hv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xzbottom5 zcasc5 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc5 zp5 ib zcasc5 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xztop6 zp6 turn_p vdd vdd sg13_hv_pmos w=3.5u l=1u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xzbottom6 zcasc6 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc6 zp6 ib zcasc6 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* degeneration of the reference copies
xrtap tapsrc vss vss rppd w=4u l=3.08u
xrsink sinksrc vss vss rppd w=4u l=3.08u

* wire estimates
xcw_ib ib vss cparasitic c=10f
xcw_ibref ibref vss cparasitic c=10f
xcw_tapcasc tapcasc vss cparasitic c=3f
xcw_tapsrc tapsrc vss cparasitic c=3f
xcw_sinksrc sinksrc vss cparasitic c=3f
xcw_pbias pbias vss cparasitic c=10f
xcw_ngate_p ngate_p vss cparasitic c=5f
xcw_pgate_p pgate_p vss cparasitic c=5f
xcw_top_p top_p vss cparasitic c=5f
xcw_bottom_p bottom_p vss cparasitic c=5f
xcw_bottomcasc_p bottomcasc_p vss cparasitic c=3f
xcw_turnin_n turnin_n vss cparasitic c=10f
xcw_turnmid_n turnmid_n vss cparasitic c=3f
xcw_turn_p turn_p vss cparasitic c=10f
xcw_zcasc2 zcasc2 vss cparasitic c=3f
xcw_zcasc3 zcasc3 vss cparasitic c=3f
xcw_zcasc4 zcasc4 vss cparasitic c=3f
xcw_zcasc5 zcasc5 vss cparasitic c=3f
xcw_zcasc6 zcasc6 vss cparasitic c=3f
xcw_p p vss cparasitic c=5f
.ends cccda
