cccda block bench

.param ibq=10u ibi=20u
.include cells/cccda.spice

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vhi vhi vmid 0.5
vlo vlo vmid -0.5
vddq vddq vdd 0
vddi vddi vdd 0
vddo vddo vdd 0

* damping copy as X1, p fed through 5 kohm as from a buffer output, n open
* outputs held at vmid or vmid +-0.5 V stand for the low-impedance next stage, zq4 has a noiseless 1 kohm for .noise
iq vdd ibq {ibq}
rq vdd ibq 10meg
vsp sp vmid dc 0 ac 1
rsp sp xpq 5k
vipq xpq pq 0
xq pq nq zq1 zq2 zq3 zq4 zq5 zq6 ibq vddq 0 vmid cccda
vq1 zq1 vmid 0
vq2 zq2 vhi 0
vq3 zq3 vlo 0
rq4 zq4 vmid 1k noisy=0
vq5 zq5 vmid 0
vq6 zq6 vmid 0

* input copy as X0, n from the filter's Norton source, p open, two outputs returned to vmid
ii vdd ibi {ibi}
ri vdd ibi 10meg
iin vmid xni dc 0 ac 1 sin(0 10u 200k)
rin xni vmid 100k
cin xni vmid 1p
vini xni ni 0
xi pi ni zi1 zi2 zi3 zi4 vmid vmid ibi vddi 0 vmid cccda
vi1 zi1 vmid 0
vi2 zi2 vhi 0
vi3 zi3 vlo 0
vi4 zi4 vmid 0

* offset, both inputs open
io vdd ibo {ibq}
ro vdd ibo 10meg
xo po no zo1 vmid vmid vmid vmid vmid ibo vddo 0 vmid cccda
vo1 zo1 vmid 0

.control
option sparse
set dsv = "[vds]"
set dsat = "[vdss]"
set loopdevices = ( xbiastop.nsg13_hv_nmos xbias.nsg13_hv_nmos xtap.nsg13_hv_nmos xtapcasc.nsg13_hv_nmos xpref.nsg13_hv_pmos )
set loopdevices = ( $loopdevices xfeed_p.nsg13_hv_pmos xndiode_p.nsg13_hv_nmos xsink_p.nsg13_hv_nmos xpdiode_p.nsg13_hv_pmos )
set loopdevices = ( $loopdevices xnout_p.nsg13_hv_nmos xpout_p.nsg13_hv_pmos xtop_p.nsg13_hv_pmos xtopcopy_p.nsg13_hv_pmos )
set loopdevices = ( $loopdevices xbottom_p.nsg13_hv_nmos xbottomcopy_p.nsg13_hv_nmos xfeed_n.nsg13_hv_pmos xndiode_n.nsg13_hv_nmos )
set loopdevices = ( $loopdevices xsink_n.nsg13_hv_nmos xpdiode_n.nsg13_hv_pmos xnout_n.nsg13_hv_nmos xpout_n.nsg13_hv_pmos xbottomcasc_p.nsg13_hv_nmos )
set loopdevices = ( $loopdevices xtop_n.nsg13_hv_pmos xbottom_n.nsg13_hv_nmos )

* nominal operating point, smallest VDS - Vdsat of every loop and bias device
op
let x1_idd_ua = -i(vddq)*1e6
print x1_idd_ua
let x0_idd_ua = -i(vddi)*1e6
print x0_idd_ua
let zp_offset_na = i(vo1)*1e9
print zp_offset_na
let x1_p_mv = (v(pq)-v(vmid))*1e3
print x1_p_mv
let x0_n_mv = (v(ni)-v(vmid))*1e3
print x0_n_mv
let x1_margin_min_mv = 1e6
foreach d $loopdevices
  let margin = (abs(@n.xq.$d$dsv)-abs(@n.xq.$d$dsat))*1e3
  if margin < x1_margin_min_mv
    let x1_margin_min_mv = margin
    set limit = $d
  end
end
print x1_margin_min_mv
echo "x1 at 10 uA limited by $limit"
let x0_margin_min_mv = 1e6
foreach d $loopdevices
  let margin = (abs(@n.xi.$d$dsv)-abs(@n.xi.$d$dsat))*1e3
  if margin < x0_margin_min_mv
    let x0_margin_min_mv = margin
    set limit = $d
  end
end
print x0_margin_min_mv
echo "x0 at 20 uA limited by $limit"

ac dec 20 100 100meg
let gq1 = i(vq1)/i(vipq)
let gq2 = i(vq2)/i(vipq)
let gq3 = i(vq3)/i(vipq)
let gi1 = i(vi1)/i(vini)
let gi2 = i(vi2)/i(vini)
let gi3 = i(vi3)/i(vini)
let rp = mag((v(pq)-v(vmid))/i(vipq))
let rn = mag((v(ni)-v(vmid))/i(vini))
let phq = cph(i(vq1)/v(sp))
let phi = cph(i(vi1)/i(vini))
let phs = cph(i(vi1))
meas ac x1_gain_vmid find vr(gq1) at=1k
meas ac x1_gain_hi find vr(gq2) at=1k
meas ac x1_gain_lo find vr(gq3) at=1k
meas ac x0_gain_vmid find vr(gi1) at=1k
meas ac x0_gain_hi find vr(gi2) at=1k
meas ac x0_gain_lo find vr(gi3) at=1k
meas ac x1_rp_ohm find rp at=1k
meas ac x0_rn_ohm find rn at=1k
meas ac phq_lf find phq at=1k
meas ac phq_hf find phq at=1meg
meas ac phi_lf find phi at=1k
meas ac phi_hf find phi at=1meg
meas ac phs_lf find phs at=1k
meas ac phs_hf find phs at=1meg
let x1_lag_1meg_mrad = (phq_lf-phq_hf)*1e3
print x1_lag_1meg_mrad
let x0_lag_1meg_mrad = (phi_lf-phi_hf)*1e3
print x0_lag_1meg_mrad
let x0_lag_source_1meg_mrad = (phs_lf-phs_hf)*1e3
print x0_lag_source_1meg_mrad

* zq4 noise, the 5 kohm source stands for the driving buffer
noise v(zq4) vsp dec 20 1k 10meg
setplot noise1
let ind = onoise_spectrum/1k
let x1_noise_1k_pa = ind[0]*1e12
print x1_noise_1k_pa
let x1_noise_100k_pa = ind[40]*1e12
print x1_noise_100k_pa
let x1_noise_1meg_pa = ind[60]*1e12
print x1_noise_1meg_pa
setplot noise2
let x1_noise_na = onoise_total/1k*1e9
print x1_noise_na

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
print x0_copy_peak_ua
let x0_thd_pct = 100*sqrt(h2^2+h3^2+h4^2+h5^2)/h1
print x0_thd_pct

* headroom of the damping copy at code 511, nominal and highest Q code
alter iq dc=58u
op
let x1_58u_idd_ua = -i(vddq)*1e6
print x1_58u_idd_ua
let x1_58u_margin_min_mv = 1e6
foreach d $loopdevices
  let margin = (abs(@n.xq.$d$dsv)-abs(@n.xq.$d$dsat))*1e3
  if margin < x1_58u_margin_min_mv
    let x1_58u_margin_min_mv = margin
    set limit = $d
  end
end
print x1_58u_margin_min_mv
echo "x1 at 58 uA limited by $limit"
alter iq dc=116u
op
let x1_116u_idd_ua = -i(vddq)*1e6
print x1_116u_idd_ua
let x1_116u_margin_min_mv = 1e6
foreach d $loopdevices
  let margin = (abs(@n.xq.$d$dsv)-abs(@n.xq.$d$dsat))*1e3
  if margin < x1_116u_margin_min_mv
    let x1_116u_margin_min_mv = margin
    set limit = $d
  end
end
print x1_116u_margin_min_mv
echo "x1 at 116 uA limited by $limit"
.endc
.end
