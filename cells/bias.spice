.subckt bias iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe if0a if0b iq ix0 is1 is2 is3 if0m im vdd vss

* reference
* the stacked diode biases both cascodes, so xnm sees the drain voltage of xnr
* gm/ID 8 at 10 uA, L 4u
xnr nrefc nrefc vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnm nmir nrefc vss vss sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* gm/ID 14, L 1u
xnrc iref iref nrefc vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xnmc pbias iref nmir vss sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* gm/ID 4, L 8u, 22 unit fingers
xpr pbias pbias vdd vdd sg13_hv_pmos w=26.4u l=8u ng=22 as=5.376p ad=5.016p ps=37.76u pd=34.76u

* fixed outputs
xpx0 ix0 pbias vdd vdd sg13_hv_pmos w=26.4u l=8u ng=22 as=5.376p ad=5.016p ps=37.76u pd=34.76u
xps1 is1 pbias vdd vdd sg13_hv_pmos w=26.4u l=8u ng=22 as=5.376p ad=5.016p ps=37.76u pd=34.76u
xps2 is2 pbias vdd vdd sg13_hv_pmos w=26.4u l=8u ng=22 as=5.376p ad=5.016p ps=37.76u pd=34.76u
xps3 is3 pbias vdd vdd sg13_hv_pmos w=26.4u l=8u ng=22 as=5.376p ad=5.016p ps=37.76u pd=34.76u

* code inverters
xif0c0p f0n0 f0c0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c0n f0n0 f0c0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c1p f0n1 f0c1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c1n f0n1 f0c1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c2p f0n2 f0c2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c2n f0n2 f0c2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c3p f0n3 f0c3 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c3n f0n3 f0c3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c4p f0n4 f0c4 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c4n f0n4 f0c4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c5p f0n5 f0c5 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c5n f0n5 f0c5 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c6p f0n6 f0c6 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c6n f0n6 f0c6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c7p f0n7 f0c7 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c7n f0n7 f0c7 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif0c8p f0n8 f0c8 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xif0c8n f0n8 f0c8 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqc0p qn0 qc0 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqc0n qn0 qc0 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqc1p qn1 qc1 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqc1n qn1 qc1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqc2p qn2 qc2 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqc2n qn2 qc2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqc3p qn3 qc3 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqc3n qn3 qc3 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xiqc4p qn4 qc4 vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiqc4n qn4 qc4 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* f0 DAC
* a unit carries IREF/22, four LSBs, and the sum is divided by four below.
* Bit k is one device of 2^k unit fingers. A unit at gm/ID 4 and 1.2u x 8u
* matches to about 0.7% (one sigma).
xfuon fdon pbias vdd vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfson fsum vss fdon fdon sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfu0 fd0 pbias vdd vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfs0 fsum f0n0 fd0 fd0 sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfu1 fd1 pbias vdd vdd sg13_hv_pmos w=2.4u l=8u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xfs1 fsum f0n1 fd1 fd1 sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfu2 fd2 pbias vdd vdd sg13_hv_pmos w=4.8u l=8u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xfs2 fsum f0n2 fd2 fd2 sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfu3 fd3 pbias vdd vdd sg13_hv_pmos w=9.6u l=8u ng=8 as=2.184p ad=1.824p ps=15.64u pd=12.64u
xfs3 fsum f0n3 fd3 fd3 sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfu4 fd4 pbias vdd vdd sg13_hv_pmos w=19.2u l=8u ng=16 as=4.008p ad=3.648p ps=28.28u pd=25.28u
xfs4 fsum f0n4 fd4 fd4 sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfu5 fd5 pbias vdd vdd sg13_hv_pmos w=38.4u l=8u ng=32 as=7.656p ad=7.296p ps=53.56u pd=50.56u
xfs5 fsum f0n5 fd5 fd5 sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xfu6 fd6 pbias vdd vdd sg13_hv_pmos w=76.8u l=8u ng=64 as=14.95p ad=14.59p ps=104.1u pd=101.1u
xfs6 fsum f0n6 fd6 fd6 sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xfu7 fd7 pbias vdd vdd sg13_hv_pmos w=153.6u l=8u ng=128 as=29.54p ad=29.18p ps=205.2u pd=202.2u
xfs7 fsum f0n7 fd7 fd7 sg13_hv_pmos w=64u l=0.4u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xfu8 fd8 pbias vdd vdd sg13_hv_pmos w=307.2u l=8u ng=256 as=58.73p ad=58.37p ps=407.5u pd=404.5u
xfs8 fsum f0n8 fd8 fd8 sg13_hv_pmos w=128u l=0.4u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u

* divide by four
* gm/ID 7 at the nominal code, L 4u
xnd fsum fsum vss vss sg13_hv_nmos w=48u l=4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
xnf nfc fsum vss vss sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* the cascode gate sits on iref, which holds xnf near the drain voltage of xnd
* around the nominal code and still leaves it saturated at code 511
xnfc pf iref nfc vss sg13_hv_nmos w=48u l=1u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u
* gm/ID 6 at 10 uA, L 4u, 16 unit fingers
xpf pf pf vdd vdd sg13_hv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u

* f0 outputs
* the series switches are held on so that the outputs see the drops of the Q DAC
xpa da pf vdd vdd sg13_hv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsa if0a vss da da sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xpb db pf vdd vdd sg13_hv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsb if0b vss db db sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* Q DAC, I_Q = I_f0 (qcode + 3)/32
* the floor of three units keeps Q near 8 at f0 code 0 and Q code 0, where every loop is
* in weak inversion and the f0 loop's lag takes about 0.08 off 1/Q
xquon qdon pf vdd vdd sg13_hv_pmos w=3u l=4u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqson iq vss qdon qdon sg13_hv_pmos w=6u l=0.4u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xqu0 qd0 pf vdd vdd sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=4.68u pd=4.68u
xqs0 iq qn0 qd0 qd0 sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xqu1 qd1 pf vdd vdd sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.38p ps=9.36u pd=4.76u
xqs1 iq qn1 qd1 qd1 sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqu2 qd2 pf vdd vdd sg13_hv_pmos w=4u l=4u ng=2 as=1.06p ad=0.76p ps=14.12u pd=9.52u
xqs2 iq qn2 qd2 qd2 sg13_hv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xqu3 qd3 pf vdd vdd sg13_hv_pmos w=8u l=4u ng=4 as=1.82p ad=1.52p ps=23.64u pd=19.04u
xqs3 iq qn3 qd3 qd3 sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xqu4 qd4 pf vdd vdd sg13_hv_pmos w=16u l=4u ng=8 as=3.34p ad=3.04p ps=42.68u pd=38.08u
xqs4 iq qn4 qd4 qd4 sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* f0 output of the master, drawn as the two integrator outputs
xpm dm pf vdd vdd sg13_hv_pmos w=32u l=4u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsm if0m vss dm dm sg13_hv_pmos w=32u l=0.4u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u

* half-LSB probe, I_f0m = I_f0 + (probe - 1/2) IREF/88
* stacks of DAC unit devices from pbias: four in series give one LSB, eight give half
* of it; probe steers the LSB into if0m or dumps it, and the half LSB is always taken out
xpl1 pl1 pbias vdd vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpl2 pl2 pbias pl1 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpl3 pl3 pbias pl2 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpl4 pl4 pbias pl3 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpls if0m probeb pl4 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpld vss probe pl4 vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xph1 ph1 pbias vdd vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph2 ph2 pbias ph1 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph3 ph3 pbias ph2 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph4 ph4 pbias ph3 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph5 ph5 pbias ph4 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph6 ph6 pbias ph5 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph7 ph7 pbias ph6 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xph8 nh pbias ph7 vdd sg13_hv_pmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* weak inversion at 57 nA, L 8u against the drain swing of if0m
xnh nh nh vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnhm if0m nh vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiprp probeb probe vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiprn probeb probe vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fixed output of the master's support
xpxm im pbias vdd vdd sg13_hv_pmos w=26.4u l=8u ng=22 as=5.376p ad=5.016p ps=37.76u pd=34.76u

* wire load estimate
xcw_pbias pbias vss cparasitic c=50f
xcw_fsum fsum vss cparasitic c=50f
xcw_pf pf vss cparasitic c=5f
xcw_nrefc nrefc vss cparasitic c=5f
xcw_nmir nmir vss cparasitic c=5f
xcw_nfc nfc vss cparasitic c=5f
xcw_fdon fdon vss cparasitic c=5f
xcw_qdon qdon vss cparasitic c=5f
xcw_da da vss cparasitic c=5f
xcw_db db vss cparasitic c=5f
xcw_fd0 fd0 vss cparasitic c=5f
xcw_fd1 fd1 vss cparasitic c=5f
xcw_fd2 fd2 vss cparasitic c=5f
xcw_fd3 fd3 vss cparasitic c=5f
xcw_fd4 fd4 vss cparasitic c=5f
xcw_fd5 fd5 vss cparasitic c=5f
xcw_fd6 fd6 vss cparasitic c=5f
xcw_fd7 fd7 vss cparasitic c=5f
xcw_fd8 fd8 vss cparasitic c=5f
xcw_qd0 qd0 vss cparasitic c=5f
xcw_qd1 qd1 vss cparasitic c=5f
xcw_qd2 qd2 vss cparasitic c=5f
xcw_qd3 qd3 vss cparasitic c=5f
xcw_qd4 qd4 vss cparasitic c=5f
xcw_f0n0 f0n0 vss cparasitic c=5f
xcw_f0n1 f0n1 vss cparasitic c=5f
xcw_f0n2 f0n2 vss cparasitic c=5f
xcw_f0n3 f0n3 vss cparasitic c=5f
xcw_f0n4 f0n4 vss cparasitic c=5f
xcw_f0n5 f0n5 vss cparasitic c=5f
xcw_f0n6 f0n6 vss cparasitic c=5f
xcw_f0n7 f0n7 vss cparasitic c=5f
xcw_f0n8 f0n8 vss cparasitic c=5f
xcw_qn0 qn0 vss cparasitic c=5f
xcw_qn1 qn1 vss cparasitic c=5f
xcw_qn2 qn2 vss cparasitic c=5f
xcw_qn3 qn3 vss cparasitic c=5f
xcw_qn4 qn4 vss cparasitic c=5f
xcw_dm dm vss cparasitic c=5f
xcw_pl4 pl4 vss cparasitic c=5f
xcw_nh nh vss cparasitic c=5f
xcw_probeb probeb vss cparasitic c=5f

.ends bias
