cccdba current transfer at 1 MHz

* supplies
vsupply vdd 0 {vdd}
vmidsource vmid 0 {vdd/2}

* f0 bias at the nominal code
iib vdd ib dc 10u
rib vdd ib 10meg noisy=0
iibload vdd ibload dc 10u
ribload vdd ibload 10meg noisy=0

xdut p n z w1 w2 pinv1 pinv2 ib vdd 0 vmid cccdba

* z held at vmid through a meter
vzmeter z vmid 0

* p and n drives, each a Norton source
ipac vmid pdrive dc 0 ac 0
rpnorton pdrive vmid 100k noisy=0
cpnorton pdrive vmid 1p
vpmeter pdrive p 0
inac vmid ndrive dc 0 ac 0
rnnorton ndrive vmid 100k noisy=0
cnnorton ndrive vmid 1p
vnmeter ndrive n 0

* next stage on w1 and w2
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

alter ipac acmag = 1
ac lin 1 1meg 1meg
let pz = i(vzmeter)/i(vpmeter)
let pz_error_pct = 100*mag(pz - 1)
let pz_phase_mrad = -1e3*ph(pz)
echo "pz_error_pct = $&pz_error_pct"
echo "pz_phase_mrad = $&pz_phase_mrad"
set pz_error = "$&pz_error_pct"
alter ipac acmag = 0

alter inac acmag = 1
ac lin 1 1meg 1meg
let nz = -i(vzmeter)/i(vnmeter)
let nz_error_pct = 100*mag(nz - 1)
let nz_phase_mrad = -1e3*ph(nz)
echo "nz_error_pct = $&nz_error_pct"
echo "nz_phase_mrad = $&nz_phase_mrad"
alter inac acmag = 0

* the larger of the two
let transfer_error_pct = nz_error_pct
if $pz_error > nz_error_pct
  let transfer_error_pct = $pz_error
end
echo "transfer_error_pct = $&transfer_error_pct"
.endc

.end
