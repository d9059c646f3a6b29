dietune ac response of the five outputs at the nominal codes
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=1 ramp=1n tcode=1n
.include benches/fixture.spice

isrc vmid iin dc 0 ac 1

.control
ac dec 60 10k 10meg
wrdata ac.txt i(vlp) i(vbp) i(vhp) i(vbs) i(vap)
.endc
.end
