* missing-clock detector

.subckt clock_detect clk clock_ok vdd vss

* clock phases
xclkbn clkb clk vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkbp clkb clk vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* timers
* each capacitor charges from a long pmos and is cleared on one clock phase, so a
* clock stopped at either level lets one of them cross its inverter's threshold
xtimeapu timea vss vdd vdd sg13_hv_pmos w=0.35u l=100u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xtimeaclr timea clk vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtimeac timea vss cap_cmim w=11u l=11u
xtimebpu timeb vss vdd vdd sg13_hv_pmos w=0.35u l=100u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xtimebclr timeb clkb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtimebc timeb vss cap_cmim w=11u l=11u

* threshold, long inverters limit the current while a timer ramps
xtimeain timea_n timea vss vss sg13_hv_nmos w=0.35u l=8u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xtimeaip timea_n timea vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtimebin timeb_n timeb vss vss sg13_hv_nmos w=0.35u l=8u as=0.119p ad=0.119p ps=1.38u pd=1.38u
xtimebip timeb_n timeb vdd vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clock_ok = both timers low
xokan ok_n timea_n okns vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokbn okns timeb_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokap ok_n timea_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokbp ok_n timeb_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokn clock_ok ok_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokp clock_ok ok_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load estimate
xcw_clkb clkb vss cparasitic c=2f
xcw_timea timea vss cparasitic c=3f
xcw_timeb timeb vss cparasitic c=3f
xcw_timea_n timea_n vss cparasitic c=2f
xcw_timeb_n timeb_n vss cparasitic c=2f
xcw_ok_n ok_n vss cparasitic c=2f
xcw_okns okns vss cparasitic c=1f

.ends clock_detect
