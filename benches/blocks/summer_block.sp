summer block bench

.param ibs=10u
.include cells/summer.spice

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vhi vhi vmid 0.5
vlo vlo vmid -0.5
vdd1 vdd1 vdd 0

* summed copy currents, an equivalent of three cccda outputs (1 Mohm, 30 fF)
* out1 carries a noiseless 1 kohm for .noise
ib1 vdd ib1 {ibs}
rb1 vdd ib1 10meg noisy=0
is1 vmid xs1 dc 0 ac 1 sin(0 10u 200k)
rs1 xs1 vmid 1meg
cs1 xs1 vmid 30f
vis1 xs1 in1 0
xs1 in1 out1 ib1 vdd1 0 vmid summer
rl1 out1 vmid 1k noisy=0

* output held at vmid + 0.5 V
ib2 vdd ib2 {ibs}
rb2 vdd ib2 10meg noisy=0
is2 vmid xs2 dc 0 ac 1
rs2 xs2 vmid 1meg
cs2 xs2 vmid 30f
vis2 xs2 in2 0
xs2 in2 out2 ib2 vdd 0 vmid summer
vo2 out2 vhi 0

* output held at vmid - 0.5 V
ib3 vdd ib3 {ibs}
rb3 vdd ib3 10meg noisy=0
is3 vmid xs3 dc 0 ac 1
rs3 xs3 vmid 1meg
cs3 xs3 vmid 30f
vis3 xs3 in3 0
xs3 in3 out3 ib3 vdd 0 vmid summer
vo3 out3 vlo 0

* offset and lag into a meter at vmid
ib4 vdd ib4 {ibs}
rb4 vdd ib4 10meg noisy=0
is4 vmid xs4 dc 0 ac 1
rs4 xs4 vmid 1meg
cs4 xs4 vmid 30f
vis4 xs4 in4 0
xs4 in4 out4 ib4 vdd 0 vmid summer
vo4 out4 vmid 0

.control
option sparse
set dsv = "[vds]"
set dsat = "[vdss]"
set devices = ( xbiastop.nsg13_hv_nmos xbias.nsg13_hv_nmos xtap.nsg13_hv_nmos xtapcasc.nsg13_hv_nmos xpref.nsg13_hv_pmos )
set devices = ( $devices xptap.nsg13_hv_nmos xptapcasc.nsg13_hv_nmos xpcasc.nsg13_hv_pmos xfeed.nsg13_hv_pmos )
set devices = ( $devices xndiode.nsg13_hv_nmos xsink.nsg13_hv_nmos xpdiode.nsg13_hv_pmos xnout.nsg13_hv_nmos )
set devices = ( $devices xpout.nsg13_hv_pmos xtopcasc.nsg13_hv_pmos xtop.nsg13_hv_pmos xztop.nsg13_hv_pmos )
set devices = ( $devices xztopcasc.nsg13_hv_pmos xbottomcasc.nsg13_hv_nmos xbottom.nsg13_hv_nmos )
set devices = ( $devices xzbottom.nsg13_hv_nmos xzbottomcasc.nsg13_hv_nmos )

set paths = ( )
foreach d $devices
  set paths = ( $paths xs2.$d xs3.$d )
end

* operating point, supply and offset
op
let summer_idd_ua = -i(vdd1)*1e6
let summer_offset_na = i(vo4)*1e9
let summer_offset_hi_na = i(vo2)*1e9
let summer_offset_lo_na = i(vo3)*1e9
let summer_in_mv = (v(in1)-v(vmid))*1e3
print summer_idd_ua summer_offset_na summer_offset_hi_na summer_offset_lo_na summer_in_mv

* smallest VDS - Vdsat with the input at dc 0 and +-30 uA, outputs at vmid + 0.5 V (xs2) and vmid - 0.5 V (xs3)
let summer_margin_0_mv = 1e6
foreach d $paths
    let margin = (abs(@n.$d$dsv)-abs(@n.$d$dsat))*1e3
    if margin < summer_margin_0_mv
      let summer_margin_0_mv = margin
      set limit = $d
    end
end
print summer_margin_0_mv
echo "summer at 0 limited by $limit"
alter is2 dc=30u
alter is3 dc=30u
op
let summer_margin_source_mv = 1e6
foreach d $paths
    let margin = (abs(@n.$d$dsv)-abs(@n.$d$dsat))*1e3
    if margin < summer_margin_source_mv
      let summer_margin_source_mv = margin
      set limit = $d
    end
end
print summer_margin_source_mv
echo "summer at +30 uA limited by $limit"
alter is2 dc=-30u
alter is3 dc=-30u
op
let summer_margin_sink_mv = 1e6
foreach d $paths
    let margin = (abs(@n.$d$dsv)-abs(@n.$d$dsat))*1e3
    if margin < summer_margin_sink_mv
      let summer_margin_sink_mv = margin
      set limit = $d
    end
end
print summer_margin_sink_mv
echo "summer at -30 uA limited by $limit"
alter is2 dc=0
alter is3 dc=0

* gain, input resistance and lag
ac dec 40 100 100meg
let g2 = i(vo2)/i(vis2)
let g3 = i(vo3)/i(vis3)
let g4 = i(vo4)/i(vis4)
let rin = mag((v(in4)-v(vmid))/i(vis4))
let ph = cph(-g4)
meas ac summer_gain_vmid find vr(g4) at=1k
meas ac summer_gain_hi find vr(g2) at=1k
meas ac summer_gain_lo find vr(g3) at=1k
meas ac summer_rin_ohm find rin at=1k
meas ac ph_1meg find ph at=1meg
meas ac ph_4meg find ph at=4meg
let summer_lag_1meg_mrad = -ph_1meg*1e3
let summer_lag_4meg_mrad = -ph_4meg*1e3
print summer_lag_1meg_mrad summer_lag_4meg_mrad

* output noise into 1 kohm
noise v(out1) is1 dec 20 1k 10meg
let summer_noise_na = onoise_total/1k*1e9
print summer_noise_na
setplot previous
let density = onoise_spectrum/1k
let summer_noise_100k_pa = density[40]*1e12
let summer_noise_1meg_pa = density[60]*1e12
print summer_noise_100k_pa summer_noise_1meg_pa

* distortion, 10 uA peak at 200 kHz, four periods
tran 10n 25u 5u
linearize v(out1) v(vmid)
let t = time
let w = 2*pi*200k
let iz = (v(out1)-v(vmid))/1k
let h1 = sqrt((2*mean(iz*sin(w*t)))^2+(2*mean(iz*cos(w*t)))^2)
let h2 = sqrt((2*mean(iz*sin(2*w*t)))^2+(2*mean(iz*cos(2*w*t)))^2)
let h3 = sqrt((2*mean(iz*sin(3*w*t)))^2+(2*mean(iz*cos(3*w*t)))^2)
let h4 = sqrt((2*mean(iz*sin(4*w*t)))^2+(2*mean(iz*cos(4*w*t)))^2)
let h5 = sqrt((2*mean(iz*sin(5*w*t)))^2+(2*mean(iz*cos(5*w*t)))^2)
let summer_peak_ua = h1*1e6
let summer_thd_pct = 100*sqrt(h2^2+h3^2+h4^2+h5^2)/h1
print summer_peak_ua summer_thd_pct
.endc
.end
