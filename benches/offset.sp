dietune output offset currents at the nominal codes, no input
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=1 ramp=1n tcode=1n midshift=0
.include benches/fixture.spice
.options klu

isrc vmid iin dc 0

.control
op
let lp_offset_na = i(vlp)*1e9
let bp_offset_na = i(vbp)*1e9
let hp_offset_na = i(vhp)*1e9
let bs_offset_na = i(vbs)*1e9
let ap_offset_na = i(vap)*1e9
echo "lp_offset_na = $&lp_offset_na"
echo "bp_offset_na = $&bp_offset_na"
echo "hp_offset_na = $&hp_offset_na"
echo "bs_offset_na = $&bs_offset_na"
echo "ap_offset_na = $&ap_offset_na"
.endc
.end
