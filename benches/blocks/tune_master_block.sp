dietune master of the f0 loop with the bias distributor, frames at forced codes

* frames of 1 us: reset_m in cycles 0 to 5, integrate in cycles 6 to 13, the comparator's
* decision at the end of cycle 14; probe alternates from frame to frame, 1 in frame 0
* codes by frame: 87 87 87 | 88 88 88 88 | 256 256 | 128 128 128 128 | 511 511 | 66 66 66 66 | 122 122 122 122
* frames 3, 9, 15 and 19 are the first after a code step

* supplies and reference
vsupply vdd 0 {vdd}
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 10
iiref vdd iref 10u
riref vdd iref 10meg
vtune_supply vdd vdd_tune 0
vcell_supply vdd vdd_cell 0

xbias iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe
+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd 0 bias
vmeas_m if0m ibm 0
vmeas_im im imt 0
xmaster pm nm zc wm1 nm vmid vmid ibm vdd_cell 0 vmid cccdba
* the amplifier's sense line through a zero source, which injects the loop-gain test voltage
vinject zs zc dc 0 ac 0
xtune zc zs vout vlow vhigh reset_m integrate imt vdd_tune 0 tune_master

* the other outputs of the bias distributor on diode loads
xla if0a if0a 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb if0b if0b 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq iq iq 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlx ix0 ix0 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 is1 is1 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 is2 is2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 is3 is3 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* the comparator's input capacitance on each of its lines
xcl_vout vout 0 cparasitic c=300f
xcl_vlow vlow 0 cparasitic c=300f
xcl_vhigh vhigh 0 cparasitic c=300f

* code pins, nominal Q code 12
vf0 df0 0 pwl(0n {vdd} 3000n {vdd} 3001n 0 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 23000n 0)
vf1 df1 0 pwl(0n {vdd} 3000n {vdd} 3001n 0 13000n 0 13001n {vdd} 23000n {vdd})
vf2 df2 0 pwl(0n {vdd} 3000n {vdd} 3001n 0 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 23000n 0)
vf3 df3 0 pwl(0n 0 3000n 0 3001n {vdd} 7000n {vdd} 7001n 0 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 19000n 0 19001n {vdd} 23000n {vdd})
vf4 df4 0 pwl(0n {vdd} 7000n {vdd} 7001n 0 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 19000n 0 19001n {vdd} 23000n {vdd})
vf5 df5 0 pwl(0n 0 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 19000n 0 19001n {vdd} 23000n {vdd})
vf6 df6 0 pwl(0n {vdd} 7000n {vdd} 7001n 0 13000n 0 13001n {vdd} 23000n {vdd})
vf7 df7 0 pwl(0n 0 9000n 0 9001n {vdd} 15000n {vdd} 15001n 0 23000n 0)
vf8 df8 0 pwl(0n 0 7000n 0 7001n {vdd} 9000n {vdd} 9001n 0 13000n 0 13001n {vdd} 15000n {vdd} 15001n 0 23000n 0)
rf0 df0 f0c0 1k
rf1 df1 f0c1 1k
rf2 df2 f0c2 1k
rf3 df3 f0c3 1k
rf4 df4 f0c4 1k
rf5 df5 f0c5 1k
rf6 df6 f0c6 1k
rf7 df7 f0c7 1k
rf8 df8 f0c8 1k
vqhigh qhigh 0 {vdd}
rq0 0 qc0 1k
rq1 0 qc1 1k
rq2 qhigh qc2 1k
rq3 qhigh qc3 1k
rq4 0 qc4 1k

* pulldowns of the code pins, open during the run, for the loop readings at code 0
rcode0 f0c0 0 1e12
rcode1 f0c1 0 1e12
rcode2 f0c2 0 1e12
rcode3 f0c3 0 1e12
rcode4 f0c4 0 1e12
rcode5 f0c5 0 1e12
rcode6 f0c6 0 1e12
rcode7 f0c7 0 1e12
rcode8 f0c8 0 1e12

* frame controls through 1 kohm; vreset_off and vintegrate_on set the phase of the operating
* points after the run
vreset dreset_pulse 0 pulse({vdd} 0 375n 1n 1n 624n 1000n)
vreset_off dreset_pulse dreset 0
vintegrate dintegrate_pulse 0 pulse(0 {vdd} 375n 1n 1n 499n 1000n)
vintegrate_on dintegrate dintegrate_pulse 0
vprobe dprobe 0 pulse({vdd} 0 1000n 1n 1n 999n 2000n)
rreset dreset reset_m 1k
rintegrate dintegrate integrate 1k
rprobe dprobe probe 1k

* forcing of the memory gate and the integrating node, open during the run
vgate gate_force 0 0.6
rgate gate_force xtune.gmem 1e12
vzm zm_force 0 1
rzm zm_force xtune.zm 1e12

* current injection at the memory gate, the other half of the memory loop's reading
imem_inject 0 xtune.gmem dc 0 ac 0

.control
save v(vout) v(vlow) v(vhigh) v(xtune.zm) v(zc) v(zs) v(xtune.t) i(vtune_supply) i(vcell_supply) i(vmeas_m) i(vmeas_im)
save @n.xtune.xbn.nsg13_hv_nmos[vds] @n.xtune.xbn.nsg13_hv_nmos[vdss] @n.xtune.xbnp.nsg13_hv_nmos[vds] @n.xtune.xbnp.nsg13_hv_nmos[vdss]
save @n.xtune.xat.nsg13_hv_nmos[vds] @n.xtune.xat.nsg13_hv_nmos[vdss] @n.xtune.xa1.nsg13_hv_nmos[vds] @n.xtune.xa1.nsg13_hv_nmos[vdss]
save @n.xtune.xa2.nsg13_hv_nmos[vds] @n.xtune.xa2.nsg13_hv_nmos[vdss] @n.xtune.xa4.nsg13_hv_nmos[vds] @n.xtune.xa4.nsg13_hv_nmos[vdss]
save @n.xtune.xmem.nsg13_hv_nmos[vds] @n.xtune.xmem.nsg13_hv_nmos[vdss] @n.xtune.xmc.nsg13_hv_nmos[vds] @n.xtune.xmc.nsg13_hv_nmos[vdss]
save @n.xtune.xcmd.nsg13_hv_nmos[vds] @n.xtune.xcmd.nsg13_hv_nmos[vdss] @n.xtune.xbp.nsg13_hv_pmos[vds] @n.xtune.xbp.nsg13_hv_pmos[vdss]
save @n.xtune.xal1.nsg13_hv_pmos[vds] @n.xtune.xal1.nsg13_hv_pmos[vdss] @n.xtune.xal2.nsg13_hv_pmos[vds] @n.xtune.xal2.nsg13_hv_pmos[vdss]
save @n.xtune.xa3.nsg13_hv_pmos[vds] @n.xtune.xa3.nsg13_hv_pmos[vdss] @n.xtune.xsrc.nsg13_hv_pmos[vds] @n.xtune.xsrc.nsg13_hv_pmos[vdss]
save @n.xtune.xcmp.nsg13_hv_pmos[vds] @n.xtune.xcmp.nsg13_hv_pmos[vdss] @n.xtune.xfo.nsg13_hv_pmos[vds] @n.xtune.xfo.nsg13_hv_pmos[vdss]
save @n.xtune.xfos.nsg13_hv_pmos[vds] @n.xtune.xfos.nsg13_hv_pmos[vdss] @n.xtune.xfl.nsg13_hv_pmos[vds] @n.xtune.xfl.nsg13_hv_pmos[vdss]
save @n.xtune.xfls.nsg13_hv_pmos[vds] @n.xtune.xfls.nsg13_hv_pmos[vdss] @n.xtune.xfh.nsg13_hv_pmos[vds] @n.xtune.xfh.nsg13_hv_pmos[vdss]
save @n.xtune.xfhs.nsg13_hv_pmos[vds] @n.xtune.xfhs.nsg13_hv_pmos[vdss] @n.xtune.xk.nsg13_hv_pmos[vds] @n.xtune.xk.nsg13_hv_pmos[vdss]
save @n.xbias.xpm.nsg13_hv_pmos[vds] @n.xbias.xpm.nsg13_hv_pmos[vdss]
tran 0.5n 23000n
* uniform 0.5 ns points, so that a time is an index: t = index * 0.5 ns
linearize

* readings V(T) - V(0) at c - 1/2 (low) and c + 1/2 (high), the last two frames of each code
let ramp_87_low_mv = (v(vout)[3875] - v(vout)[2750]) * 1e3
let ramp_87_high_mv = (v(vout)[5875] - v(vout)[4750]) * 1e3
let ramp_88_low_mv = (v(vout)[11875] - v(vout)[10750]) * 1e3
let ramp_88_high_mv = (v(vout)[13875] - v(vout)[12750]) * 1e3
let ramp_128_low_mv = (v(vout)[23875] - v(vout)[22750]) * 1e3
let ramp_128_high_mv = (v(vout)[25875] - v(vout)[24750]) * 1e3
let ramp_66_low_mv = (v(vout)[35875] - v(vout)[34750]) * 1e3
let ramp_66_high_mv = (v(vout)[37875] - v(vout)[36750]) * 1e3
let ramp_122_low_mv = (v(vout)[43875] - v(vout)[42750]) * 1e3
let ramp_122_high_mv = (v(vout)[45875] - v(vout)[44750]) * 1e3
let ramp_511_high_mv = (v(vout)[29875] - v(vout)[28750]) * 1e3
let threshold_mv = (v(vhigh)[5875] - v(vlow)[5875]) * 1e3
echo "ramp_87_low_mv = $&ramp_87_low_mv"
echo "ramp_87_high_mv = $&ramp_87_high_mv"
echo "ramp_88_low_mv = $&ramp_88_low_mv"
echo "ramp_88_high_mv = $&ramp_88_high_mv"
echo "ramp_128_low_mv = $&ramp_128_low_mv"
echo "ramp_128_high_mv = $&ramp_128_high_mv"
echo "ramp_66_low_mv = $&ramp_66_low_mv"
echo "ramp_66_high_mv = $&ramp_66_high_mv"
echo "ramp_122_low_mv = $&ramp_122_low_mv"
echo "ramp_122_high_mv = $&ramp_122_high_mv"
echo "ramp_511_high_mv = $&ramp_511_high_mv"
echo "threshold_mv = $&threshold_mv"

* settling after a code step: the first reading against the settled one of the same probe
* state, in LSB of the ramp (its step from c - 1/2 to c + 1/2) and in per cent
let settle_87_88_lsb = ((v(vout)[7875] - v(vout)[6750]) - (v(vout)[11875] - v(vout)[10750])) * 1e3 / (ramp_88_high_mv - ramp_88_low_mv)
let settle_256_128_lsb = ((v(vout)[19875] - v(vout)[18750]) - (v(vout)[23875] - v(vout)[22750])) * 1e3 / (ramp_128_high_mv - ramp_128_low_mv)
let settle_511_66_lsb = ((v(vout)[31875] - v(vout)[30750]) - (v(vout)[35875] - v(vout)[34750])) * 1e3 / (ramp_66_high_mv - ramp_66_low_mv)
let settle_66_122_lsb = ((v(vout)[39875] - v(vout)[38750]) - (v(vout)[43875] - v(vout)[42750])) * 1e3 / (ramp_122_high_mv - ramp_122_low_mv)
let settle_87_88_pct = ((v(vout)[7875] - v(vout)[6750]) - (v(vout)[11875] - v(vout)[10750])) * 1e5 / ramp_88_low_mv
let settle_256_128_pct = ((v(vout)[19875] - v(vout)[18750]) - (v(vout)[23875] - v(vout)[22750])) * 1e5 / ramp_128_low_mv
echo "settle_87_88_lsb = $&settle_87_88_lsb"
echo "settle_256_128_lsb = $&settle_256_128_lsb"
echo "settle_511_66_lsb = $&settle_511_66_lsb"
echo "settle_66_122_lsb = $&settle_66_122_lsb"
echo "settle_87_88_pct = $&settle_87_88_pct"
echo "settle_256_128_pct = $&settle_256_128_pct"

* levels at code 87, c + 1/2
let reset_level_v = v(xtune.zm)[4750]
let ramp_end_v = v(xtune.zm)[5875]
let vout_reset_v = v(vout)[4750]
let vlow_v = v(vlow)[4750]
let vhigh_v = v(vhigh)[4750]
echo "reset_level_v = $&reset_level_v"
echo "ramp_end_v = $&ramp_end_v"
echo "vout_reset_v = $&vout_reset_v"
echo "vlow_v = $&vlow_v"
echo "vhigh_v = $&vhigh_v"

* the step that reaches z against the step of the string, at code 87
let pin_error_pct = ((v(zc)[4740] - v(zc)[5740]) / (v(xtune.t)[4740] - v(xtune.t)[5740]) - 1) * 100
echo "pin_error_pct = $&pin_error_pct"

* current drawn from the integrating node in cycles 14 and 15 after the ramp, at code 87:
* what the memory and the cascode leave of the null, with the loss at the ramp's end
let hold_na = (v(xtune.zm)[5990] - v(xtune.zm)[5890]) / 50n * 5.51p * 1e9
echo "hold_na = $&hold_na"

* supply over the two frames at code 87: the master's support, its CCCDBA and its two
* outputs of the bias distributor
let tune_idd_ua = mean(i(vtune_supply)[2000,6000]) * 1e6
let cell_idd_ua = mean(i(vcell_supply)[2000,6000]) * 1e6
let outputs_ua = mean(i(vmeas_m)[2000,6000] + i(vmeas_im)[2000,6000]) * 1e6
let master_idd_ua = tune_idd_ua + cell_idd_ua + outputs_ua
echo "tune_idd_ua = $&tune_idd_ua"
echo "cell_idd_ua = $&cell_idd_ua"
echo "master_idd_ua = $&master_idd_ua"

* headroom at the end of the ramp at code 511, c + 1/2; the ramp runs into z there, well above
* the threshold, so the cascode xk and the amplifier's output sink xa4 leave saturation by
* design and are printed apart
let headroom_511 = 10
let margin = abs(@n.xtune.xbn.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xbn.nsg13_hv_nmos[vdss][29750])
echo "margin xbn $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xbnp.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xbnp.nsg13_hv_nmos[vdss][29750])
echo "margin xbnp $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xat.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xat.nsg13_hv_nmos[vdss][29750])
echo "margin xat $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xa1.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xa1.nsg13_hv_nmos[vdss][29750])
echo "margin xa1 $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xa2.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xa2.nsg13_hv_nmos[vdss][29750])
echo "margin xa2 $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xa4.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xa4.nsg13_hv_nmos[vdss][29750])
echo "margin xa4 $&margin V"
let margin = abs(@n.xtune.xmem.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xmem.nsg13_hv_nmos[vdss][29750])
echo "margin xmem $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xmc.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xmc.nsg13_hv_nmos[vdss][29750])
echo "margin xmc $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xcmd.nsg13_hv_nmos[vds][29750]) - abs(@n.xtune.xcmd.nsg13_hv_nmos[vdss][29750])
echo "margin xcmd $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xbp.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xbp.nsg13_hv_pmos[vdss][29750])
echo "margin xbp $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xal1.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xal1.nsg13_hv_pmos[vdss][29750])
echo "margin xal1 $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xal2.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xal2.nsg13_hv_pmos[vdss][29750])
echo "margin xal2 $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xa3.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xa3.nsg13_hv_pmos[vdss][29750])
echo "margin xa3 $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xsrc.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xsrc.nsg13_hv_pmos[vdss][29750])
echo "margin xsrc $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xcmp.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xcmp.nsg13_hv_pmos[vdss][29750])
echo "margin xcmp $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xfo.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xfo.nsg13_hv_pmos[vdss][29750])
echo "margin xfo $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xfos.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xfos.nsg13_hv_pmos[vdss][29750])
echo "margin xfos $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xfl.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xfl.nsg13_hv_pmos[vdss][29750])
echo "margin xfl $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xfls.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xfls.nsg13_hv_pmos[vdss][29750])
echo "margin xfls $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xfh.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xfh.nsg13_hv_pmos[vdss][29750])
echo "margin xfh $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xfhs.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xfhs.nsg13_hv_pmos[vdss][29750])
echo "margin xfhs $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let margin = abs(@n.xtune.xk.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xk.nsg13_hv_pmos[vdss][29750])
echo "margin xk $&margin V"
let margin = abs(@n.xbias.xpm.nsg13_hv_pmos[vds][29750]) - abs(@n.xbias.xpm.nsg13_hv_pmos[vdss][29750])
echo "margin xbias.xpm $&margin V"
if margin lt headroom_511
  let headroom_511 = margin
end
let headroom_511_mv = headroom_511 * 1e3
let cascode_511_mv = (abs(@n.xtune.xk.nsg13_hv_pmos[vds][29750]) - abs(@n.xtune.xk.nsg13_hv_pmos[vdss][29750])) * 1e3
echo "headroom_511_mv = $&headroom_511_mv"
echo "cascode_511_mv = $&cascode_511_mv"

* operating point in reset: reset_m high, integrate low, z on the baseline
save v(xtune.gmem) v(xtune.gsw) v.xtune.vmem#branch v(xtune.zm) v(vdd) v(zm_force) i(vzm)
op
* levels kept as variables, since every analysis below opens a plot of its own
set supply = $&v(vdd)
set gate_null = $&v(xtune.gmem)
set z_reset = $&v(xtune.zm)
let z_top = v(xtune.zm) + 0.5
set z_top = $&z_top
let z_ramp = v(xtune.zm) + 0.25
set z_ramp = $&z_ramp

* loop gain of the amplifier that holds z, by the voltage injected in its sense line
* (T = -v(z)/v(zs), exact, since zs drives only a gate)
alter vinject acmag = 1
ac dec 20 1k 1g
let tloop = -v(zc)/v(zs)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac loop_reset_dc_db find loop_db at=10k
meas ac ugf_reset when loop_db=0 fall=1
meas ac phase_reset find loop_deg at=ugf_reset
let pm_reset_deg = 180 + phase_reset
let ugf_reset_mhz = ugf_reset/1e6
echo "loop_reset_dc_db = $&loop_reset_dc_db"
echo "ugf_reset_mhz = $&ugf_reset_mhz"
echo "pm_reset_deg = $&pm_reset_deg"
set pm_reset = $&pm_reset_deg
alter vinject acmag = 0

* loop gain of the offset memory, broken at its gate by vmem; the voltage and the current
* injections combine into the exact loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter v.xtune.vmem acmag = 1
ac dec 20 1k 1g
set memory_voltage_plot = $curplot
alter v.xtune.vmem acmag = 0
alter imem_inject acmag = 1
ac dec 20 1k 1g
alter imem_inject acmag = 0
let tv = -{$memory_voltage_plot}.v(xtune.gsw)/{$memory_voltage_plot}.v(xtune.gmem)
let returned = -i(v.xtune.vmem)
let ti = -returned/(returned + 1)
let tmemory = (tv*ti - 1)/(tv + ti + 2)
let memory_db = db(tmemory)
let memory_deg = 180/pi*cph(tmemory)
meas ac loop_memory_dc_db find memory_db at=10k
meas ac ugf_memory when memory_db=0 fall=1
meas ac phase_memory find memory_deg at=ugf_memory
let pm_memory_deg = 180 + phase_memory
let ugf_memory_mhz = ugf_memory/1e6
echo "loop_memory_dc_db = $&loop_memory_dc_db"
echo "ugf_memory_mhz = $&ugf_memory_mhz"
echo "pm_memory_deg = $&pm_memory_deg"
set pm_memory = $&pm_memory_deg

* output resistance of the integrating node over the ramp, reset_m low, the memory gate held
* at the level that the reset leaves on it
alter vgate dc = $gate_null
alter rgate = 1
alter vreset_off dc = $supply
alter rzm = 1
dc vzm $z_reset $z_top 0.05
* the sweep's last point by its length, since rounding of the step may drop the eleventh
let last = length(v(zm_force)) - 1
let rout = (v(zm_force)[last] - v(zm_force)[0]) / (i(vzm)[0] - i(vzm)[last])
let z_rout_mohm = abs(rout) / 1e6
* lossy integration, m R / (2 R_out) = T / (2 R_out C_m), with C_m one plate of 5.51 pF
let lossy_error_pct = 100 * 500n / (2 * abs(rout) * 5.51p)
echo "z_rout_mohm = $&z_rout_mohm"
echo "lossy_error_pct = $&lossy_error_pct"

* loop gain over the ramp: integrate high, z on the step, zm held at mid-ramp
alter vintegrate_on dc = $supply
alter vzm dc = $z_ramp
op
alter vinject acmag = 1
ac dec 20 1k 1g
let tloop = -v(zc)/v(zs)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac loop_integrate_dc_db find loop_db at=10k
meas ac ugf_integrate when loop_db=0 fall=1
meas ac phase_integrate find loop_deg at=ugf_integrate
let pm_integrate_deg = 180 + phase_integrate
let ugf_integrate_mhz = ugf_integrate/1e6
echo "loop_integrate_dc_db = $&loop_integrate_dc_db"
echo "ugf_integrate_mhz = $&ugf_integrate_mhz"
echo "pm_integrate_deg = $&pm_integrate_deg"
set pm_integrate = $&pm_integrate_deg
alter vinject acmag = 0

* the amplifier's loop again at code 0, where it is fastest, in both phases
foreach pin 0 1 2 3 4 5 6 7 8
  alter rcode$pin = 1
end
alter vreset_off dc = 0
alter vintegrate_on dc = 0
alter rgate = 1e12
alter rzm = 1e12
op
set gate_null_code0 = $&v(xtune.gmem)
let z_ramp = v(xtune.zm) + 0.25
set z_ramp_code0 = $&z_ramp
alter vinject acmag = 1
ac dec 20 1k 1g
let tloop = -v(zc)/v(zs)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac ugf_reset_code0 when loop_db=0 fall=1
meas ac phase_reset_code0 find loop_deg at=ugf_reset_code0
let pm_reset_code0_deg = 180 + phase_reset_code0
let ugf_reset_code0_mhz = ugf_reset_code0/1e6
echo "ugf_reset_code0_mhz = $&ugf_reset_code0_mhz"
echo "pm_reset_code0_deg = $&pm_reset_code0_deg"
set pm_reset_code0 = $&pm_reset_code0_deg
alter vinject acmag = 0
alter vgate dc = $gate_null_code0
alter rgate = 1
alter vreset_off dc = $supply
alter vintegrate_on dc = $supply
alter rzm = 1
alter vzm dc = $z_ramp_code0
op
alter vinject acmag = 1
ac dec 20 1k 1g
let tloop = -v(zc)/v(zs)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac ugf_integrate_code0 when loop_db=0 fall=1
meas ac phase_integrate_code0 find loop_deg at=ugf_integrate_code0
let pm_integrate_code0_deg = 180 + phase_integrate_code0
let ugf_integrate_code0_mhz = ugf_integrate_code0/1e6
echo "ugf_integrate_code0_mhz = $&ugf_integrate_code0_mhz"
echo "pm_integrate_code0_deg = $&pm_integrate_code0_deg"
alter vinject acmag = 0

let pm_master_deg = pm_integrate_code0_deg
foreach pm $pm_integrate $pm_reset $pm_memory $pm_reset_code0
  if $pm lt pm_master_deg
    let pm_master_deg = $pm
  end
end
echo "pm_master_deg = $&pm_master_deg"
.endc

.end
