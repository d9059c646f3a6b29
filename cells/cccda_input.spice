* input current copier, one class-AB n terminal loop and four copies

.subckt cccda_input n zp1 zp2 zp3 zp4 ib vdd vss vmid

* bias reference at ib, 10 uA, gm/id 11, l 4u for the output resistance of its mirrors
* the upper diode is the cascode gate of the reference taps
xbiastop ib ib ibref vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xbias ibref ibref vss vss sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* reference branches at 5 uA, a quarter of the loop current
* their noise moves both loop halves together and stays inside the loop while n is fed from 100 kohm
xtap tapcasc ibref vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xtapcasc pbias ib tapcasc vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpref pbias pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xptap ptapcasc ibref vss vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xptapcasc pcasc ib ptapcasc vss sg13_hv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* cascode gates, diodes at gm/id 2 to 3, so that each mirror device sits about 0.5 V from its rail
* that is above vdsat at the peak current and still leaves the diode-side cascodes 0.1 V at the lowest
xpcasc pcasc pcasc vdd vdd sg13_hv_pmos w=1.4u l=2u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xncfeed ncasc pbias vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xncasc ncasc ncasc vss vss sg13_hv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loop at 20 uA, feed 4 times xpref, sink 2 times xbias
* loop nmos at gm/id 20 (body effect included) and loop pmos at gm/id 13 give R_n0 of 1.5 kohm,
* and l 0.6u and 0.4u keep their drain and gate capacitance off the mirror nodes
xfeed ngate pbias vdd vdd sg13_hv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xndiode ngate ngate vmid vss sg13_hv_nmos w=48u l=0.6u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xsink pgate ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xpdiode pgate pgate vmid vmid sg13_hv_pmos w=36u l=0.4u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u
xnout top ngate n vss sg13_hv_nmos w=48u l=0.6u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xpout bottom pgate n n sg13_hv_pmos w=36u l=0.4u ng=4 as=9.54p ad=6.84p ps=56.12u pd=37.52u

* pmos mirror at gm/id 4.3, which keeps the transconductance, and so the noise of the copy to n3, low
* l 0.6u trades its flicker against the speed of a node with five gates, cascodes gm/id 8
* the diode side is cascoded like the copies so that every device sees the same vds
xtopcasc top pcasc topmid topmid sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xtop topmid top vdd vdd sg13_hv_pmos w=3.5u l=0.6u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xztop1 ztop1 top vdd vdd sg13_hv_pmos w=3.5u l=0.6u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xztopcasc1 zp1 pcasc ztop1 ztop1 sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xztop2 ztop2 top vdd vdd sg13_hv_pmos w=3.5u l=0.6u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xztopcasc2 zp2 pcasc ztop2 ztop2 sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xztop3 ztop3 top vdd vdd sg13_hv_pmos w=3.5u l=0.6u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xztopcasc3 zp3 pcasc ztop3 ztop3 sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xztop4 ztop4 top vdd vdd sg13_hv_pmos w=3.5u l=0.6u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
xztopcasc4 zp4 pcasc ztop4 ztop4 sg13_hv_pmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* nmos mirror at gm/id 4.6, l 1.5u for flicker, cascodes gm/id 8
xbottomcasc bottom ncasc bottommid vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xbottom bottommid bottom vss vss sg13_hv_nmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xzbottom1 zbottom1 bottom vss vss sg13_hv_nmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xzbottomcasc1 zp1 ncasc zbottom1 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xzbottom2 zbottom2 bottom vss vss sg13_hv_nmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xzbottomcasc2 zp2 ncasc zbottom2 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xzbottom3 zbottom3 bottom vss vss sg13_hv_nmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xzbottomcasc3 zp3 ncasc zbottom3 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xzbottom4 zbottom4 bottom vss vss sg13_hv_nmos w=3u l=1.5u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xzbottomcasc4 zp4 ncasc zbottom4 vss sg13_hv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* wire estimates
xcw_ib ib vss cparasitic c=10f
xcw_ibref ibref vss cparasitic c=10f
xcw_tapcasc tapcasc vss cparasitic c=3f
xcw_ptapcasc ptapcasc vss cparasitic c=3f
xcw_pbias pbias vss cparasitic c=10f
xcw_pcasc pcasc vss cparasitic c=10f
xcw_ncasc ncasc vss cparasitic c=10f
xcw_ngate ngate vss cparasitic c=5f
xcw_pgate pgate vss cparasitic c=5f
xcw_top top vss cparasitic c=10f
xcw_bottom bottom vss cparasitic c=10f
xcw_topmid topmid vss cparasitic c=2f
xcw_bottommid bottommid vss cparasitic c=2f
xcw_ztop1 ztop1 vss cparasitic c=2f
xcw_ztop2 ztop2 vss cparasitic c=2f
xcw_ztop3 ztop3 vss cparasitic c=2f
xcw_ztop4 ztop4 vss cparasitic c=2f
xcw_zbottom1 zbottom1 vss cparasitic c=2f
xcw_zbottom2 zbottom2 vss cparasitic c=2f
xcw_zbottom3 zbottom3 vss cparasitic c=2f
xcw_zbottom4 zbottom4 vss cparasitic c=2f
xcw_n n vss cparasitic c=10f
.ends cccda_input
