.subckt cccda p n zp1 zp2 zp3 zp4 zp5 zp6 ib vdd vss vmid

* bias mirrors, gm/ID 8 nmos L 4u and 10 pmos L 2u, for flicker and headroom
* the pmos reference branch runs at half current to save supply
xmbd ib ib vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xmbr pb ib vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp pb pb vdd vdd sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
xmsnp gnp pb vdd vdd sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
xmspp gpp ib vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xmsnn gnn pb vdd vdd sg13_hv_pmos w=40u l=2u ng=2 as=13.6p ad=7.6p ps=81.4u pd=40.8u
xmspn gpn ib vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* p loop, gm/ID 10 at 10 uA, L 2u for flicker
xmndp gnp gnp vmid vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xmpdp gpp gpp vmid vmid sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u
xmnop tp gnp p vss sg13_hv_nmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xmpop bp gpp p p sg13_hv_pmos w=48u l=2u ng=4 as=12.7p ad=9.12p ps=74.1u pd=49.5u

* p mirrors, one copy gate each, gm/ID 5 to 6, L 2u
* the copies drive -I_p into the n terminal
xmptp tp tp vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmpcp n tp vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnbp bp bp vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmncp n bp vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* n loop, wider than the p loop so that R_n stays under 3 kohm at 20 uA
* its pmos pair is L 1u for speed, because no noise of this loop reaches the outputs
* while n is open or fed from 100 kohm
xmndn gnn gnn vmid vss sg13_hv_nmos w=28u l=2u ng=2 as=9.52p ad=5.32p ps=57.4u pd=28.8u
xmpdn gpn gpn vmid vmid sg13_hv_pmos w=44u l=1u ng=2 as=15p ad=8.36p ps=89.4u pd=44.8u
xmnon tn gnn n vss sg13_hv_nmos w=28u l=2u ng=2 as=9.52p ad=5.32p ps=57.4u pd=28.8u
xmpon bn gpn n n sg13_hv_pmos w=44u l=1u ng=2 as=15p ad=8.36p ps=89.4u pd=44.8u

* output mirrors, gm/ID 5 to 6, L 2u
xmptn tn tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnbn bn bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpz1 zp1 tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnz1 zp1 bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpz2 zp2 tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnz2 zp2 bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpz3 zp3 tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnz3 zp3 bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpz4 zp4 tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnz4 zp4 bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpz5 zp5 tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnz5 zp5 bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmpz6 zp6 tn vdd vdd sg13_hv_pmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnz6 zp6 bn vss vss sg13_hv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* wire estimates
xcw_pb pb vss cparasitic c=10f
xcw_gnp gnp vss cparasitic c=5f
xcw_gpp gpp vss cparasitic c=5f
xcw_tp tp vss cparasitic c=5f
xcw_bp bp vss cparasitic c=5f
xcw_gnn gnn vss cparasitic c=5f
xcw_gpn gpn vss cparasitic c=5f
xcw_tn tn vss cparasitic c=20f
xcw_bn bn vss cparasitic c=20f
xcw_p p vss cparasitic c=5f
xcw_n n vss cparasitic c=10f
.ends cccda
