* current-controlled current differencing amplifier

.subckt cccda p n zp1 zp2 zp3 zp4 zp5 zp6 ib vdd vss vmid

* bias reference, gm/id 14, l 4u for flicker and output resistance
* the upper diode sets the nmos cascode gate at ib
xbiastop ib ib ibref vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xbias ibref ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* pmos reference at the full ib, gm/id 15, as in the cccdba
* a quarter-current reference puts four times its noise into the feeds
xtap tapcasc ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xtapcasc pbias ib tapcasc vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xpref pbias pbias vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u

* p terminal loop, drawn exactly as the cccdba p loop, because the q law needs R_p
* equal to a cccdba terminal at the same current
* loop nmos gm/id 17 (vsb 1.5 V table) so that its feed keeps 0.1 V above vdsat at 58 uA, 3.0 V and ss
* loop pmos gm/id 10, feeds gm/id 15, l 2u or more for flicker
xfeed_p ngate_p pbias vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xndiode_p ngate_p ngate_p vmid vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xsink_p pgate_p ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xpdiode_p pgate_p pgate_p vmid vmid sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xnout_p top_p ngate_p p vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xpout_p bottom_p pgate_p p p sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u

* p loop mirrors, one copy each, which drive -I_p into n
* gm/id 10 at 10 uA is the lowest that keeps the loop outputs 0.1 V above vdsat at 58 uA and 3.0 V
* pmos l 0.6u for speed, nmos l 2u for flicker with its copy cascoded to the diode vds
xtop_p top_p top_p vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xtopcopy_p n top_p vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xbottom_p bottom_p bottom_p vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xbottomcopy_p bottomcasc_p bottom_p vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xbottomcasc_p n ib bottomcasc_p vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* n terminal loop, l 1u to keep the time constant at n short
* its noise stays inside the loop while n is open or fed from 100 kohm
xfeed_n ngate_n pbias vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xndiode_n ngate_n ngate_n vmid vss sg13_hv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
xsink_n pgate_n ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xpdiode_n pgate_n pgate_n vmid vmid sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u
xnout_n top_n ngate_n n vss sg13_hv_nmos w=30u l=1u ng=6 as=7.2p ad=5.7p ps=42.9u pd=32.3u
xpout_n bottom_n pgate_n n n sg13_hv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.1u pd=25.5u

* output mirrors, sized as the p loop mirrors, nmos copies cascoded from ib
xtop_n top_n top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xbottom_n bottom_n bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xztop1 zp1 top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xzbottom1 zcasc1 bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xzcasc1 zp1 ib zcasc1 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xztop2 zp2 top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xzbottom2 zcasc2 bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xzcasc2 zp2 ib zcasc2 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xztop3 zp3 top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xzbottom3 zcasc3 bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xzcasc3 zp3 ib zcasc3 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xztop4 zp4 top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xzbottom4 zcasc4 bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xzcasc4 zp4 ib zcasc4 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xztop5 zp5 top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xzbottom5 zcasc5 bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xzcasc5 zp5 ib zcasc5 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xztop6 zp6 top_n vdd vdd sg13_hv_pmos w=10u l=0.6u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xzbottom6 zcasc6 bottom_n vss vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xzcasc6 zp6 ib zcasc6 vss sg13_hv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* wire estimates
xcw_zcasc1 zcasc1 vss cparasitic c=3f
xcw_zcasc2 zcasc2 vss cparasitic c=3f
xcw_zcasc3 zcasc3 vss cparasitic c=3f
xcw_zcasc4 zcasc4 vss cparasitic c=3f
xcw_zcasc5 zcasc5 vss cparasitic c=3f
xcw_zcasc6 zcasc6 vss cparasitic c=3f
xcw_ib ib vss cparasitic c=10f
xcw_ibref ibref vss cparasitic c=10f
xcw_tapcasc tapcasc vss cparasitic c=3f
xcw_pbias pbias vss cparasitic c=10f
xcw_ngate_p ngate_p vss cparasitic c=5f
xcw_pgate_p pgate_p vss cparasitic c=5f
xcw_top_p top_p vss cparasitic c=5f
xcw_bottom_p bottom_p vss cparasitic c=5f
xcw_ngate_n ngate_n vss cparasitic c=5f
xcw_pgate_n pgate_n vss cparasitic c=5f
xcw_top_n top_n vss cparasitic c=20f
xcw_bottom_n bottom_n vss cparasitic c=20f
xcw_bottomcasc_p bottomcasc_p vss cparasitic c=3f
xcw_p p vss cparasitic c=5f
xcw_n n vss cparasitic c=10f
.ends cccda
