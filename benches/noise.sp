dietune band-pass output noise current, 1 kHz to 10 MHz
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=1 ramp=1n tcode=1n
.include benches/fixture.spice

isrc vmid iin dc 0 ac 1

* ngspice's noise analysis takes a voltage output, so the band-pass current in vbp is read
* as 1 V per A by a probe at the bench's own output load, outside the IP
hprobe nbp 0 vbp 1

.control
noise v(nbp) isrc dec 20 1k 10meg
setplot noise2
let bp_noise_na = onoise_total * 1e9
echo "bp_noise_na = $&bp_noise_na"
.endc
.end
