summer block bench

.param ibs=10u
.include cells/summer.spice

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vhi vhi vmid 0.5
vlo vlo vmid -0.5
vdd1 vdd1 vdd 0

* summed copy currents, an equivalent of three cccda outputs (1 Mohm, 30 fF)
ib1 vdd ib1 {ibs}
rb1 vdd ib1 10meg
is1 vmid xs1 dc 0 ac 1 sin(0 20u 200k)
rs1 xs1 vmid 1meg
cs1 xs1 vmid 30f
vis1 xs1 in1 0
xs1 in1 out1 ib1 vdd1 0 vmid summer
rl1 out1 vmid 1k noisy=0

ib2 vdd ib2 {ibs}
rb2 vdd ib2 10meg
is2 vmid xs2 dc 0 ac 1
rs2 xs2 vmid 1meg
cs2 xs2 vmid 30f
vis2 xs2 in2 0
xs2 in2 out2 ib2 vdd 0 vmid summer
vo2 out2 vhi 0

ib3 vdd ib3 {ibs}
rb3 vdd ib3 10meg
is3 vmid xs3 dc 0 ac 1
rs3 xs3 vmid 1meg
cs3 xs3 vmid 30f
vis3 xs3 in3 0
xs3 in3 out3 ib3 vdd 0 vmid summer
vo3 out3 vlo 0

* offset, input open
ib4 vdd ib4 {ibs}
rb4 vdd ib4 10meg
xs4 in4 out4 ib4 vdd 0 vmid summer
vo4 out4 vmid 0

.control
option sparse
op
let summer_idd_ua = -i(vdd1)*1e6
let summer_offset_na = i(vo4)*1e9
let summer_in_mv = (v(in1)-v(vmid))*1e3
print summer_idd_ua summer_offset_na summer_in_mv
let margin_mbd_mv = (@n.xs1.xmbd.nsg13_hv_nmos[vds]-@n.xs1.xmbd.nsg13_hv_nmos[vdss])*1e3
let margin_mbr_mv = (@n.xs1.xmbr.nsg13_hv_nmos[vds]-@n.xs1.xmbr.nsg13_hv_nmos[vdss])*1e3
let margin_msp_mv = (@n.xs1.xmsp.nsg13_hv_nmos[vds]-@n.xs1.xmsp.nsg13_hv_nmos[vdss])*1e3
let margin_mnd_mv = (@n.xs1.xmnd.nsg13_hv_nmos[vds]-@n.xs1.xmnd.nsg13_hv_nmos[vdss])*1e3
let margin_mno_mv = (@n.xs1.xmno.nsg13_hv_nmos[vds]-@n.xs1.xmno.nsg13_hv_nmos[vdss])*1e3
let margin_mnb_mv = (@n.xs1.xmnb.nsg13_hv_nmos[vds]-@n.xs1.xmnb.nsg13_hv_nmos[vdss])*1e3
let margin_mnz_lo_mv = (@n.xs3.xmnz.nsg13_hv_nmos[vds]-@n.xs3.xmnz.nsg13_hv_nmos[vdss])*1e3
let margin_mbp_mv = (abs(@n.xs1.xmbp.nsg13_hv_pmos[vds])-abs(@n.xs1.xmbp.nsg13_hv_pmos[vdss]))*1e3
let margin_msn_mv = (abs(@n.xs1.xmsn.nsg13_hv_pmos[vds])-abs(@n.xs1.xmsn.nsg13_hv_pmos[vdss]))*1e3
let margin_mpd_mv = (abs(@n.xs1.xmpd.nsg13_hv_pmos[vds])-abs(@n.xs1.xmpd.nsg13_hv_pmos[vdss]))*1e3
let margin_mpo_mv = (abs(@n.xs1.xmpo.nsg13_hv_pmos[vds])-abs(@n.xs1.xmpo.nsg13_hv_pmos[vdss]))*1e3
let margin_mpt_mv = (abs(@n.xs1.xmpt.nsg13_hv_pmos[vds])-abs(@n.xs1.xmpt.nsg13_hv_pmos[vdss]))*1e3
let margin_mpz_hi_mv = (abs(@n.xs2.xmpz.nsg13_hv_pmos[vds])-abs(@n.xs2.xmpz.nsg13_hv_pmos[vdss]))*1e3
print margin_mbd_mv margin_mbr_mv margin_msp_mv margin_mnd_mv margin_mno_mv margin_mnb_mv margin_mnz_lo_mv
print margin_mbp_mv margin_msn_mv margin_mpd_mv margin_mpo_mv margin_mpt_mv margin_mpz_hi_mv

ac dec 20 100 100meg
let g1 = i(vis1)
let g2 = i(vo2)/i(vis2)
let g3 = i(vo3)/i(vis3)
let g1 = (v(out1)-v(vmid))/1k/i(vis1)
let rin = mag((v(in1)-v(vmid))/i(vis1))
let ph = cph(g1)
meas ac summer_gain_vmid find vr(g1) at=1k
meas ac summer_gain_hi find vr(g2) at=1k
meas ac summer_gain_lo find vr(g3) at=1k
meas ac summer_rin_ohm find rin at=1k
meas ac ph_lf find ph at=1k
meas ac ph_hf find ph at=1meg
let summer_lag_1meg_rad = ph_lf-ph_hf
print summer_lag_1meg_rad

noise v(out1) is1 dec 20 1k 10meg
setplot noise1
let ind = onoise_spectrum/1k
let summer_noise_1k_pa = ind[0]*1e12
let summer_noise_100k_pa = ind[40]*1e12
let summer_noise_1meg_pa = ind[60]*1e12
print summer_noise_1k_pa summer_noise_100k_pa summer_noise_1meg_pa
setplot noise2
let summer_noise_na = onoise_total/1k*1e9
print summer_noise_na

tran 10n 25u 5u
linearize v(out1) v(vmid)
let t = time
let w = 2*pi*200k
let iz = (v(out1)-v(vmid))/1k
let h1 = sqrt((2*mean(iz*sin(w*t)))^2+(2*mean(iz*cos(w*t)))^2)
let h2 = sqrt((2*mean(iz*sin(2*w*t)))^2+(2*mean(iz*cos(2*w*t)))^2)
let h3 = sqrt((2*mean(iz*sin(3*w*t)))^2+(2*mean(iz*cos(3*w*t)))^2)
let summer_peak_ua = h1*1e6
let summer_thd_pct = 100*sqrt(h2^2+h3^2)/h1
print summer_peak_ua summer_thd_pct
.endc
.end
