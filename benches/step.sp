dietune band-pass step response at the highest f0 code and the highest-Q code
.include cells/dietune.spice
.param f0code=511 qcode=0 powered=1 ramp=1n tcode=1n
.include benches/fixture.spice

isrc vmid iin dc 0 pulse(0 5u 2u 1n 1n 1 2)

.control
tran 5n 12u 0 5n
wrdata step.txt i(vbp)
.endc
.end
