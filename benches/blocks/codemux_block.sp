dietune code selector, pins and loop code to the f0 DAC's code inverters

.param codea=87 codeb=424
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.csparam cornervdd={vdd} cornervddd={vddd}

* supplies, the selector on its own meter
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vmuxdd vdd muxdd 0

* tune pin through its pad resistance: manual until 2 us, tune from 2 to 6 us
vtune tunes 0 pwl(0 0 2u 0 2.001u {vdd} 6u {vdd} 6.001u 0)
rtune tunes tune 1k
xgood tune vddd sel run vddd_good vdd_good vdd 0 supply_good

* code pins at code a, through their pad resistance
vpin0 pins0 0 {vdd*bit(codea, 1)}
rpin0 pins0 pin0 1k
vpin1 pins1 0 {vdd*bit(codea, 2)}
rpin1 pins1 pin1 1k
vpin2 pins2 0 {vdd*bit(codea, 4)}
rpin2 pins2 pin2 1k
vpin3 pins3 0 {vdd*bit(codea, 8)}
rpin3 pins3 pin3 1k
vpin4 pins4 0 {vdd*bit(codea, 16)}
rpin4 pins4 pin4 1k
vpin5 pins5 0 {vdd*bit(codea, 32)}
rpin5 pins5 pin5 1k
vpin6 pins6 0 {vdd*bit(codea, 64)}
rpin6 pins6 pin6 1k
vpin7 pins7 0 {vdd*bit(codea, 128)}
rpin7 pins7 pin7 1k
vpin8 pins8 0 {vdd*bit(codea, 256)}
rpin8 pins8 pin8 1k

* loop code from the logic: code b, code a from 4 to 5 us, then code b
vloop0 loops0 0 pwl(0 {vddd*bit(codeb, 1)} 4u {vddd*bit(codeb, 1)} 4.001u {vddd*bit(codea, 1)} 5u {vddd*bit(codea, 1)} 5.001u {vddd*bit(codeb, 1)})
xloop0n loopx0 loops0 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop0p loopx0 loops0 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb0n loopl0 loopx0 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb0p loopl0 loopx0 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup0 loopl0 vddd_good loop0 vddd vdd 0 levelup
vloop1 loops1 0 pwl(0 {vddd*bit(codeb, 2)} 4u {vddd*bit(codeb, 2)} 4.001u {vddd*bit(codea, 2)} 5u {vddd*bit(codea, 2)} 5.001u {vddd*bit(codeb, 2)})
xloop1n loopx1 loops1 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop1p loopx1 loops1 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb1n loopl1 loopx1 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb1p loopl1 loopx1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup1 loopl1 vddd_good loop1 vddd vdd 0 levelup
vloop2 loops2 0 pwl(0 {vddd*bit(codeb, 4)} 4u {vddd*bit(codeb, 4)} 4.001u {vddd*bit(codea, 4)} 5u {vddd*bit(codea, 4)} 5.001u {vddd*bit(codeb, 4)})
xloop2n loopx2 loops2 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop2p loopx2 loops2 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb2n loopl2 loopx2 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb2p loopl2 loopx2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup2 loopl2 vddd_good loop2 vddd vdd 0 levelup
vloop3 loops3 0 pwl(0 {vddd*bit(codeb, 8)} 4u {vddd*bit(codeb, 8)} 4.001u {vddd*bit(codea, 8)} 5u {vddd*bit(codea, 8)} 5.001u {vddd*bit(codeb, 8)})
xloop3n loopx3 loops3 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop3p loopx3 loops3 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb3n loopl3 loopx3 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb3p loopl3 loopx3 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup3 loopl3 vddd_good loop3 vddd vdd 0 levelup
vloop4 loops4 0 pwl(0 {vddd*bit(codeb, 16)} 4u {vddd*bit(codeb, 16)} 4.001u {vddd*bit(codea, 16)} 5u {vddd*bit(codea, 16)} 5.001u {vddd*bit(codeb, 16)})
xloop4n loopx4 loops4 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop4p loopx4 loops4 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb4n loopl4 loopx4 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb4p loopl4 loopx4 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup4 loopl4 vddd_good loop4 vddd vdd 0 levelup
vloop5 loops5 0 pwl(0 {vddd*bit(codeb, 32)} 4u {vddd*bit(codeb, 32)} 4.001u {vddd*bit(codea, 32)} 5u {vddd*bit(codea, 32)} 5.001u {vddd*bit(codeb, 32)})
xloop5n loopx5 loops5 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop5p loopx5 loops5 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb5n loopl5 loopx5 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb5p loopl5 loopx5 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup5 loopl5 vddd_good loop5 vddd vdd 0 levelup
vloop6 loops6 0 pwl(0 {vddd*bit(codeb, 64)} 4u {vddd*bit(codeb, 64)} 4.001u {vddd*bit(codea, 64)} 5u {vddd*bit(codea, 64)} 5.001u {vddd*bit(codeb, 64)})
xloop6n loopx6 loops6 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop6p loopx6 loops6 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb6n loopl6 loopx6 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb6p loopl6 loopx6 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup6 loopl6 vddd_good loop6 vddd vdd 0 levelup
vloop7 loops7 0 pwl(0 {vddd*bit(codeb, 128)} 4u {vddd*bit(codeb, 128)} 4.001u {vddd*bit(codea, 128)} 5u {vddd*bit(codea, 128)} 5.001u {vddd*bit(codeb, 128)})
xloop7n loopx7 loops7 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop7p loopx7 loops7 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb7n loopl7 loopx7 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb7p loopl7 loopx7 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup7 loopl7 vddd_good loop7 vddd vdd 0 levelup
vloop8 loops8 0 pwl(0 {vddd*bit(codeb, 256)} 4u {vddd*bit(codeb, 256)} 4.001u {vddd*bit(codea, 256)} 5u {vddd*bit(codea, 256)} 5.001u {vddd*bit(codeb, 256)})
xloop8n loopx8 loops8 0 0 sg13_lv_nmos w=0.55u l=0.13u as=0.187p ad=0.187p ps=1.78u pd=1.78u
xloop8p loopx8 loops8 vddd vddd sg13_lv_pmos w=0.84u l=0.13u as=0.2856p ad=0.2856p ps=2.36u pd=2.36u
xloopb8n loopl8 loopx8 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xloopb8p loopl8 loopx8 vddd vddd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xup8 loopl8 vddd_good loop8 vddd vdd 0 levelup

xdut pin0 pin1 pin2 pin3 pin4 pin5 pin6 pin7 pin8 loop0 loop1 loop2 loop3 loop4 loop5 loop6 loop7 loop8 sel
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 muxdd 0 codemux

* load: the bias distributor with its reference and output diodes, as in its block bench
iiref vdd iref 10u
riref vdd iref 10meg
vqc qcs 0 0
xbias iref dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 qcs qcs qcs qcs qcs qcs
+ if0a if0b iq ix0 is1 is2 is3 if0m im vdd 0 bias
* the master's outputs on diode loads
xlif0m if0m if0m 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlim im im 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vmeas_a if0a la 0
xla la la 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlif0b if0b if0b 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xliq iq iq 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlix0 ix0 ix0 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlis1 is1 is1 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlis2 is2 is2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlis3 is3 is3 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
tran 0.1n 8u
let hv = cornervdd/2
let hl = cornervddd/2

* codes read back at the end of each interval
setplot const
let errors = 0
let worst_sel_ns = 0
let worst_loop_ns = 0
let expect = vector(5)
let expect[0] = 87
let expect[1] = 424
let expect[2] = 87
let expect[3] = 424
let expect[4] = 87
let times = vector(5)
let times[0] = 1.9u
let times[1] = 3.9u
let times[2] = 4.9u
let times[3] = 5.9u
let times[4] = 7.9u
foreach k 0 1 2 3 4
  setplot const
  let tk = times[$k]
  setplot tran1
  let code = 0
  meas tran b0 find v(dac0) at=$&tk
  meas tran b1 find v(dac1) at=$&tk
  meas tran b2 find v(dac2) at=$&tk
  meas tran b3 find v(dac3) at=$&tk
  meas tran b4 find v(dac4) at=$&tk
  meas tran b5 find v(dac5) at=$&tk
  meas tran b6 find v(dac6) at=$&tk
  meas tran b7 find v(dac7) at=$&tk
  meas tran b8 find v(dac8) at=$&tk
  let code = 1*(b0 gt hv) + 2*(b1 gt hv) + 4*(b2 gt hv) + 8*(b3 gt hv) + 16*(b4 gt hv) + 32*(b5 gt hv) + 64*(b6 gt hv) + 128*(b7 gt hv) + 256*(b8 gt hv)
  set code = $&code
  setplot const
  echo "code at $&tk s: $code"
  let errors = errors + ($code ne expect[$k])
end
echo "codemux_errors = $&errors"

* delays: select at the selector's pin to each bit, and the logic's bit to each bit
setplot tran1
foreach i 0 1 2 3 4 5 6 7 8
  meas tran sel_rise trig v(sel) val=$&hv rise=1 targ v(dac$i) val=$&hv td=1.9u cross=1
  meas tran sel_fall trig v(sel) val=$&hv fall=1 targ v(dac$i) val=$&hv td=5.9u cross=1
  meas tran loop_a trig v(loopl$i) val=$&hl td=3.9u cross=1 targ v(dac$i) val=$&hv td=3.9u cross=1
  meas tran loop_b trig v(loopl$i) val=$&hl td=4.9u cross=1 targ v(dac$i) val=$&hv td=4.9u cross=1
  set d1 = $&sel_rise
  set d2 = $&sel_fall
  set d3 = $&loop_a
  set d4 = $&loop_b
  setplot const
  if 1e9*$d1 gt worst_sel_ns
    let worst_sel_ns = 1e9*$d1
  end
  if 1e9*$d2 gt worst_sel_ns
    let worst_sel_ns = 1e9*$d2
  end
  if 1e9*$d3 gt worst_loop_ns
    let worst_loop_ns = 1e9*$d3
  end
  if 1e9*$d4 gt worst_loop_ns
    let worst_loop_ns = 1e9*$d4
  end
  setplot tran1
end
setplot const
echo "select_delay_ns = $&worst_sel_ns"
echo "loop_delay_ns = $&worst_loop_ns"

* output levels, static current and the DAC's f0 current at both codes
setplot tran1
meas tran low_max max v(dac3) from=1.5u to=1.9u
meas tran high_min min v(dac0) from=1.5u to=1.9u
meas tran idd_quiet avg i(vmuxdd) from=1.5u to=1.9u
meas tran if0_a avg i(vmeas_a) from=1.8u to=1.9u
meas tran if0_b avg i(vmeas_a) from=3.8u to=3.9u
let codemux_low_v = low_max
let codemux_high_v = high_min
let codemux_static_na = 1e9*abs(idd_quiet)
let if0_pins_ua = 1e6*if0_a
let if0_loop_ua = 1e6*if0_b
echo "codemux_low_v = $&codemux_low_v"
echo "codemux_high_v = $&codemux_high_v"
echo "codemux_static_na = $&codemux_static_na"
echo "if0_pins_ua = $&if0_pins_ua"
echo "if0_loop_ua = $&if0_loop_ua"
.endc

.end
