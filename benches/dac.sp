dietune f0 DAC monotonicity, bias distributor alone over all 512 f0 codes

* reference and supply
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 10meg

xdut iref f0c0 f0c1 f0c2 f0c3 f0c4 f0c5 f0c6 f0c7 f0c8 qc0 qc1 qc2 qc3 qc4 probe
+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd 0 bias

* code drivers, set from the loop below
vf0 df0 0 0
vf1 df1 0 0
vf2 df2 0 0
vf3 df3 0 0
vf4 df4 0 0
vf5 df5 0 0
vf6 df6 0 0
vf7 df7 0 0
vf8 df8 0 0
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
* one operating point per code. Every plot is dropped after it is read, so an
* operating point that fails leaves no i(vmeas_a) and is not counted as done.
op
let supply = v(vdd)
set supply = "$&supply"
set done = 0
set falls = 0
set minstep = 1000
set previous = 0
set code = 0
destroy all
let code = 0

while code lt 512
  let b0 = floor(code/1) - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32) - 2*floor(code/64)
  let b6 = floor(code/64) - 2*floor(code/128)
  let b7 = floor(code/128) - 2*floor(code/256)
  let b8 = floor(code/256) - 2*floor(code/512)
  alter vf0 dc = $supply * b0
  alter vf1 dc = $supply * b1
  alter vf2 dc = $supply * b2
  alter vf3 dc = $supply * b3
  alter vf4 dc = $supply * b4
  alter vf5 dc = $supply * b5
  alter vf6 dc = $supply * b6
  alter vf7 dc = $supply * b7
  alter vf8 dc = $supply * b8
  op

  * steps in units of IREF/88; a current far from (code + 1) LSB is taken
  * as a failed operating point
  let lsb = i(vmeas_a) / (10u/88)
  let sane = (lsb gt 0.5*($code + 1)) * (lsb lt 1.5*($code + 1))
  let step = lsb - $previous
  let down = step le 0
  let falls = $falls + down * ($code gt 0)
  let better = ($code gt 0) * (step lt $minstep)
  let lowest = better * step + (1 - better) * $minstep
  let done = $done + sane
  set falls = "$&falls"
  set minstep = "$&lowest"
  set done = "$&done"
  set previous = "$&lsb"
  destroy all

  let code = $code + 1
  set code = "$&code"
end

let done = $done
if done = 512
  echo "falls = $falls"
  echo "min_step_lsb = $minstep"
else
  echo "error: $done of 512 operating points converged to a plausible current"
end
.endc

.end
