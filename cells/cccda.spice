* current-controlled current differencing amplifier, damping copy (X1)

* X1 is drawn as half of the cccdba p loop and runs at half the f0 current, so R_p is
* twice a cccdba terminal at every f0 code; the n pin is a port only
.subckt cccda p n zp1 zp2 zp3 zp4 zp5 zp6 ib vdd vss vmid

* bias reference, half the cccdba's, gm/id 14 at l 4u
xbiastop ib ib ibref vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u
xbias ibref ibref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.1u pd=41.5u

* pmos reference at 8 ib, 1:1 with the feed, gm/id 15
xtap tapcasc ibref vss vss sg13_hv_nmos w=320u l=4u ng=32 as=63.8p ad=60.8p ps=353u pd=332u
xtapcasc pbias ib tapcasc vss sg13_hv_nmos w=320u l=4u ng=32 as=63.8p ad=60.8p ps=353u pd=332u
xpref pbias pbias vdd vdd sg13_hv_pmos w=640u l=2u ng=64 as=125p ad=122p ps=685u pd=664u

* p terminal loop, half the cccdba loop; loop nmos gm/id 17, loop pmos gm/id 10
* diodes, feed and sink at 8 times the output pair, so their noise reaches p scaled by 1/8
xfeed_p ngate_p pbias vdd vdd sg13_hv_pmos w=640u l=2u ng=64 as=125p ad=122p ps=685u pd=664u
xndiode_p ngate_p ngate_p vmid vss sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
xsink_p pgate_p ibref vss vss sg13_hv_nmos w=320u l=4u ng=32 as=63.8p ad=60.8p ps=353u pd=332u
xpdiode_p pgate_p pgate_p vmid vmid sg13_hv_pmos w=192u l=2u ng=16 as=40.1p ad=36.5p ps=223u pd=198u
xnout_p top_p ngate_p p vss sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.4u pd=41.4u
xpout_p bottom_p pgate_p p p sg13_hv_pmos w=24u l=2u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u

* loop mirrors, one copy each into the turn stage
* the widest that keep the loop outputs 0.1 V above vdsat at 29 uA (code 511)
* the copies and the turn stage run at 4 times the loop current, so their noise
* reaches the outputs scaled by 1/4
xtop_p top_p top_p vdd vdd sg13_hv_pmos w=9u l=1u ng=1 as=3.06p ad=3.06p ps=18.7u pd=18.7u
xtopcopy_p turnin_n top_p vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xbottom_p bottom_p bottom_p vss vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xbottomcopy_p bottomcasc_p bottom_p vss vss sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xbottomcasc_p turn_p ib bottomcasc_p vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* turn stage, gm/id 6 to 7 at 20 uA
* the nmos diode is cascoded like its copies, so diode and copies share one vds
xturncasc_n turnin_n ib turnmid_n vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u
xturn_n turnmid_n turnin_n vss vss sg13_hv_nmos w=8u l=2u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xturn_p turn_p turn_p vdd vdd sg13_hv_pmos w=10u l=1u ng=4 as=2.65p ad=1.9p ps=17.1u pd=11.5u

* outputs, a quarter of the turn stage, +I_p each; zp1 carries no copy
xztop2 zp2 turn_p vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xzbottom2 zcasc2 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc2 zp2 ib zcasc2 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xztop3 zp3 turn_p vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xzbottom3 zcasc3 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc3 zp3 ib zcasc3 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xztop4 zp4 turn_p vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xzbottom4 zcasc4 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc4 zp4 ib zcasc4 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xztop5 zp5 turn_p vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xzbottom5 zcasc5 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc5 zp5 ib zcasc5 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
xztop6 zp6 turn_p vdd vdd sg13_hv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xzbottom6 zcasc6 turnin_n vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xzcasc6 zp6 ib zcasc6 vss sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u

* wire estimates
xcw_ib ib vss cparasitic c=10f
xcw_ibref ibref vss cparasitic c=10f
xcw_tapcasc tapcasc vss cparasitic c=3f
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
