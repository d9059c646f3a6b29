dietune supply detectors, mode gates and missing-clock detector

.param vsup={vdd} vlogic={vddd} tunelevel=1 clkcycles=40 clkhigh=0
.param sa={vsup} sb={vsup} sc={vsup} la={vlogic} lb={vlogic} lc={vlogic}
.csparam cornervdd={vdd} cornervddd={vddd}

* supplies, the detectors on their own meters
* supply ramps for the thresholds, flat unless set
vdd vdd 0 pwl(0 {sa} 10u {sa} 110u {sb} 210u {sc})
vddd vddd 0 pwl(0 {la} 10u {la} 110u {lb} 210u {lc})
vsgdd vdd sgdd 0
vcddd vdd cddd 0
vupdd vdd updd 0

* tune pin through its pad resistance
vtune tunes 0 {tunelevel*vsup}
rtune tunes tune 1k
xgood tune vddd sel run vddd_good vdd_good sgdd 0 supply_good

* loads: the code selector's select and the logic's run input
xmux p0 p1 p2 p3 p4 p5 p6 p7 p8 l0 l1 l2 l3 l4 l5 l6 l7 l8 sel
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 vdd 0 codemux
vpins p0 0 0
vloops l0 0 {vsup}
rp1 p1 p0 1
rp2 p2 p0 1
rp3 p3 p0 1
rp4 p4 p0 1
rp5 p5 p0 1
rp6 p6 p0 1
rp7 p7 p0 1
rp8 p8 p0 1
rl1 l1 l0 1
rl2 l2 l0 1
rl3 l3 l0 1
rl4 l4 l0 1
rl5 l5 l0 1
rl6 l6 l0 1
rl7 l7 l0 1
rl8 l8 l0 1
xrundown run runl vddd vdd 0 leveldown
xrunlogn runlx runl 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xrunlogp runlx runl vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u

* clock, from a stdcell buffer of the logic through its own levelup
vclk clks 0 pulse(0 {vlogic} 100n 1n 1n 30.25n 62.5n {clkcycles})
vclkhold clkhold 0 pwl(0 0 {100n+clkcycles*62.5n} 0 {100n+clkcycles*62.5n+1n} {clkhigh*vlogic})
* the logic's clock, held high after the last cycle when clkhigh is 1
xclknor clkn clks clkhold vddd 0 clocknor
.subckt clocknor y a b vdd vss
xna y a vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xnb y b vss vss sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xpa y a m vdd sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
xpb m b vdd vdd sg13_lv_pmos w=1.68u l=0.13u as=0.5712p ad=0.5712p ps=4.04u pd=4.04u
.ends clocknor
xclkbufn clka clkn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xclkbufp clka clkn vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xclkup clka vddd_good clk vddd updd 0 levelup
xclock clk clock_ok cddd 0 clock_detect
xokdown clock_ok okl vddd vdd 0 leveldown
xoklogn oklx okl 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xoklogp oklx okl vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u

.control
setplot const
let hv = cornervdd/2

* mode gates at the corner's supplies
echo "tune vddd sel run"
let tunestates = 0*vector(4)
let tunestates[1] = 1
let tunestates[3] = 1
let vdddstates = 0*vector(4)
let vdddstates[2] = 1
let vdddstates[3] = 1
let sel_errors = 0
let run_errors = 0
foreach state 0 1 2 3
  setplot const
  let tunev = tunestates[$state]
  let vdddv = cornervddd*vdddstates[$state]
  alterparam tunelevel=$&tunev
  alterparam vlogic=$&vdddv
  alterparam la=$&vdddv
  alterparam lb=$&vdddv
  alterparam lc=$&vdddv
  alterparam clkcycles=2
  reset
  tran 10n 10u
  meas tran selv find v(sel) at=10u
  meas tran runv find v(run) at=10u
  meas tran goodv find v(vddd_good) at=10u
  meas tran vgoodv find v(vdd_good) at=10u
  set selv = $&selv
  set runv = $&runv
  setplot const
  echo "$&tunev $&vdddv $selv $runv"
  let want = tunev*(vdddv gt 0)
  let sel_errors = sel_errors + (($selv gt hv) ne want)
  let run_errors = run_errors + (($runv gt hv) ne want)
end
echo "sel_errors = $&sel_errors"
echo "run_errors = $&run_errors"

* vddd detector thresholds, vddd ramped up and down at the corner's vdd
alterparam tunelevel=1
alterparam clkcycles=2
alterparam la=0
alterparam lb=1.32
alterparam lc=0
reset
tran 50n 210u
meas tran vddd_on find v(vddd) when v(vddd_good)=$&hv rise=1
meas tran vddd_off find v(vddd) when v(vddd_good)=$&hv fall=1
meas tran sel_on find v(vddd) when v(sel)=$&hv rise=1
meas tran idd_good avg i(vsgdd) from=100u to=110u
let vddd_on_v = vddd_on
let vddd_off_v = vddd_off
let vddd_hysteresis_mv = 1e3*(vddd_on - vddd_off)
let supply_good_idd_ua = 1e6*idd_good
echo "vddd_on_v = $&vddd_on_v"
echo "vddd_off_v = $&vddd_off_v"
echo "vddd_hysteresis_mv = $&vddd_hysteresis_mv"
echo "supply_good_idd_ua = $&supply_good_idd_ua"

* vdd detector thresholds, vdd ramped up and down with vddd present
alterparam vlogic=$&cornervddd
alterparam la=$&cornervddd
alterparam lb=$&cornervddd
alterparam lc=$&cornervddd
alterparam sa=0
alterparam sb=3.6
alterparam sc=0
reset
tran 50n 210u
meas tran vdd_on find v(vdd) when v(vdd_good)=1.5 rise=1
meas tran vdd_off find v(vdd) when v(vdd_good)=1.5 fall=1
let vdd_on_v = vdd_on
let vdd_off_v = vdd_off
echo "vdd_on_v = $&vdd_on_v"
echo "vdd_off_v = $&vdd_off_v"

* missing clock, stopped low and stopped high
alterparam sa=$&cornervdd
alterparam sb=$&cornervdd
alterparam sc=$&cornervdd
let lost_max_us = 0
let lost_min_us = 100
foreach level 0 1
  alterparam clkhigh=$level
  alterparam clkcycles=40
  reset
  tran 0.2n 6u
  meas tran ok_rise when v(clock_ok)=$&hv rise=1
  meas tran stop when v(clk)=$&hv cross=last
  meas tran lost when v(clock_ok)=$&hv fall=1
  meas tran okl_lost when v(okl)=0.5 fall=1
  meas tran cd_idd avg i(vcddd) from=1u to=2u
  meas tran up_idd avg i(vupdd) from=1u to=2u
  set okrise = $&ok_rise
  set lostus = $&lost
  set stopus = $&stop
  set cdidd = $&cd_idd
  set upidd = $&up_idd
  setplot const
  let clock_ok_rise_ns = 1e9*($okrise - 100n)
  let clock_lost_us = 1e6*($lostus - $stopus)
  let clock_detect_idd_ua = 1e6*$cdidd
  let clock_levelup_idd_ua = 1e6*$upidd
  echo "clock stopped at level $level"
  echo "clock_ok_rise_ns = $&clock_ok_rise_ns"
  echo "clock_lost_us = $&clock_lost_us"
  echo "clock_detect_idd_ua = $&clock_detect_idd_ua"
  echo "clock_levelup_idd_ua = $&clock_levelup_idd_ua"
end
.endc

.end
