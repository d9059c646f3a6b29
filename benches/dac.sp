dietune f0 DAC monotonicity, bias distributor alone over all 512 f0 codes

* reference and supply
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 10meg

xdut iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe
+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd 0 bias

* code drivers: one swept source carries the code, and each line takes its bit, so that
* the dc sweep starts every code from the last one; the half LSB keeps floor() off the
* sweep's rounding
vcode code 0 0
bf0 df0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bf1 df1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bf2 df2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bf3 df3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bf4 df4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bf5 df5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bf6 df6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bf7 df7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bf8 df8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
rf0 df0 f0c0 1k
rf1 df1 f0c1 1k
rf2 df2 f0c2 1k
rf3 df3 f0c3 1k
rf4 df4 f0c4 1k
rf5 df5 f0c5 1k
rf6 df6 f0c6 1k
rf7 df7 f0c7 1k
rf8 df8 f0c8 1k

* probe off
vpr dpr 0 0
rpr dpr probe 1k

* nominal Q code 12
vq0 dq0 0 0
vq1 dq1 0 0
vq2 dq2 0 {vdd}
vq3 dq3 0 {vdd}
vq4 dq4 0 0
rq0 dq0 qc0 1k
rq1 dq1 qc1 1k
rq2 dq2 qc2 1k
rq3 dq3 qc3 1k
rq4 dq4 qc4 1k

* loads
* bias diodes W 4u L 2u per 58 uA of full-scale current, so each pin sits
* near 1.4 V at its largest current and near 0.6 V at code 0
vmeas_a if0a la 0
vmeas_b if0b lb 0
vmeas_q iq lq 0
vmeas_x ix0 lx 0
vmeas_1 is1 l1 0
vmeas_2 is2 l2 0
vmeas_3 is3 l3 0
xla la la 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb lb lb 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlq lq lq 0 0 sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xlx lx lx 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl1 l1 l1 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 l2 l2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 l3 l3 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlm if0m if0m 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlim im im 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
* every code in one dc sweep. A point that the sweep's own iteration does not settle is
* solved again from the start with gmin and source stepping, as an operating point is
dc vcode 0 511 1
let lsb = i(vmeas_a) / (10u/88)
let codes = v(code)
* steps in units of IREF/88; a current far from (code + 1) LSB is taken as a failed point
let sane = (lsb gt 0.5*(codes + 1)) * (lsb lt 1.5*(codes + 1))
let done = mean(sane) * length(sane)
let step = lsb[1,511] - lsb[0,510]
let falls = mean(step le 0) * length(step)
let minstep = vecmin(step)
let points = length(lsb)
if points = 512
  if done = 512
    echo "falls = $&falls"
    echo "min_step_lsb = $&minstep"
  else
    echo "error: $&done of 512 codes gave a plausible current"
  end
else
  echo "error: the sweep gave $&points of 512 codes"
end
.endc

.end
