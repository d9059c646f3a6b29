dietune bias distributor, output currents, supply and headroom

.param f0code=87 qcode=12
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* reference and supply
vdd vdd 0 {vdd}
vidd vdd vdd_dut 0
iiref vdd iref 10u
riref vdd iref 10meg

xdut iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe
+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd_dut 0 bias

* code drivers
vf0 df0 0 {vdd*bit(f0code, 1)}
vf1 df1 0 {vdd*bit(f0code, 2)}
vf2 df2 0 {vdd*bit(f0code, 4)}
vf3 df3 0 {vdd*bit(f0code, 8)}
vf4 df4 0 {vdd*bit(f0code, 16)}
vf5 df5 0 {vdd*bit(f0code, 32)}
vf6 df6 0 {vdd*bit(f0code, 64)}
vf7 df7 0 {vdd*bit(f0code, 128)}
vf8 df8 0 {vdd*bit(f0code, 256)}
rf0 df0 f0c0 1k
rf1 df1 f0c1 1k
rf2 df2 f0c2 1k
rf3 df3 f0c3 1k
rf4 df4 f0c4 1k
rf5 df5 f0c5 1k
rf6 df6 f0c6 1k
rf7 df7 f0c7 1k
rf8 df8 f0c8 1k
vq0 dq0 0 {vdd*bit(qcode, 1)}
vq1 dq1 0 {vdd*bit(qcode, 2)}
vq2 dq2 0 {vdd*bit(qcode, 4)}
vq3 dq3 0 {vdd*bit(qcode, 8)}
vq4 dq4 0 {vdd*bit(qcode, 16)}
rq0 dq0 qc0 1k
rq1 dq1 qc1 1k
rq2 dq2 qc2 1k
rq3 dq3 qc3 1k
rq4 dq4 qc4 1k
vpr dpr 0 0
rpr dpr probe 1k

* loads
* bias diodes W 4u L 2u per 58 uA of full-scale current, so each pin sits
* near 1.4 V at its largest current
vmeas_a if0a la 0
vmeas_b if0b lb 0
vmeas_q iq lq 0
vmeas_x ix0 lx 0
vmeas_1 is1 l1 0
vmeas_2 is2 l2 0
vmeas_3 is3 l3 0
vmeas_m if0m lm 0
vmeas_im im lim 0
xla la la 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb lb lb 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq lq lq 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlx lx lx 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 l1 l1 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 l2 l2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 l3 l3 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlm lm lm 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlim lim lim 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* nominal codes
op
let if0_code87_ua = i(vmeas_a) * 1e6
let iq_q12_ua = i(vmeas_q) * 1e6
* I_Q = I_f0 (qcode + 3)/32, so Q code 12 gives 15/32 of the f0 current
let q_ratio_error_pct = (32 * i(vmeas_q) / (15 * i(vmeas_a)) - 1) * 100
let ix0_ua = i(vmeas_x) * 1e6
let is1_ua = i(vmeas_1) * 1e6
let idd_ua = i(vidd) * 1e6
echo "if0_code87_ua = $&if0_code87_ua"
echo "iq_q12_ua = $&iq_q12_ua"
echo "q_ratio_error_pct = $&q_ratio_error_pct"
echo "ix0_ua = $&ix0_ua"
echo "is1_ua = $&is1_ua"
echo "idd_ua = $&idd_ua"
echo "iref pin at $&v(iref) V, if0a pin at $&v(la) V"

* master output, half an LSB below and above the filter's code
let if0m_low_ua = i(vmeas_m) * 1e6
let im_ua = i(vmeas_im) * 1e6
echo "if0m_low_ua = $&if0m_low_ua"
echo "im_ua = $&im_ua"
set if0m_low = "$&if0m_low_ua"
alter vpr dc = $&v(vdd)
op
let if0m_high_ua = i(vmeas_m) * 1e6
let probe_step_lsb = (if0m_high_ua - $if0m_low) / (10/88)
let master_match_pct = ((if0m_high_ua + $if0m_low) / (2 * i(vmeas_a) * 1e6) - 1) * 100
let master_match_b_pct = ((if0m_high_ua + $if0m_low) / (2 * i(vmeas_b) * 1e6) - 1) * 100
let probe_low_lsb = ($if0m_low - i(vmeas_a) * 1e6) / (10/88)
let probe_high_lsb = (if0m_high_ua - i(vmeas_a) * 1e6) / (10/88)
echo "if0m_high_ua = $&if0m_high_ua"
echo "probe_step_lsb = $&probe_step_lsb"
echo "probe_low_lsb = $&probe_low_lsb"
echo "probe_high_lsb = $&probe_high_lsb"
echo "master_match_pct = $&master_match_pct"
echo "master_match_b_pct = $&master_match_b_pct"
alter vpr dc = 0

* f0 code range
alterparam f0code=0
reset
op
let if0_code0_ua = i(vmeas_a) * 1e6
echo "if0_code0_ua = $&if0_code0_ua"

alterparam f0code=511
reset
op
let if0_code511_ua = i(vmeas_a) * 1e6
echo "if0_code511_ua = $&if0_code511_ua"

* Q code range at the nominal f0 code
alterparam f0code=87
alterparam qcode=0
reset
op
let iq_q0_ua = i(vmeas_q) * 1e6
echo "iq_q0_ua = $&iq_q0_ua"

alterparam qcode=31
reset
op
let iq_q31_ua = i(vmeas_q) * 1e6
echo "iq_q31_ua = $&iq_q31_ua"

* headroom at the largest currents
alterparam f0code=511
reset
op
let iq_code511_q31_ua = i(vmeas_q) * 1e6
echo "iq_code511_q31_ua = $&iq_code511_q31_ua"
echo "f0 code 511, Q code 31: if0a $&v(la) V, iq $&v(lq) V"
let headroom_v = 10
foreach device xpr xfuon xfu0 xfu1 xfu2 xfu3 xfu4 xfu5 xfu6 xfu7 xfu8 xpf xpa xpb xpm xquon xqu0 xqu1 xqu2 xqu3 xqu4 xpx0 xps1 xps2 xps3 xpxm
  let margin = @n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss]
  echo "margin $device $&margin V"
  if margin lt headroom_v
    let headroom_v = margin
  end
end
foreach device xnr xnrc xnm xnmc xnd xnf xnfc
  let margin = @n.xdut.{$device}.nsg13_hv_nmos[vds] - @n.xdut.{$device}.nsg13_hv_nmos[vdss]
  echo "margin $device $&margin V"
  if margin lt headroom_v
    let headroom_v = margin
  end
end
echo "headroom_v = $&headroom_v"
.endc

.end
