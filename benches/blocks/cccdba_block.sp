cccdba block bench

* supplies
vsupply vdd 0 {vdd}
vdutsupply vdd vdd_dut 0
vmidsource vmid 0 {vdd/2}

* bias currents as the distributor feeds them
iib vdd ib dc 10u
rib vdd ib 10meg noisy=0
iibload vdd ibload dc 10u
ribload vdd ibload 10meg noisy=0

xdut p n z w1 w2 pinv1 pinv2 ib vdd_dut 0 vmid cccdba

* z integrator
* rzdc holds the dc level of z against the block's own offset current, and is the parallel
* resistance of the test source izac. rzshort closes z to vmid for the current and noise runs.
xcz z 0 cap_cmim w=103u l=103u
rzdc z vmid 1meg noisy=0
izac vmid z dc 0 ac 0
rzshort z zshort 1e12 noisy=0
vzmeter zshort vmid 0

* p and n drives, each a Norton source with an optional 10 kohm termination
ipac vmid pdrive dc 0 ac 0 sin(0 0 200k)
rpnorton pdrive vmid 100k noisy=0
cpnorton pdrive vmid 1p
rpterm pdrive vmid 1e12 noisy=0
vpmeter pdrive p 0
inac vmid ndrive dc 0 ac 0
rnnorton ndrive vmid 100k noisy=0
cnnorton ndrive vmid 1p
rnterm ndrive vmid 1e12 noisy=0
vnmeter ndrive n 0

* next stage: w1 and w2 drive the p and n terminals of a second block
iwac vmid w1 dc 0 ac 0
rwnorton w1 vmid 100k noisy=0
vw1meter w1 loadp 0
vw2meter w2 loadn 0
xload loadp loadn loadz loadw1 loadw2 loadinv1 loadinv2 ibload vdd 0 vmid cccdba
vloadz loadz vmid 0
vloadinv1 loadinv1 vmid 0
vloadinv2 loadinv2 vmid 0

* inverted copies held at vmid
vinv1meter pinv1 vmid 0
vinv2meter pinv2 vmid 0

.control
set noaskquit

* offsets, terminals open, z held at vmid
alter rzshort = 1
alter rpnorton = 1e12
alter rnnorton = 1e12
op
let idd_ua = i(vdutsupply)*1e6
let ib_pin_v = v(ib)
let z_offset_na = i(vzmeter)*1e9
let w1_offset_mv = (v(w1)-v(z))*1e3
let w2_offset_mv = (v(w2)-v(z))*1e3
let pinv_offset_na = i(vinv1meter)*1e9
let p_offset_mv = (v(p)-v(vmid))*1e3
echo "idd_ua = $&idd_ua"
echo "ib_pin_v = $&ib_pin_v"
echo "z_offset_na = $&z_offset_na"
echo "w1_offset_mv = $&w1_offset_mv"
echo "w2_offset_mv = $&w2_offset_mv"
echo "pinv_offset_na = $&pinv_offset_na"
echo "p_offset_mv = $&p_offset_mv"

* terminal and buffer resistance against bias, z held at vmid
alter rpnorton = 100k
alter rnnorton = 100k
foreach bias 110n 1u 10u 58u
  alter iib dc = $bias
  alter iibload dc = $bias
  alter ipac acmag = 1
  ac lin 1 1k 1k
  let rp_kohm = real(v(p)/i(vpmeter))/1e3
  echo "rp_kohm_$bias = $&rp_kohm"
  set rp = "$&rp_kohm"
  alter ipac acmag = 0
  alter inac acmag = 1
  ac lin 1 1k 1k
  let rn_kohm = real(v(n)/i(vnmeter))/1e3
  echo "rn_kohm_$bias = $&rn_kohm"
  alter inac acmag = 0
  alter iwac acmag = 1
  ac lin 1 1k 1k
  let rw_kohm = real(v(w1)/(1 - v(w1)/100k - i(vw1meter)))/1e3
  let rw_to_rp_pct = (rw_kohm/$rp - 1)*100
  echo "rw_kohm_$bias = $&rw_kohm"
  echo "rw_to_rp_pct_$bias = $&rw_to_rp_pct"
  alter iwac acmag = 0
end
alter iib dc = 10u
alter iibload dc = 10u

* excess phase at 1 MHz, z held at vmid for the current paths
* z to w is taken as the current that w delivers into the next stage's terminal
alter ipac acmag = 1
ac lin 1 1meg 1meg
let pz_gain = mag(i(vzmeter)/i(vpmeter))
let pz_phase_mrad = -1e3*ph(i(vzmeter)/i(vpmeter))
let pinv_gain = mag(i(vinv1meter)/i(vpmeter))
let pinv_phase_mrad = -1e3*ph(-i(vinv1meter)/i(vpmeter))
echo "pz_gain = $&pz_gain"
echo "pz_phase_mrad = $&pz_phase_mrad"
echo "pinv_gain = $&pinv_gain"
echo "pinv_phase_mrad = $&pinv_phase_mrad"
ac lin 1 4meg 4meg
let pz_phase_4meg_mrad = -1e3*ph(i(vzmeter)/i(vpmeter))
let pinv_phase_4meg_mrad = -1e3*ph(-i(vinv1meter)/i(vpmeter))
echo "pz_phase_4meg_mrad = $&pz_phase_4meg_mrad"
echo "pinv_phase_4meg_mrad = $&pinv_phase_4meg_mrad"
alter ipac acmag = 0
alter inac acmag = 1
ac lin 1 1meg 1meg
let nz_gain = mag(i(vzmeter)/i(vnmeter))
let nz_phase_mrad = -1e3*ph(-i(vzmeter)/i(vnmeter))
echo "nz_gain = $&nz_gain"
echo "nz_phase_mrad = $&nz_phase_mrad"
alter inac acmag = 0
alter rzshort = 1e12
alter izac acmag = 1
ac lin 1 1meg 1meg
let zw_loop_kohm = mag(v(z)/i(vw1meter))/1e3
let zw1_phase_mrad = -1e3*ph(i(vw1meter)/v(z))
let zw2_phase_mrad = -1e3*ph(i(vw2meter)/v(z))
echo "zw_loop_kohm = $&zw_loop_kohm"
echo "zw1_phase_mrad = $&zw1_phase_mrad"
echo "zw2_phase_mrad = $&zw2_phase_mrad"

* z output resistance, p and n terminated with 10 kohm as in the filter
alter rpnorton = 1e12
alter rnnorton = 1e12
alter rpterm = 10k
alter rnterm = 10k
ac lin 1 100 100
let rout_mohm = 1/(real(1/v(z)) - 1/1meg)/1e6
echo "rout_mohm = $&rout_mohm"
alter izac acmag = 0

* z output noise current, short-circuit, p and n terminated with 10 kohm
* the bench resistors are noiseless, so the figures are the block's own
alter rzshort = 1
noise v(z) ipac dec 10 1k 10meg
let noise_total_na = onoise_total*1e9
echo "noise_total_na = $&noise_total_na"
setplot previous
let density = onoise_spectrum
let noise_1k_pa = density[0]*1e12
let noise_100k_pa = density[20]*1e12
let noise_1meg_pa = density[30]*1e12
echo "noise_1k_pa = $&noise_1k_pa"
echo "noise_100k_pa = $&noise_100k_pa"
echo "noise_1meg_pa = $&noise_1meg_pa"

* large signal: p to z at 200 kHz and 10 uA peak
alter rpterm = 1e12
alter rpnorton = 100k
alter @ipac[sin] = [ 0 10.5u 200k ]
tran 10n 25u 5u 10n
let cycle = 5u
let omega = 2*pi*200k
let iz = i(vzmeter)
let ip = i(vpmeter)
let s1 = iz*sin(omega*time)
let c1 = iz*cos(omega*time)
let s2 = iz*sin(2*omega*time)
let c2 = iz*cos(2*omega*time)
let s3 = iz*sin(3*omega*time)
let c3 = iz*cos(3*omega*time)
let sp = ip*sin(omega*time)
let cp = ip*cos(omega*time)
meas tran a1s integ s1 from=5u to=25u
meas tran a1c integ c1 from=5u to=25u
meas tran a2s integ s2 from=5u to=25u
meas tran a2c integ c2 from=5u to=25u
meas tran a3s integ s3 from=5u to=25u
meas tran a3c integ c3 from=5u to=25u
meas tran aps integ sp from=5u to=25u
meas tran apc integ cp from=5u to=25u
let h1 = sqrt(a1s^2 + a1c^2)
let h2 = sqrt(a2s^2 + a2c^2)
let h3 = sqrt(a3s^2 + a3c^2)
let ip_peak_ua = sqrt(aps^2 + apc^2)/10u*1e6
let pz_thd_pct = 100*sqrt(h2^2 + h3^2)/h1
let pz_large_gain = h1/sqrt(aps^2 + apc^2)
echo "ip_peak_ua = $&ip_peak_ua"
echo "pz_large_gain = $&pz_large_gain"
echo "pz_thd_pct = $&pz_thd_pct"

* headroom at the largest bias, z held at vmid
alter iib dc = 58u
alter iibload dc = 58u
alter rpnorton = 1e12
op
let margin_min = 10
set nmos = ".nsg13_hv_nmos[vsat]"
set pmos = ".nsg13_hv_pmos[vsat]"
foreach device xbiastop xbias xtap xtapcasc xndiode_p xsink_p xnout_p xbottom_p xbottomcopy_p xtopturn_p xndiode_n xsink_n xnout_n xbottom_n xzbottom_p xzcasc_p xzbottom_n xzcasc_n xbottomcasc_p xndiode_w xsink_w xnout_w1 xnout_w2 xwbottom
  let margin = @n.xdut.$device$nmos
  echo "margin_$device = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
foreach device xpref xfeed_p xpdiode_p xpout_p xtop_p xtopcopy_p xbottomturn_p xfeed_n xpdiode_n xpout_n xtop_n xztop_p xztop_n xfeed_w xpdiode_w xpout_w1 xpout_w2 xwtop
  let margin = @n.xdut.$device$pmos
  echo "margin_$device = $&margin"
  if margin < margin_min
    let margin_min = margin
  end
end
echo "margin_min = $&margin_min"
.endc

.end
