dietune f0 at a fixed code at 0 and 70 C
.include cells/dietune.spice
.include benches/nominal.spice
.param powered=1 ramp=1n tcode=1n midshift=0
.include benches/fixture.spice
.options klu

isrc vmid iin dc 0 ac 1

.control
option temp=0
ac dec 60 100k 10meg
wrdata drift_0.txt i(vbp)
option temp=70
ac dec 60 100k 10meg
wrdata drift_70.txt i(vbp)
.endc
.end
