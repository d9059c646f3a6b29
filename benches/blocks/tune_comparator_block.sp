dietune f0-loop comparator, offset after auto-zero, resolution, decision delay, kickback, supply, loop phase margins and start-up

* frame of 16 clock cycles: reset_m for k = 0 to 5, integrate for k = 6 to 13, strobe for k = 14
.param tframe=1u treset=375n tint=875n tstrobe=937.5n
* input levels and the overdrives of two frames
.param vlowoff=-0.25 vbuffer=0.02 vstep=0.5 od1=0 od2=0 acmode=0 startmode=0 tramp=10u
.param vreset={vdd/2+vlowoff+vbuffer}
.csparam halfvdd={vdd/2} halfvddd={vddd/2}

* supplies
vdd vdd 0 pwl(0 {vdd*(1-startmode)} {tramp} {vdd})
vidd vdd vdd_dut 0
vddd vddd 0 {vddd}

* master stand-in
* the string taps are taken as 10 kohm, the buffer as 6 kohm with 0.3 pF on its output
vlowsrc vlows 0 {vdd/2+vlowoff}
rlow vlows vlow 10k
vhighsrc vhighs 0 {vdd/2+vlowoff+vstep}
rhigh vhighs vhigh 10k
vramp vouts 0 pwl(0 {vreset} {treset} {vreset} {tint} {vreset+vstep+od1} {tframe} {vreset+vstep+od1}
+ {tframe+1n} {vreset} {tframe+treset} {vreset} {tframe+tint} {vreset+vstep+od2} {2*tframe} {vreset+vstep+od2})
rout vouts vout 6k
cout vout 0 0.3p
* the same source unloaded, for the kickback
rcopy vouts voutcopy 6k
ccopy voutcopy 0 0.3p

* logic outputs, stdcell buffers on vddd
vrst rsts 0 pulse({vddd} 0 {treset} 1n 1n {tframe-treset-1n} {tframe})
vstb stbs 0 pulse(0 {vddd} {tint} 1n 1n 61.5n {tframe})
xrstan rstx rsts 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xrstap rstx rsts vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xrstbn rstl rstx 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xrstbp rstl rstx vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xstban stbx stbs 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xstbap stbx stbs vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xstbbn stbl stbx 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xstbbp stbl stbx vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xuprst rstl vdd reset_m vddd vdd 0 levelup
xupstb stbl vdd strobe vddd vdd 0 levelup

xdut vout vlow vhigh reset_m strobe decision vdd_dut 0 tune_comparator

* decision to the logic, its input flip-flop taken as a stdcell buffer's input
xdown decision decl vddd vdd 0 leveldown
xlogn declx decl 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xlogp declx decl vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u

* loop-gain copy, powered only for the ac runs
* both auto-zero loops are held open in the cell and closed here through copies of
* its switches, each with a series voltage and a shunt current injection (Middlebrook)
.param vinj1=0 iinj1=0 vinj2=0 iinj2=0
vddpm vddpm 0 {acmode*vdd}
vpmout vpmouts 0 {acmode*vreset}
rpmout vpmouts pmout 6k
vpmlow vpmlows 0 {acmode*(vdd/2+vlowoff)}
rpmlow vpmlows pmlow 10k
vpmhigh vpmhighs 0 {acmode*(vdd/2+vlowoff+vstep)}
rpmhigh vpmhighs pmhigh 10k
xpm pmout pmlow pmhigh 0 vddpm pmdecision vddpm 0 tune_comparator
xsw1a sw1a vddpm xpm.o1a 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw1b sw1b vddpm xpm.o1b 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vz1a j1a sw1a dc 0 ac {vinj1}
vz1b j1b sw1b dc 0 ac {vinj1} 180
vm1a j1a xpm.ip 0
vm1b j1b xpm.in 0
iz1a 0 j1a dc 0 ac {iinj1}
iz1b 0 j1b dc 0 ac {iinj1} 180
xsw2a sw2a 0 xpm.o2a vddpm sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsw2b sw2b 0 xpm.o2b vddpm sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vz2a j2a sw2a dc 0 ac {vinj2}
vz2b j2b sw2b dc 0 ac {vinj2} 180
vm2a j2a xpm.i2a 0
vm2b j2b xpm.i2b 0
iz2a 0 j2a dc 0 ac {iinj2}
iz2b 0 j2b dc 0 ac {iinj2} 180

.control
set wr_singlescale
setplot const
let worst_offset_mv = 0
let centre_offset_mv = 0

* offset after auto-zero, by bisection on the overdrive of one frame, read where the
* logic samples it (the clock edge that ends k = 15)
* a search that ends at an edge of its window prints the edge (plus or minus 8 mV),
* never a smaller number; its 2 ns step moves the offset by a few uV against 0.5 ns
foreach level -0.5 -0.25 -0.02
  alterparam vlowoff=$level
  setplot const
  let low = -8e-3
  let high = 8e-3
  let step = 0
  while step < 8
    let mid = (low + high)/2
    alterparam od1=$&mid
    reset
    tran 2n 1.01u
    meas tran dmid find v(decl) at=1000n
    set dmid = $&dmid
    setplot const
    if $dmid > halfvddd
      let high = mid
    else
      let low = mid
    end
    let step = step + 1
  end
  let offset_mv = 1e3*(low + high)/2
  if low < -7.9e-3
    let offset_mv = -8
  end
  if high > 7.9e-3
    let offset_mv = 8
  end
  echo "input level: vlow at vmid $level V"
  echo "offset_mv = $&offset_mv"
  if abs(offset_mv) > abs(worst_offset_mv)
    let worst_offset_mv = offset_mv
  end
  if $level = -0.25
    let centre_offset_mv = offset_mv
  end
end
echo "worst_offset_mv = $&worst_offset_mv"

* resolution of 0.2 mV about the offset, each after a frame of the opposite sign
alterparam vlowoff=-0.25
let errors = 0
let worst_delay_ns = 0
let worst_logic_delay_ns = 0
foreach sign 1 -1
  setplot const
  let first = 1e-3*centre_offset_mv - $sign*20e-3
  let second = 1e-3*centre_offset_mv + $sign*0.2e-3
  alterparam od1=$&first
  alterparam od2=$&second
  reset
  tran 0.5n 2.01u
  meas tran dsecond find v(decl) at=2000n
  meas tran tstrobe trig v(strobe) val=$&halfvdd fall=2 targ v(decision) val=$&halfvdd td=1.9u cross=1
  meas tran tlogic trig v(strobe) val=$&halfvdd fall=2 targ v(decl) val=$&halfvddd td=1.9u cross=1
  set dsecond = $&dsecond
  set tstrobe = $&tstrobe
  set tlogic = $&tlogic
  if $sign > 0
    * kickback on vout and on the string taps, against their unloaded sources
    let kick = v(vout) - v(voutcopy)
    let kickpeak = maximum(abs(kick))
    meas tran kick_strobe find kick at=1937n
    let akick = abs(kick)
    meas tran kick_integrate max akick from=1380n to=1875n
    meas tran kick_end find kick at=1999n
    let refkick = maximum(abs(v(vhigh) - v(vhighs)))
    let lowkick = maximum(abs(v(vlow) - v(vlows)))
    if lowkick > refkick
      let refkick = lowkick
    end
    meas tran ref_strobe find v(vhigh) at=1937n
    let ref_strobe_dev = ref_strobe - v(vhighs)[0]
    meas tran idd avg i(vidd) from=1u to=2u
    set kickpeak = $&kickpeak
    set kick_strobe = $&kick_strobe
    set kick_end = $&kick_end
    set kick_integrate = $&kick_integrate
    set refkick = $&refkick
    set ref_strobe_dev = $&ref_strobe_dev
    set idd = $&idd
  end
  setplot const
  if $sign > 0
    let errors = errors + ($dsecond lt halfvddd)
  else
    let errors = errors + ($dsecond gt halfvddd)
  end
  if 1e9*$tstrobe > worst_delay_ns
    let worst_delay_ns = 1e9*$tstrobe
  end
  if 1e9*$tlogic > worst_logic_delay_ns
    let worst_logic_delay_ns = 1e9*$tlogic
  end
end
let kickback_peak_mv = 1e3*$kickpeak
let kickback_strobe_uv = 1e6*abs($kick_strobe)
let kickback_end_uv = 1e6*abs($kick_end)
let kickback_integrate_mv = 1e3*$kick_integrate
let reference_kick_peak_mv = 1e3*$refkick
let reference_kick_strobe_uv = 1e6*abs($ref_strobe_dev)
let idd_ua = 1e6*$idd
echo "resolve_errors_0p2mv = $&errors"
echo "decision_delay_ns = $&worst_delay_ns"
echo "decision_logic_delay_ns = $&worst_logic_delay_ns"
echo "kickback_peak_mv = $&kickback_peak_mv"
echo "kickback_strobe_uv = $&kickback_strobe_uv"
echo "kickback_end_uv = $&kickback_end_uv"
echo "kickback_integrate_mv = $&kickback_integrate_mv"
echo "reference_kick_peak_mv = $&reference_kick_peak_mv"
echo "reference_kick_strobe_uv = $&reference_kick_strobe_uv"
echo "idd_ua = $&idd_ua"

* phase margins of the two auto-zero loops
alterparam acmode=1
foreach run vinj1 iinj1 vinj2 iinj2
  alterparam vinj1=0
  alterparam iinj1=0
  alterparam vinj2=0
  alterparam iinj2=0
  alterparam $run=1
  reset
  ac dec 20 10k 10g
  set acplot_$run = $curplot
end
let tv1 = -{$acplot_vinj1}.sw1a/{$acplot_vinj1}.xpm.ip
let ti1 = {$acplot_iinj1}.vz1a#branch/{$acplot_iinj1}.vm1a#branch
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -{$acplot_vinj2}.sw2a/{$acplot_vinj2}.xpm.i2a
let ti2 = {$acplot_iinj2}.vz2a#branch/{$acplot_iinj2}.vm2a#branch
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let loop1_db = db(t1)
let loop1_deg = 180/pi*cph(t1)
let loop2_db = db(t2)
let loop2_deg = 180/pi*cph(t2)
meas ac loop1_dc_db find loop1_db at=100k
meas ac ugf1 when loop1_db=0
meas ac phase1 find loop1_deg at=ugf1
meas ac loop2_dc_db find loop2_db at=100k
meas ac ugf2 when loop2_db=0
meas ac phase2 find loop2_deg at=ugf2
let pm1_deg = 180 + phase1
let pm2_deg = 180 + phase2
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
echo "loop1_dc_db = $&loop1_dc_db"
echo "ugf1_mhz = $&ugf1_mhz"
echo "pm1_deg = $&pm1_deg"
echo "loop2_dc_db = $&loop2_dc_db"
echo "ugf2_mhz = $&ugf2_mhz"
echo "pm2_deg = $&pm2_deg"

* start-up of the self-biased reference from a 10 us supply ramp, frames running
alterparam acmode=0
alterparam startmode=1
reset
tran 10n 22u
meas tran idd_start avg i(vidd) from=21u to=22u
let startup_idd_ratio = idd_start/$idd
echo "startup_idd_ratio = $&startup_idd_ratio"
.endc

.end
