dietune power-up and 1 MHz tone, whole IP in the time domain
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=0 ramp=10u tcode=12u midshift=0
.include benches/fixture.spice
.options klu

* idle from 20 to 25 us, then a 5 uA tone at 1 MHz
isrc vmid iin dc 0 ac 1 sin(0 5u 1meg 25u)

.control
tran 5n 40u 0 5n
wrdata tran.txt i(vsupply) i(vlp) i(vbp) i(vhp) i(vap)

* small-signal response of the same netlist and sample, powered from the start
alterparam powered=1
alterparam ramp=1n
alterparam tcode=1n
reset
ac lin 1 1meg 1meg
wrdata tran_ac.txt i(vlp) i(vbp) i(vhp) i(vap)
.endc
.end
