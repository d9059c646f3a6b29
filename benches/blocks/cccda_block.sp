cccda block bench, damping copy X1

.param ibq=4.69u
.include cells/cccda.spice

vdd vdd 0 {vdd}
vmid vmid 0 {vdd/2}
vhi vhi vmid 0.5
vlo vlo vmid -0.5
vddq vddq vdd 0

* p driven from a voltage as from the integrating node z1, n and zp1 hold no device
* outputs held at vmid or vmid +-0.5 V stand for the low-impedance next stage,
* zq5 has a noiseless 1 kohm for .noise
iq vdd ibq {ibq}
rq vdd ibq 10meg
vsp sp vmid dc 0 ac 1
vipq sp pq 0
xq pq vmid vmid zq2 zq3 zq4 zq5 zq6 ibq vddq 0 vmid cccda
vq2 zq2 vmid 0
vq3 zq3 vhi 0
vq4 zq4 vlo 0
rq5 zq5 vmid 1k noisy=0
vq6 zq6 vmid 0

* compliance, p driven by +-10 uA, every copy held at vmid or vmid +-0.5 V, so that each
* copy is read with its pin both above and below vmid
ic vmid pc dc 10u
xc pc vmid vmid zc2 zc3 zc4 zc5 zc6 ibc vddc 0 vmid cccda
ibcs vdd ibc {ibq}
rbcs vdd ibc 10meg
vddc vddc vdd 0
vc2 zc2 vmid 0
vc3 zc3 vhi 0
vc4 zc4 vlo 0
vc5 zc5 vhi 0
vc6 zc6 vlo 0

* offset, p open
io vdd ibo {ibq}
ro vdd ibo 10meg
xo po vmid vmid zo2 vmid vmid vmid vmid ibo vdd 0 vmid cccda
vo2 zo2 vmid 0

.control
option sparse
set dsv = "[vds]"
set dsat = "[vdss]"
set devices = ( xbiastop.nsg13_hv_nmos xbias.nsg13_hv_nmos xtap.nsg13_hv_nmos xtapcasc.nsg13_hv_nmos xpref.nsg13_hv_pmos )
set devices = ( $devices xfeed_p.nsg13_hv_pmos xndiode_p.nsg13_hv_nmos xsink_p.nsg13_hv_nmos xpdiode_p.nsg13_hv_pmos )
set devices = ( $devices xnout_p.nsg13_hv_nmos xpout_p.nsg13_hv_pmos xtop_p.nsg13_hv_pmos xtopcopy_p.nsg13_hv_pmos )
set devices = ( $devices xbottom_p.nsg13_hv_nmos xbottomcopy_p.nsg13_hv_nmos xbottomcasc_p.nsg13_hv_nmos )
set devices = ( $devices xturncasc_n.nsg13_hv_nmos xturn_n.nsg13_hv_nmos xturn_p.nsg13_hv_pmos )
set devices = ( $devices xztop2.nsg13_hv_pmos xzbottom2.nsg13_hv_nmos xzcasc2.nsg13_hv_nmos )
set devices = ( $devices xztop4.nsg13_hv_pmos xzbottom3.nsg13_hv_nmos xzcasc3.nsg13_hv_nmos )
set copies = ( xztop2.nsg13_hv_pmos xzbottom2.nsg13_hv_nmos xzcasc2.nsg13_hv_nmos )
set copies = ( $copies xztop3.nsg13_hv_pmos xzbottom3.nsg13_hv_nmos xzcasc3.nsg13_hv_nmos )
set copies = ( $copies xztop4.nsg13_hv_pmos xzbottom4.nsg13_hv_nmos xzcasc4.nsg13_hv_nmos )
set copies = ( $copies xztop5.nsg13_hv_pmos xzbottom5.nsg13_hv_nmos xzcasc5.nsg13_hv_nmos )
set copies = ( $copies xztop6.nsg13_hv_pmos xzbottom6.nsg13_hv_nmos xzcasc6.nsg13_hv_nmos )

* nominal operating point, 4.69 uA (f0 code 87, Q code 12)
op
let x1_idd_ua = -i(vddq)*1e6
print x1_idd_ua
let zp_offset_na = i(vo2)*1e9
print zp_offset_na
let x1_margin_min_mv = 1e6
foreach d $devices
  let margin = (abs(@n.xq.$d$dsv)-abs(@n.xq.$d$dsat))*1e3
  if margin < x1_margin_min_mv
    let x1_margin_min_mv = margin
    set limit = $d
  end
end
print x1_margin_min_mv
echo "x1 at 4.69 uA limited by $limit"

* gains, terminal resistance and lag of the output copies against the p current
ac dec 40 1k 100meg
let g2 = i(vq2)/i(vipq)
let g3 = i(vq3)/i(vipq)
let g4 = i(vq4)/i(vipq)
let rp = mag(v(pq)/i(vipq))
let phq = cph(i(vq2)/i(vipq))
meas ac x1_gain_vmid find vr(g2) at=1k
meas ac x1_gain_hi find vr(g3) at=1k
meas ac x1_gain_lo find vr(g4) at=1k
meas ac x1_rp_ohm find rp at=1k
meas ac phq_lf find phq at=1k
meas ac phq_1meg find phq at=1meg
meas ac phq_4meg find phq at=4meg
let x1_lag_1meg_mrad = (phq_lf-phq_1meg)*1e3
let x1_lag_4meg_mrad = (phq_lf-phq_4meg)*1e3
print x1_lag_1meg_mrad x1_lag_4meg_mrad

* output noise at zq5 with p held by the source
noise v(zq5) vsp dec 20 1k 10meg
setplot noise2
let x1_noise_na = onoise_total/1k*1e9
print x1_noise_na

* every copy at +10 uA and -10 uA in p, pins at vmid and vmid +-0.5 V
alter ic dc = 10u
op
let x1_copy_pos_margin_min_mv = 1e6
foreach d $copies
  let margin = (abs(@n.xc.$d$dsv)-abs(@n.xc.$d$dsat))*1e3
  if margin < x1_copy_pos_margin_min_mv
    let x1_copy_pos_margin_min_mv = margin
    set limit = $d
  end
end
let x1_copy_gain_hi_pos = i(vc3)/10u
let x1_copy_gain_lo_pos = i(vc4)/10u
print x1_copy_pos_margin_min_mv x1_copy_gain_hi_pos x1_copy_gain_lo_pos
echo "x1 copies at +10 uA in p limited by $limit"
alter ic dc = -10u
op
let x1_copy_neg_margin_min_mv = 1e6
foreach d $copies
  let margin = (abs(@n.xc.$d$dsv)-abs(@n.xc.$d$dsat))*1e3
  if margin < x1_copy_neg_margin_min_mv
    let x1_copy_neg_margin_min_mv = margin
    set limit = $d
  end
end
let x1_copy_gain_hi_neg = i(vc5)/-10u
let x1_copy_gain_lo_neg = i(vc6)/-10u
print x1_copy_neg_margin_min_mv x1_copy_gain_hi_neg x1_copy_gain_lo_neg
echo "x1 copies at -10 uA in p limited by $limit"

* headroom at f0 code 511 with Q code 12 (27 uA) and Q code 31 (62 uA)
alter iq dc=27.2u
op
let x1_27u_margin_min_mv = 1e6
foreach d $devices
  let margin = (abs(@n.xq.$d$dsv)-abs(@n.xq.$d$dsat))*1e3
  if margin < x1_27u_margin_min_mv
    let x1_27u_margin_min_mv = margin
    set limit = $d
  end
end
print x1_27u_margin_min_mv
echo "x1 at 27 uA limited by $limit"
alter iq dc=61.6u
op
let x1_62u_idd_ua = -i(vddq)*1e6
print x1_62u_idd_ua
let x1_62u_margin_min_mv = 1e6
foreach d $devices
  let margin = (abs(@n.xq.$d$dsv)-abs(@n.xq.$d$dsat))*1e3
  if margin < x1_62u_margin_min_mv
    let x1_62u_margin_min_mv = margin
    set limit = $d
  end
end
print x1_62u_margin_min_mv
echo "x1 at 62 uA limited by $limit"
.endc
.end
