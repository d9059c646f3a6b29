.subckt summer in out ib vdd vss vmid

* bias mirrors, gm/ID 8, the pmos reference branch at half current
xmbd ib ib vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xmbr pb ib vss vss sg13_hv_nmos w=8u l=4u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmbp pb pb vdd vdd sg13_hv_pmos w=14u l=2u ng=2 as=4.76p ad=2.66p ps=29.4u pd=14.8u
xmsn gn pb vdd vdd sg13_hv_pmos w=28u l=2u ng=2 as=9.52p ad=5.32p ps=57.4u pd=28.8u
xmsp gp ib vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u

* input loop, gm/ID 10 at 10 uA, L 1u for speed
xmnd gn gn vmid vss sg13_hv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u
xmpd gp gp vmid vmid sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u
xmno top gn in vss sg13_hv_nmos w=7u l=1u ng=2 as=2.38p ad=1.33p ps=15.4u pd=7.76u
xmpo bot gp in in sg13_hv_pmos w=24u l=1u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u

* inverting copy, gm/ID 7 to 8
* nmos L 3u brings its channel-length error near the pmos one, which sets the output offset
xmpt top top vdd vdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmpz out top vdd vdd sg13_hv_pmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.4u pd=12.8u
xmnb bot bot vss vss sg13_hv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
xmnz out bot vss vss sg13_hv_nmos w=8u l=3u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* wire estimates
xcw_pb pb vss cparasitic c=5f
xcw_gn gn vss cparasitic c=5f
xcw_gp gp vss cparasitic c=5f
xcw_top top vss cparasitic c=5f
xcw_bot bot vss cparasitic c=5f
xcw_in in vss cparasitic c=10f
.ends summer
