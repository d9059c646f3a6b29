dietune power-up and 1 MHz tone, whole IP in the time domain
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=0 ramp=10u tcode=12u
.include benches/fixture.spice

* idle from 20 to 25 us, then a 5 uA tone at 1 MHz
isrc vmid iin dc 0 sin(0 5u 1meg 25u)

.control
tran 5n 40u 0 5n
wrdata tran.txt i(vsupply) i(vlp) i(vbp) i(vhp) i(vap)
.endc
.end
