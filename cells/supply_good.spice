* supply detectors and the mode gates

.subckt supply_good tune vddd sel run vddd_good vdd_good vdd vss

* vddd detector
* the sense nmos sinks the 1 uA of the long pmos near vddd = 0.89 V at tt
xvdddpu vdddsense vss vdd vdd sg13_hv_pmos w=0.35u l=40u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvdddsense vdddsense vddd vss vss sg13_hv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* hysteresis, a second sense device while vddd is good
xvdddhyst vdddsense vddd vdddhs vss sg13_hv_nmos w=0.5u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvdddhen vdddhs vddd_good vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long inverter limits the current while the sense node moves slowly
xvdddin vdddsense_n vdddsense vss vss sg13_hv_nmos w=0.35u l=2u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvdddip vdddsense_n vdddsense vdd vdd sg13_hv_pmos w=0.35u l=2u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvdddbn vdddsense_b vdddsense_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvdddbp vdddsense_b vdddsense_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvdddgn vddd_good vdddsense_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvdddgp vddd_good vdddsense_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vdd detector
* two pmos diodes and the sense nmos, about 2.3 V at tt
xvddd1 vddtap vddtap vdd vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvddd2 vddgate vddgate vddtap vddtap sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xvddsink vddgate vdd vss vss sg13_hv_nmos w=0.35u l=100u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvddpu vddsense vss vdd vdd sg13_hv_pmos w=0.35u l=40u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvddsense vddsense vddgate vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvddhyst vddsense vddgate vddhs vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvddhen vddhs vdd_good vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvddin vddsense_n vddsense vss vss sg13_hv_nmos w=0.35u l=2u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvddip vddsense_n vddsense vdd vdd sg13_hv_pmos w=0.35u l=2u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xvddbn vddsense_b vddsense_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvddbp vddsense_b vddsense_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvddgn vdd_good vddsense_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xvddgp vdd_good vddsense_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sel = tune and vddd_good
xselan sel_n tune selns vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselbn selns vddd_good vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselap sel_n tune vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselbp sel_n vddd_good vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xseln sel sel_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xselp sel sel_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* run = sel and vdd_good
xrunan run_n sel runns vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunbn runns vdd_good vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunap run_n sel vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunbp run_n vdd_good vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrunn run run_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrunp run run_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
xcw_vdddsense vdddsense vss cparasitic c=3f
xcw_vdddhs vdddhs vss cparasitic c=1f
xcw_vdddsense_n vdddsense_n vss cparasitic c=2f
xcw_vdddsense_b vdddsense_b vss cparasitic c=2f
xcw_vddtap vddtap vss cparasitic c=2f
xcw_vddgate vddgate vss cparasitic c=3f
xcw_vddsense vddsense vss cparasitic c=3f
xcw_vddhs vddhs vss cparasitic c=1f
xcw_vddsense_n vddsense_n vss cparasitic c=2f
xcw_vddsense_b vddsense_b vss cparasitic c=2f
xcw_sel_n sel_n vss cparasitic c=2f
xcw_selns selns vss cparasitic c=1f
xcw_run_n run_n vss cparasitic c=2f
xcw_runns runns vss cparasitic c=1f

.ends supply_good
