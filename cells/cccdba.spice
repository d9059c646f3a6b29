* current-controlled current differencing buffered amplifier

.subckt cccdba p n z w1 w2 pinv1 pinv2 ib vdd vss vmid

* bias reference, gm/id 14, l 4u for flicker and output resistance
* the upper diode sets the nmos cascode gates at ib, so every nmos copy sees about the vds of its diode
xbiastop ib ib ibref vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xbias ibref ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u

* pmos reference at 4 ib, gm/id 15
* each feed carries ib, so the reference's noise reaches the loops scaled by 1/4
xtap tapcasc ibref vss vss sg13_hv_nmos w=320u l=4u ng=32 as=63.8p ad=60.8p ps=353u pd=332u
xtapcasc pbias ib tapcasc vss sg13_hv_nmos w=320u l=4u ng=32 as=63.8p ad=60.8p ps=353u pd=332u
xpref pbias pbias vdd vdd sg13_hv_pmos w=640u l=2u ng=64 as=125p ad=122p ps=685u pd=664u

* p terminal loop
* loop nmos at gm/id 17 (vsb 1.5 V table) so that its feed keeps 0.1 V above vdsat at 58 uA, 3.0 V and ss
* loop pmos gm/id 10, feeds gm/id 15, l 2u or more for flicker
xfeed_p ngate_p pbias vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xndiode_p ngate_p ngate_p vmid vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xsink_p pgate_p ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xpdiode_p pgate_p pgate_p vmid vmid sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xnout_p top_p ngate_p p vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xpout_p bottom_p pgate_p p p sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u

* p loop mirrors
* pmos gm/id 9 at l 1u for speed, their flicker stays below the nmos mirrors' at l 2u
* nmos gm/id 11 at l 2u for flicker
* cascodes 16u/1u, so that the copies keep their vds at 58 uA
* the loop mirror nodes also drive the inverted copies, so pinv lags by one stage only
xtop_p top_p top_p vdd vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
xbottom_p bottom_p bottom_p vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xtopcopy_p topturn_p top_p vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xbottomcopy_p bottomcasc_p bottom_p vss vss sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u
xbottomcasc_p bottomturn_p ib bottomcasc_p vss sg13_hv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.1u pd=33.5u

* second stage turns the p currents around for z
* gm/id 5 to 6, because it does not stack on a loop output device
* the first copies and the turn diodes run at twice the loop current and the z copies
* take half of it back, so the middle of the chain reaches z with half its noise power
xtopturn_p topturn_p topturn_p vss vss sg13_hv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
xbottomturn_p bottomturn_p bottomturn_p vdd vdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u

* inverted copies
xinv1_top pinv1 top_p vdd vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
xinv1_bottom inv1casc bottom_p vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xinv1_casc pinv1 ib inv1casc vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xinv2_top pinv2 top_p vdd vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
xinv2_bottom inv2casc bottom_p vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xinv2_casc pinv2 ib inv2casc vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* n terminal loop
xfeed_n ngate_n pbias vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xndiode_n ngate_n ngate_n vmid vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xsink_n pgate_n ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xpdiode_n pgate_n pgate_n vmid vmid sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xnout_n top_n ngate_n n vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xpout_n bottom_n pgate_n n n sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u

* n loop mirrors
xtop_n top_n top_n vdd vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
xbottom_n bottom_n bottom_n vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* z output
* nmos copies are cascoded to hold the z output resistance above 1 Mohm
xztop_p z bottomturn_p vdd vdd sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xzbottom_p zcasc_p topturn_p vss vss sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xzcasc_p z ib zcasc_p vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xztop_n z top_n vdd vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
xzbottom_n zcasc_n bottom_n vss vss sg13_hv_nmos w=16u l=2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xzcasc_n z ib zcasc_n vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* buffer, a loop whose diodes sit on z
* the output drains sit on mirror diodes like the terminal loops, so R_w tracks R
xfeed_w ngate_w pbias vdd vdd sg13_hv_pmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=187u pd=166u
xndiode_w ngate_w ngate_w z vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xsink_w pgate_w ibref vss vss sg13_hv_nmos w=80u l=4u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
xpdiode_w pgate_w pgate_w z z sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xnout_w1 wtop ngate_w w1 vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xpout_w1 wbottom pgate_w w1 w1 sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xnout_w2 wtop ngate_w w2 vss sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xpout_w2 wbottom pgate_w w2 w2 sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xwtop wtop wtop vdd vdd sg13_hv_pmos w=36u l=1u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
xwbottom wbottom wbottom vss vss sg13_hv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.6u pd=35u

.ends cccdba
