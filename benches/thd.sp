dietune low-pass distortion, 10 uA peak at 200 kHz
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=1 ramp=1n tcode=1n
.include benches/fixture.spice

isrc vmid iin dc 0 sin(0 10u 200k 2u)

.control
tran 2n 22u 10u 2n
wrdata thd.txt i(vlp)
.endc
.end
