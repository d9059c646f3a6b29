dietune level shifters, delays, skew, levels, static current and the unpowered vddd side

.param vsup={vdd} vlogic={vddd} tperiod=200n
.csparam cornervdd={vdd} cornervddd={vddd}

* supplies, each shifter on its own meters
vdd vdd 0 {vsup}
vddd vddd 0 {vlogic}
vupdd vdd updd 0
vupddd vddd upddd 0
vdndd vdd dndd 0
vdnddd vddd dnddd 0

* vddd detector for the enable, tune held high
xgood vdd vddd sel run vddd_good vdd_good vdd 0 supply_good

* levelup, driven by a stdcell buffer of the logic
vupin upin 0 pulse(0 {vlogic} 20n 1n 1n {tperiod/2-1n} {tperiod})
xupbufan upx upin 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xupbufap upx upin vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xupbufbn upa upx 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xupbufbp upa upx vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup upa vddd_good upy upddd updd 0 levelup
* load: the comparator's strobe pin and an estimate of the master's switch gates
xcmp vmidx vmidx vmidx vdd upy cmpdecision vdd 0 tune_comparator
vmidx vmidx 0 {vsup/2}
xmaster upy 0 cparasitic c=20f

* leveldown, driven by an hv inverter as the comparator's output stage
vdnin dnin 0 pulse(0 {vsup} 20n 1n 1n {tperiod/2-1n} {tperiod})
xdnbufn dnx dnin 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdnbufp dnx dnin vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnbuf2n dna dnx 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdnbuf2p dna dnx vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdn dna dny dnddd dndd 0 leveldown
* load: a stdcell input of the logic and its wire
xlogn dnyx dny 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xlogp dnyx dny vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xlogw dny 0 cparasitic c=5f

.control
setplot const
let worst_up_skew_ns = 0
let worst_down_skew_ns = 0
let worst_up_delay_ns = 0
let worst_down_delay_ns = 0
let supplies = vector(6)
let supplies[0] = cornervdd
let supplies[1] = cornervddd
let supplies[2] = 3.6
let supplies[3] = 1.08
let supplies[4] = 3.0
let supplies[5] = 1.32

* the corner's supplies, then the crossed extremes of the two supplies
foreach pair 0 1 2
  setplot const
  let sv = supplies[2*$pair]
  let lv = supplies[2*$pair + 1]
  alterparam vsup=$&sv
  alterparam vlogic=$&lv
  reset
  tran 20p 420n
  let hs = sv/2
  let hl = lv/2
  meas tran up_rise trig v(upa) val=$&hl rise=2 targ v(upy) val=$&hs rise=2
  meas tran up_fall trig v(upa) val=$&hl fall=2 targ v(upy) val=$&hs fall=2
  meas tran dn_rise trig v(dna) val=$&hs rise=2 targ v(dny) val=$&hl rise=2
  meas tran dn_fall trig v(dna) val=$&hs fall=2 targ v(dny) val=$&hl fall=2
  meas tran up_high find v(upy) at=310n
  meas tran up_low find v(upy) at=410n
  meas tran dn_high find v(dny) at=310n
  meas tran dn_low find v(dny) at=410n
  meas tran up_idd_high avg i(vupdd) from=290n to=315n
  meas tran up_iddd_high avg i(vupddd) from=290n to=315n
  meas tran up_idd_low avg i(vupdd) from=390n to=415n
  meas tran up_iddd_low avg i(vupddd) from=390n to=415n
  meas tran dn_idd_high avg i(vdndd) from=290n to=315n
  meas tran dn_iddd_high avg i(vdnddd) from=290n to=315n
  meas tran dn_idd_low avg i(vdndd) from=390n to=415n
  meas tran dn_iddd_low avg i(vdnddd) from=390n to=415n
  let levelup_rise_ns = 1e9*up_rise
  let levelup_fall_ns = 1e9*up_fall
  let levelup_skew_ns = 1e9*(up_fall - up_rise)
  let leveldown_rise_ns = 1e9*dn_rise
  let leveldown_fall_ns = 1e9*dn_fall
  let leveldown_skew_ns = 1e9*(dn_fall - dn_rise)
  let levelup_high_v = up_high
  let levelup_low_v = up_low
  let leveldown_high_v = dn_high
  let leveldown_low_v = dn_low
  * static current, the larger of the two states and the two supplies
  let up_vdd = (abs(up_idd_high) + abs(up_idd_low) + abs(abs(up_idd_high) - abs(up_idd_low)))/2
  let up_vddd = (abs(up_iddd_high) + abs(up_iddd_low) + abs(abs(up_iddd_high) - abs(up_iddd_low)))/2
  let dn_vdd = (abs(dn_idd_high) + abs(dn_idd_low) + abs(abs(dn_idd_high) - abs(dn_idd_low)))/2
  let dn_vddd = (abs(dn_iddd_high) + abs(dn_iddd_low) + abs(abs(dn_iddd_high) - abs(dn_iddd_low)))/2
  let levelup_static_na = 1e9*(up_vdd + up_vddd)
  let leveldown_static_na = 1e9*(dn_vdd + dn_vddd)
  echo "supplies: vdd $&sv V, vddd $&lv V"
  echo "levelup_rise_ns = $&levelup_rise_ns"
  echo "levelup_fall_ns = $&levelup_fall_ns"
  echo "levelup_skew_ns = $&levelup_skew_ns"
  echo "levelup_high_v = $&levelup_high_v"
  echo "levelup_low_v = $&levelup_low_v"
  echo "levelup_static_na = $&levelup_static_na"
  echo "leveldown_rise_ns = $&leveldown_rise_ns"
  echo "leveldown_fall_ns = $&leveldown_fall_ns"
  echo "leveldown_skew_ns = $&leveldown_skew_ns"
  echo "leveldown_high_v = $&leveldown_high_v"
  echo "leveldown_low_v = $&leveldown_low_v"
  echo "leveldown_static_na = $&leveldown_static_na"
  set upskew = $&levelup_skew_ns
  set dnskew = $&leveldown_skew_ns
  set uprise = $&levelup_rise_ns
  set upfall = $&levelup_fall_ns
  set dnrise = $&leveldown_rise_ns
  set dnfall = $&leveldown_fall_ns
  setplot const
  if abs($upskew) gt abs(worst_up_skew_ns)
    let worst_up_skew_ns = $upskew
  end
  if abs($dnskew) gt abs(worst_down_skew_ns)
    let worst_down_skew_ns = $dnskew
  end
  if $uprise gt worst_up_delay_ns
    let worst_up_delay_ns = $uprise
  end
  if $upfall gt worst_up_delay_ns
    let worst_up_delay_ns = $upfall
  end
  if $dnrise gt worst_down_delay_ns
    let worst_down_delay_ns = $dnrise
  end
  if $dnfall gt worst_down_delay_ns
    let worst_down_delay_ns = $dnfall
  end
end
echo "levelup_skew_worst_ns = $&worst_up_skew_ns"
echo "leveldown_skew_worst_ns = $&worst_down_skew_ns"
echo "levelup_delay_worst_ns = $&worst_up_delay_ns"
echo "leveldown_delay_worst_ns = $&worst_down_delay_ns"

* vddd unpowered: the levelup output goes to 0 and no current flows into vddd
alterparam vsup=$&cornervdd
alterparam vlogic=0
reset
tran 1n 2u
meas tran off_y max v(upy) from=1u to=2u
meas tran off_up avg i(vupddd) from=1u to=2u
meas tran off_down avg i(vdnddd) from=1u to=2u
let levelup_vddd_off_v = off_y
* positive when a shifter drives current into the vddd net
let levelup_into_vddd_na = -1e9*off_up
let leveldown_into_vddd_na = -1e9*off_down
echo "levelup_vddd_off_v = $&levelup_vddd_off_v"
echo "levelup_into_vddd_na = $&levelup_into_vddd_na"
echo "leveldown_into_vddd_na = $&leveldown_into_vddd_na"
.endc

.end
