cccda_input block bench

.param ibi=10u
.include cells/cccda_input.spice

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vhi vhi vmid 0.5
vlo vlo vmid -0.5
vddi vddi vdd 0

* input copy as X0, n from the filter's Norton source, outputs at vmid and vmid +-0.5 V
* zi4 carries a noiseless 1 kohm for .noise
ii vdd ibi {ibi}
ri vdd ibi 10meg noisy=0
iin vmid xni dc 0 ac 1 sin(0 10u 200k)
rin xni vmid 100k
cin xni vmid 1p
vini xni ni 0
xi ni zi1 zi2 zi3 zi4 ibi vddi 0 vmid cccda_input
vi1 zi1 vmid 0
vi2 zi2 vhi 0
vi3 zi3 vlo 0
ri4 zi4 vmid 1k noisy=0

.control
option sparse
set dsv = "[vds]"
set dsat = "[vdss]"
set devices = ( xbiastop.nsg13_hv_nmos xbias.nsg13_hv_nmos xtap.nsg13_hv_nmos xtapcasc.nsg13_hv_nmos xpref.nsg13_hv_pmos )
set devices = ( $devices xptap.nsg13_hv_nmos xptapcasc.nsg13_hv_nmos xpcasc.nsg13_hv_pmos xncfeed.nsg13_hv_pmos xncasc.nsg13_hv_nmos )
set devices = ( $devices xfeed.nsg13_hv_pmos xndiode.nsg13_hv_nmos )
set devices = ( $devices xsink.nsg13_hv_nmos xpdiode.nsg13_hv_pmos xnout.nsg13_hv_nmos xpout.nsg13_hv_pmos )
set devices = ( $devices xtopcasc.nsg13_hv_pmos xtop.nsg13_hv_pmos xbottomcasc.nsg13_hv_nmos xbottom.nsg13_hv_nmos )
set devices = ( $devices xztop1.nsg13_hv_pmos xztopcasc1.nsg13_hv_pmos xzbottom1.nsg13_hv_nmos xzbottomcasc1.nsg13_hv_nmos )
set devices = ( $devices xztop2.nsg13_hv_pmos xztopcasc2.nsg13_hv_pmos xzbottom2.nsg13_hv_nmos xzbottomcasc2.nsg13_hv_nmos )
set devices = ( $devices xztop3.nsg13_hv_pmos xztopcasc3.nsg13_hv_pmos xzbottom3.nsg13_hv_nmos xzbottomcasc3.nsg13_hv_nmos )
set devices = ( $devices xztop4.nsg13_hv_pmos xztopcasc4.nsg13_hv_pmos xzbottom4.nsg13_hv_nmos xzbottomcasc4.nsg13_hv_nmos )

* operating point, supply and offset
op
let x0_idd_ua = -i(vddi)*1e6
let x0_offset_na = i(vi1)*1e9
let x0_offset_hi_na = i(vi2)*1e9
let x0_offset_lo_na = i(vi3)*1e9
let x0_n_mv = (v(ni)-v(vmid))*1e3
print x0_idd_ua x0_offset_na x0_offset_hi_na x0_offset_lo_na x0_n_mv

* smallest VDS - Vdsat with the input at dc 0 and +-10 uA, copies at vmid and vmid +-0.5 V
let x0_margin_0_mv = 1e6
foreach d $devices
  let margin = (abs(@n.xi.$d$dsv)-abs(@n.xi.$d$dsat))*1e3
  if margin < x0_margin_0_mv
    let x0_margin_0_mv = margin
    set limit = $d
  end
end
print x0_margin_0_mv
echo "x0 at 0 limited by $limit"
alter iin dc=10u
op
let x0_margin_source_mv = 1e6
foreach d $devices
  let margin = (abs(@n.xi.$d$dsv)-abs(@n.xi.$d$dsat))*1e3
  if margin < x0_margin_source_mv
    let x0_margin_source_mv = margin
    set limit = $d
  end
end
print x0_margin_source_mv
echo "x0 at +10 uA limited by $limit"
alter iin dc=-10u
op
let x0_margin_sink_mv = 1e6
foreach d $devices
  let margin = (abs(@n.xi.$d$dsv)-abs(@n.xi.$d$dsat))*1e3
  if margin < x0_margin_sink_mv
    let x0_margin_sink_mv = margin
    set limit = $d
  end
end
print x0_margin_sink_mv
echo "x0 at -10 uA limited by $limit"
alter iin dc=0

* gain, input resistance and lag of each copy
ac dec 40 100 100meg
let g1 = i(vi1)/i(vini)
let g2 = i(vi2)/i(vini)
let g3 = i(vi3)/i(vini)
let g4 = (v(zi4)-v(vmid))/1k/i(vini)
let rn = mag((v(ni)-v(vmid))/i(vini))
let ph1 = cph(-g1)
let ph4 = cph(-g4)
let phs = cph(-i(vi1))
let phs2 = cph(-i(vi2))
let phs3 = cph(-i(vi3))
meas ac x0_gain_vmid find vr(g1) at=1k
meas ac x0_gain_hi find vr(g2) at=1k
meas ac x0_gain_lo find vr(g3) at=1k
meas ac x0_rn_ohm find rn at=1k
meas ac ph1_1meg find ph1 at=1meg
meas ac ph1_4meg find ph1 at=4meg
meas ac ph4_1meg find ph4 at=1meg
meas ac ph4_4meg find ph4 at=4meg
meas ac phs_1meg find phs at=1meg
meas ac phs_4meg find phs at=4meg
meas ac phs2_1meg find phs2 at=1meg
meas ac phs2_4meg find phs2 at=4meg
meas ac phs3_1meg find phs3 at=1meg
meas ac phs3_4meg find phs3 at=4meg
let x0_lag_1meg_mrad = -ph1_1meg*1e3
let x0_lag_4meg_mrad = -ph1_4meg*1e3
let x0_lag_load_1meg_mrad = -ph4_1meg*1e3
let x0_lag_load_4meg_mrad = -ph4_4meg*1e3
let x0_lag_source_1meg_mrad = -phs_1meg*1e3
let x0_lag_source_4meg_mrad = -phs_4meg*1e3
print x0_lag_1meg_mrad x0_lag_4meg_mrad x0_lag_load_1meg_mrad x0_lag_load_4meg_mrad
let x0_lag_source_hi_1meg_mrad = -phs2_1meg*1e3
let x0_lag_source_hi_4meg_mrad = -phs2_4meg*1e3
let x0_lag_source_lo_1meg_mrad = -phs3_1meg*1e3
let x0_lag_source_lo_4meg_mrad = -phs3_4meg*1e3
print x0_lag_source_1meg_mrad x0_lag_source_4meg_mrad
print x0_lag_source_hi_1meg_mrad x0_lag_source_hi_4meg_mrad x0_lag_source_lo_1meg_mrad x0_lag_source_lo_4meg_mrad

* copy noise at zi4, the 100 kohm source included
noise v(zi4) iin dec 20 1k 10meg
let x0_noise_na = onoise_total/1k*1e9
print x0_noise_na
setplot previous
let density = onoise_spectrum/1k
let x0_noise_100k_pa = density[40]*1e12
let x0_noise_1meg_pa = density[60]*1e12
print x0_noise_100k_pa x0_noise_1meg_pa

* copy distortion, 10 uA peak at 200 kHz, four periods
tran 10n 25u 5u
linearize i(vi1)
let t = time
let w = 2*pi*200k
let iz = i(vi1)
let h1 = sqrt((2*mean(iz*sin(w*t)))^2+(2*mean(iz*cos(w*t)))^2)
let h2 = sqrt((2*mean(iz*sin(2*w*t)))^2+(2*mean(iz*cos(2*w*t)))^2)
let h3 = sqrt((2*mean(iz*sin(3*w*t)))^2+(2*mean(iz*cos(3*w*t)))^2)
let h4 = sqrt((2*mean(iz*sin(4*w*t)))^2+(2*mean(iz*cos(4*w*t)))^2)
let h5 = sqrt((2*mean(iz*sin(5*w*t)))^2+(2*mean(iz*cos(5*w*t)))^2)
let x0_copy_peak_ua = h1*1e6
let x0_thd_pct = 100*sqrt(h2^2+h3^2+h4^2+h5^2)/h1
print x0_copy_peak_ua x0_thd_pct
.endc
.end
