dietune tune logic by d_cosim, reset and a few frames with the decision held

.include ../tune_logic.spice
.include tune_logic_model.spice

.param vddd=1.2 decision_level=0

vvddd vddd 0 {vddd}

* clock and controls, each through its source resistance
vclk clk_source 0 pulse(0 {vddd} 20n 1n 1n 30.25n 62.5n)
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 300n 0 301n {vddd})
rrst rst_source rst_n 1k
vrun run_source 0 {vddd}
rrun run_source run 1k
vdec decision_source 0 {vddd*decision_level}
rdec decision_source decision 1k
vok clock_ok_source 0 {vddd}
rok clock_ok_source clock_ok 1k

xlogic clk rst_n run decision clock_ok code0 code1 code2 code3 code4 code5 code6 code7 code8
+ locked reset_m integrate strobe probe vddd 0 tune_logic

* load of the next stage
cload0 code0 0 10f
cload1 code1 0 10f
cload2 code2 0 10f
cload3 code3 0 10f
cload4 code4 0 10f
cload5 code5 0 10f
cload6 code6 0 10f
cload7 code7 0 10f
cload8 code8 0 10f
cloadl locked 0 10f

.control
set num_threads=1
tran 1n 12u
meas tran integrate_width trig v(integrate) val=0.6 rise=3 targ v(integrate) val=0.6 fall=3
meas tran reset_width trig v(reset_m) val=0.6 rise=3 targ v(reset_m) val=0.6 fall=3
meas tran strobe_width trig v(strobe) val=0.6 rise=3 targ v(strobe) val=0.6 fall=3
meas tran frame_period trig v(probe) val=0.6 rise=2 targ v(probe) val=0.6 fall=2
linearize v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(locked) v(vddd)
let half = v(vddd)[0]/2
let code = (v(code0) gt half) + 2*(v(code1) gt half) + 4*(v(code2) gt half) + 8*(v(code3) gt half)
+ + 16*(v(code4) gt half) + 32*(v(code5) gt half) + 64*(v(code6) gt half) + 128*(v(code7) gt half)
+ + 256*(v(code8) gt half)
let lock = v(locked) gt half

* code inside each frame; frame 0 starts at the third clock edge after rst_n rises (0.46 us)
let frame = 0
repeat 11
  let index = 1000*frame + 1000
  let value = code[index]
  let flag = lock[index]
  echo "frame $&frame code $&value locked $&flag"
  let frame = frame + 1
end
let last = length(code) - 1
let value = code[last]
let flag = lock[last]
echo "code_reached = $&value"
echo "locked = $&flag"
.endc

.end
