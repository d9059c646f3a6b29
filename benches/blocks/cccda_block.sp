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

* smallest VDS - Vdsat at the nominal bias
let margin_mbd_mv = (@n.xq.xmbd.nsg13_hv_nmos[vds]-@n.xq.xmbd.nsg13_hv_nmos[vdss])*1e3
let margin_mbr_mv = (@n.xq.xmbr.nsg13_hv_nmos[vds]-@n.xq.xmbr.nsg13_hv_nmos[vdss])*1e3
let margin_mspp_mv = (@n.xq.xmspp.nsg13_hv_nmos[vds]-@n.xq.xmspp.nsg13_hv_nmos[vdss])*1e3
let margin_mspn_mv = (@n.xq.xmspn.nsg13_hv_nmos[vds]-@n.xq.xmspn.nsg13_hv_nmos[vdss])*1e3
let margin_mndp_mv = (@n.xq.xmndp.nsg13_hv_nmos[vds]-@n.xq.xmndp.nsg13_hv_nmos[vdss])*1e3
let margin_mnop_mv = (@n.xq.xmnop.nsg13_hv_nmos[vds]-@n.xq.xmnop.nsg13_hv_nmos[vdss])*1e3
let margin_mndn_mv = (@n.xq.xmndn.nsg13_hv_nmos[vds]-@n.xq.xmndn.nsg13_hv_nmos[vdss])*1e3
let margin_mnon_mv = (@n.xq.xmnon.nsg13_hv_nmos[vds]-@n.xq.xmnon.nsg13_hv_nmos[vdss])*1e3
let margin_mnbp_mv = (@n.xq.xmnbp.nsg13_hv_nmos[vds]-@n.xq.xmnbp.nsg13_hv_nmos[vdss])*1e3
let margin_mncp_mv = (@n.xq.xmncp.nsg13_hv_nmos[vds]-@n.xq.xmncp.nsg13_hv_nmos[vdss])*1e3
let margin_mnbn_mv = (@n.xq.xmnbn.nsg13_hv_nmos[vds]-@n.xq.xmnbn.nsg13_hv_nmos[vdss])*1e3
let margin_mbp_mv = (abs(@n.xq.xmbp.nsg13_hv_pmos[vds])-abs(@n.xq.xmbp.nsg13_hv_pmos[vdss]))*1e3
let margin_msnp_mv = (abs(@n.xq.xmsnp.nsg13_hv_pmos[vds])-abs(@n.xq.xmsnp.nsg13_hv_pmos[vdss]))*1e3
let margin_msnn_mv = (abs(@n.xq.xmsnn.nsg13_hv_pmos[vds])-abs(@n.xq.xmsnn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpdp_mv = (abs(@n.xq.xmpdp.nsg13_hv_pmos[vds])-abs(@n.xq.xmpdp.nsg13_hv_pmos[vdss]))*1e3
let margin_mpop_mv = (abs(@n.xq.xmpop.nsg13_hv_pmos[vds])-abs(@n.xq.xmpop.nsg13_hv_pmos[vdss]))*1e3
let margin_mpdn_mv = (abs(@n.xq.xmpdn.nsg13_hv_pmos[vds])-abs(@n.xq.xmpdn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpon_mv = (abs(@n.xq.xmpon.nsg13_hv_pmos[vds])-abs(@n.xq.xmpon.nsg13_hv_pmos[vdss]))*1e3
let margin_mptp_mv = (abs(@n.xq.xmptp.nsg13_hv_pmos[vds])-abs(@n.xq.xmptp.nsg13_hv_pmos[vdss]))*1e3
let margin_mpcp_mv = (abs(@n.xq.xmpcp.nsg13_hv_pmos[vds])-abs(@n.xq.xmpcp.nsg13_hv_pmos[vdss]))*1e3
let margin_mptn_mv = (abs(@n.xq.xmptn.nsg13_hv_pmos[vds])-abs(@n.xq.xmptn.nsg13_hv_pmos[vdss]))*1e3
let x1_margin_min_mv = margin_mbd_mv
if margin_mbr_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mbr_mv
end
if margin_mspp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mspp_mv
end
if margin_mspn_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mspn_mv
end
if margin_mndp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mndp_mv
end
if margin_mnop_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mnop_mv
end
if margin_mndn_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mndn_mv
end
if margin_mnon_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mnon_mv
end
if margin_mnbp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mnbp_mv
end
if margin_mncp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mncp_mv
end
if margin_mnbn_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mnbn_mv
end
if margin_mbp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mbp_mv
end
if margin_msnp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_msnp_mv
end
if margin_msnn_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_msnn_mv
end
if margin_mpdp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mpdp_mv
end
if margin_mpop_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mpop_mv
end
if margin_mpdn_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mpdn_mv
end
if margin_mpon_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mpon_mv
end
if margin_mptp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mptp_mv
end
if margin_mpcp_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mpcp_mv
end
if margin_mptn_mv < x1_margin_min_mv
  let x1_margin_min_mv = margin_mptn_mv
end
print x1_margin_min_mv
let margin_mbd_mv = (@n.xi.xmbd.nsg13_hv_nmos[vds]-@n.xi.xmbd.nsg13_hv_nmos[vdss])*1e3
let margin_mbr_mv = (@n.xi.xmbr.nsg13_hv_nmos[vds]-@n.xi.xmbr.nsg13_hv_nmos[vdss])*1e3
let margin_mspp_mv = (@n.xi.xmspp.nsg13_hv_nmos[vds]-@n.xi.xmspp.nsg13_hv_nmos[vdss])*1e3
let margin_mspn_mv = (@n.xi.xmspn.nsg13_hv_nmos[vds]-@n.xi.xmspn.nsg13_hv_nmos[vdss])*1e3
let margin_mndp_mv = (@n.xi.xmndp.nsg13_hv_nmos[vds]-@n.xi.xmndp.nsg13_hv_nmos[vdss])*1e3
let margin_mnop_mv = (@n.xi.xmnop.nsg13_hv_nmos[vds]-@n.xi.xmnop.nsg13_hv_nmos[vdss])*1e3
let margin_mndn_mv = (@n.xi.xmndn.nsg13_hv_nmos[vds]-@n.xi.xmndn.nsg13_hv_nmos[vdss])*1e3
let margin_mnon_mv = (@n.xi.xmnon.nsg13_hv_nmos[vds]-@n.xi.xmnon.nsg13_hv_nmos[vdss])*1e3
let margin_mnbp_mv = (@n.xi.xmnbp.nsg13_hv_nmos[vds]-@n.xi.xmnbp.nsg13_hv_nmos[vdss])*1e3
let margin_mncp_mv = (@n.xi.xmncp.nsg13_hv_nmos[vds]-@n.xi.xmncp.nsg13_hv_nmos[vdss])*1e3
let margin_mnbn_mv = (@n.xi.xmnbn.nsg13_hv_nmos[vds]-@n.xi.xmnbn.nsg13_hv_nmos[vdss])*1e3
let margin_mbp_mv = (abs(@n.xi.xmbp.nsg13_hv_pmos[vds])-abs(@n.xi.xmbp.nsg13_hv_pmos[vdss]))*1e3
let margin_msnp_mv = (abs(@n.xi.xmsnp.nsg13_hv_pmos[vds])-abs(@n.xi.xmsnp.nsg13_hv_pmos[vdss]))*1e3
let margin_msnn_mv = (abs(@n.xi.xmsnn.nsg13_hv_pmos[vds])-abs(@n.xi.xmsnn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpdp_mv = (abs(@n.xi.xmpdp.nsg13_hv_pmos[vds])-abs(@n.xi.xmpdp.nsg13_hv_pmos[vdss]))*1e3
let margin_mpop_mv = (abs(@n.xi.xmpop.nsg13_hv_pmos[vds])-abs(@n.xi.xmpop.nsg13_hv_pmos[vdss]))*1e3
let margin_mpdn_mv = (abs(@n.xi.xmpdn.nsg13_hv_pmos[vds])-abs(@n.xi.xmpdn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpon_mv = (abs(@n.xi.xmpon.nsg13_hv_pmos[vds])-abs(@n.xi.xmpon.nsg13_hv_pmos[vdss]))*1e3
let margin_mptp_mv = (abs(@n.xi.xmptp.nsg13_hv_pmos[vds])-abs(@n.xi.xmptp.nsg13_hv_pmos[vdss]))*1e3
let margin_mpcp_mv = (abs(@n.xi.xmpcp.nsg13_hv_pmos[vds])-abs(@n.xi.xmpcp.nsg13_hv_pmos[vdss]))*1e3
let margin_mptn_mv = (abs(@n.xi.xmptn.nsg13_hv_pmos[vds])-abs(@n.xi.xmptn.nsg13_hv_pmos[vdss]))*1e3
let x0_margin_min_mv = margin_mbd_mv
if margin_mbr_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mbr_mv
end
if margin_mspp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mspp_mv
end
if margin_mspn_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mspn_mv
end
if margin_mndp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mndp_mv
end
if margin_mnop_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mnop_mv
end
if margin_mndn_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mndn_mv
end
if margin_mnon_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mnon_mv
end
if margin_mnbp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mnbp_mv
end
if margin_mncp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mncp_mv
end
if margin_mnbn_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mnbn_mv
end
if margin_mbp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mbp_mv
end
if margin_msnp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_msnp_mv
end
if margin_msnn_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_msnn_mv
end
if margin_mpdp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mpdp_mv
end
if margin_mpop_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mpop_mv
end
if margin_mpdn_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mpdn_mv
end
if margin_mpon_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mpon_mv
end
if margin_mptp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mptp_mv
end
if margin_mpcp_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mpcp_mv
end
if margin_mptn_mv < x0_margin_min_mv
  let x0_margin_min_mv = margin_mptn_mv
end
print x0_margin_min_mv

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
let x1_lag_1meg_rad = phq_lf-phq_hf
print x1_lag_1meg_rad
let x0_lag_1meg_rad = phi_lf-phi_hf
print x0_lag_1meg_rad
let x0_lag_source_1meg_rad = phs_lf-phs_hf
print x0_lag_source_1meg_rad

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

* headroom of the damping copy at the top of the Q range
alter iq dc=116u
op
let x1_116u_idd_ua = -i(vddq)*1e6
print x1_116u_idd_ua
let margin_mbd_mv = (@n.xq.xmbd.nsg13_hv_nmos[vds]-@n.xq.xmbd.nsg13_hv_nmos[vdss])*1e3
let margin_mbr_mv = (@n.xq.xmbr.nsg13_hv_nmos[vds]-@n.xq.xmbr.nsg13_hv_nmos[vdss])*1e3
let margin_mspp_mv = (@n.xq.xmspp.nsg13_hv_nmos[vds]-@n.xq.xmspp.nsg13_hv_nmos[vdss])*1e3
let margin_mspn_mv = (@n.xq.xmspn.nsg13_hv_nmos[vds]-@n.xq.xmspn.nsg13_hv_nmos[vdss])*1e3
let margin_mndp_mv = (@n.xq.xmndp.nsg13_hv_nmos[vds]-@n.xq.xmndp.nsg13_hv_nmos[vdss])*1e3
let margin_mnop_mv = (@n.xq.xmnop.nsg13_hv_nmos[vds]-@n.xq.xmnop.nsg13_hv_nmos[vdss])*1e3
let margin_mndn_mv = (@n.xq.xmndn.nsg13_hv_nmos[vds]-@n.xq.xmndn.nsg13_hv_nmos[vdss])*1e3
let margin_mnon_mv = (@n.xq.xmnon.nsg13_hv_nmos[vds]-@n.xq.xmnon.nsg13_hv_nmos[vdss])*1e3
let margin_mnbp_mv = (@n.xq.xmnbp.nsg13_hv_nmos[vds]-@n.xq.xmnbp.nsg13_hv_nmos[vdss])*1e3
let margin_mncp_mv = (@n.xq.xmncp.nsg13_hv_nmos[vds]-@n.xq.xmncp.nsg13_hv_nmos[vdss])*1e3
let margin_mnbn_mv = (@n.xq.xmnbn.nsg13_hv_nmos[vds]-@n.xq.xmnbn.nsg13_hv_nmos[vdss])*1e3
let margin_mbp_mv = (abs(@n.xq.xmbp.nsg13_hv_pmos[vds])-abs(@n.xq.xmbp.nsg13_hv_pmos[vdss]))*1e3
let margin_msnp_mv = (abs(@n.xq.xmsnp.nsg13_hv_pmos[vds])-abs(@n.xq.xmsnp.nsg13_hv_pmos[vdss]))*1e3
let margin_msnn_mv = (abs(@n.xq.xmsnn.nsg13_hv_pmos[vds])-abs(@n.xq.xmsnn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpdp_mv = (abs(@n.xq.xmpdp.nsg13_hv_pmos[vds])-abs(@n.xq.xmpdp.nsg13_hv_pmos[vdss]))*1e3
let margin_mpop_mv = (abs(@n.xq.xmpop.nsg13_hv_pmos[vds])-abs(@n.xq.xmpop.nsg13_hv_pmos[vdss]))*1e3
let margin_mpdn_mv = (abs(@n.xq.xmpdn.nsg13_hv_pmos[vds])-abs(@n.xq.xmpdn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpon_mv = (abs(@n.xq.xmpon.nsg13_hv_pmos[vds])-abs(@n.xq.xmpon.nsg13_hv_pmos[vdss]))*1e3
let margin_mptp_mv = (abs(@n.xq.xmptp.nsg13_hv_pmos[vds])-abs(@n.xq.xmptp.nsg13_hv_pmos[vdss]))*1e3
let margin_mpcp_mv = (abs(@n.xq.xmpcp.nsg13_hv_pmos[vds])-abs(@n.xq.xmpcp.nsg13_hv_pmos[vdss]))*1e3
let margin_mptn_mv = (abs(@n.xq.xmptn.nsg13_hv_pmos[vds])-abs(@n.xq.xmptn.nsg13_hv_pmos[vdss]))*1e3
let x1_116u_margin_min_mv = margin_mbd_mv
if margin_mbr_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mbr_mv
end
if margin_mspp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mspp_mv
end
if margin_mspn_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mspn_mv
end
if margin_mndp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mndp_mv
end
if margin_mnop_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mnop_mv
end
if margin_mndn_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mndn_mv
end
if margin_mnon_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mnon_mv
end
if margin_mnbp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mnbp_mv
end
if margin_mncp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mncp_mv
end
if margin_mnbn_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mnbn_mv
end
if margin_mbp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mbp_mv
end
if margin_msnp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_msnp_mv
end
if margin_msnn_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_msnn_mv
end
if margin_mpdp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mpdp_mv
end
if margin_mpop_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mpop_mv
end
if margin_mpdn_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mpdn_mv
end
if margin_mpon_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mpon_mv
end
if margin_mptp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mptp_mv
end
if margin_mpcp_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mpcp_mv
end
if margin_mptn_mv < x1_116u_margin_min_mv
  let x1_116u_margin_min_mv = margin_mptn_mv
end
print margin_mbd_mv margin_mbr_mv margin_mspp_mv margin_mspn_mv margin_mndp_mv margin_mnop_mv margin_mndn_mv margin_mnon_mv margin_mnbp_mv margin_mncp_mv margin_mnbn_mv
print margin_mbp_mv margin_msnp_mv margin_msnn_mv margin_mpdp_mv margin_mpop_mv margin_mpdn_mv margin_mpon_mv margin_mptp_mv margin_mpcp_mv margin_mptn_mv
print x1_116u_margin_min_mv
.endc
.end
