.subckt summer in out ib vdd vss vmid

* bias reference at ib, 10 uA, gm/id 11
xbiastop ib ib ibref vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xbias ibref ibref vss vss sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* reference and cascode branches at 2.5 uA
xtap tapcasc ibref vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xtapcasc pbias ib tapcasc vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpref pbias pbias vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xptap ptapcasc ibref vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xptapcasc pcasc ib ptapcasc vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cascode gate diodes at gm/id 3 to 5, so that the mirror devices sit about 0.45 V above their rails
xpcasc pcasc pcasc vdd vdd sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncfeed ncasc pbias vdd vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xncasc ncasc ncasc vss vss sg13_hv_nmos w=0.6u l=4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* input loop at 25 uA, 2.5 times ib, which gives R_in of 1.1 kohm with the loop nmos at gm/id 20
* and the loop pmos at gm/id 13, and keeps the mirrors away from cut-off at 30 uA peak input
* feed 10 times xpref, sink 2.5 times xbias
xfeed ngate pbias vdd vdd sg13_hv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
xndiode ngate ngate vmid vss sg13_hv_nmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xsink pgate ibref vss vss sg13_hv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xpdiode pgate pgate vmid vmid sg13_hv_pmos w=48u l=0.4u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u
xnout top ngate in vss sg13_hv_nmos w=60u l=0.6u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xpout bottom pgate in in sg13_hv_pmos w=48u l=0.4u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u

* inverting copy, shortest channels, because the summers' own noise reaches no noise row
* mirror devices gm/id 8, both sides cascoded so that the copy sees the diode's vds
* the cascodes are wide (gm/id 14 to 15) so that their vgs, and the diode-side margin, moves
* little between 8 and 45 uA of branch current
xtopcasc top pcasc topmid topmid sg13_hv_pmos w=64u l=0.4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xtop topmid top vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xztop ztop top vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xztopcasc out pcasc ztop ztop sg13_hv_pmos w=64u l=0.4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xbottomcasc bottom ncasc bottommid vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xbottom bottommid bottom vss vss sg13_hv_nmos w=5u l=0.6u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xzbottom zbottom bottom vss vss sg13_hv_nmos w=5u l=0.6u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xzbottomcasc out ncasc zbottom vss sg13_hv_nmos w=24u l=0.6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* wire estimates
xcw_ib ib vss cparasitic c=5f
xcw_ibref ibref vss cparasitic c=5f
xcw_tapcasc tapcasc vss cparasitic c=2f
xcw_ptapcasc ptapcasc vss cparasitic c=2f
xcw_pbias pbias vss cparasitic c=5f
xcw_pcasc pcasc vss cparasitic c=5f
xcw_ncasc ncasc vss cparasitic c=5f
xcw_ngate ngate vss cparasitic c=5f
xcw_pgate pgate vss cparasitic c=5f
xcw_top top vss cparasitic c=5f
xcw_bottom bottom vss cparasitic c=5f
xcw_topmid topmid vss cparasitic c=2f
xcw_bottommid bottommid vss cparasitic c=2f
xcw_ztop ztop vss cparasitic c=2f
xcw_zbottom zbottom vss cparasitic c=2f
xcw_in in vss cparasitic c=10f
.ends summer
