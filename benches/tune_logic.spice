* clk is a digital line, the others are analog and pass the input bridge
.subckt tune_logic clk rst_n run decision clock_ok code0 code1 code2 code3 code4 code5 code6 code7 code8
+ locked reset_m integrate strobe probe vddd vss

* input thresholds at half of vddd
rhalfa vddd half 500k
rhalfb half vss 500k
ain [%vd(rst_n half) %vd(run half) %vd(decision half) %vd(clock_ok half)]
+ [drst_n drun ddecision dclock_ok] tune_logic_input
.model tune_logic_input adc_bridge in_low=0 in_high=0

* the logic, compiled from tune_cosim by iverilog; the model line names its image
acore [clk drst_n drun ddecision dclock_ok]
+ [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dlocked dreset_m dintegrate dstrobe dprobe]
+ tune_logic_core

* outputs, 0 to 1 from the bridges, scaled to vddd
aout [dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dlocked dreset_m dintegrate dstrobe dprobe]
+ [ucode0 ucode1 ucode2 ucode3 ucode4 ucode5 ucode6 ucode7 ucode8 ulocked ureset_m uintegrate ustrobe uprobe]
+ tune_logic_output
.model tune_logic_output dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

* output drivers: about the drive of a small cell, 1 kohm with its pin load
bcode0 scode0 vss v=v(vddd, vss)*v(ucode0)
rcode0 scode0 code0 1k
ccode0 code0 vss 5f
bcode1 scode1 vss v=v(vddd, vss)*v(ucode1)
rcode1 scode1 code1 1k
ccode1 code1 vss 5f
bcode2 scode2 vss v=v(vddd, vss)*v(ucode2)
rcode2 scode2 code2 1k
ccode2 code2 vss 5f
bcode3 scode3 vss v=v(vddd, vss)*v(ucode3)
rcode3 scode3 code3 1k
ccode3 code3 vss 5f
bcode4 scode4 vss v=v(vddd, vss)*v(ucode4)
rcode4 scode4 code4 1k
ccode4 code4 vss 5f
bcode5 scode5 vss v=v(vddd, vss)*v(ucode5)
rcode5 scode5 code5 1k
ccode5 code5 vss 5f
bcode6 scode6 vss v=v(vddd, vss)*v(ucode6)
rcode6 scode6 code6 1k
ccode6 code6 vss 5f
bcode7 scode7 vss v=v(vddd, vss)*v(ucode7)
rcode7 scode7 code7 1k
ccode7 code7 vss 5f
bcode8 scode8 vss v=v(vddd, vss)*v(ucode8)
rcode8 scode8 code8 1k
ccode8 code8 vss 5f
blocked slocked vss v=v(vddd, vss)*v(ulocked)
rlocked slocked locked 1k
clocked locked vss 5f
breset_m sreset_m vss v=v(vddd, vss)*v(ureset_m)
rreset_m sreset_m reset_m 1k
creset_m reset_m vss 5f
bintegrate sintegrate vss v=v(vddd, vss)*v(uintegrate)
rintegrate sintegrate integrate 1k
cintegrate integrate vss 5f
bstrobe sstrobe vss v=v(vddd, vss)*v(ustrobe)
rstrobe sstrobe strobe 1k
cstrobe strobe vss 5f
bprobe sprobe vss v=v(vddd, vss)*v(uprobe)
rprobe sprobe probe 1k
cprobe probe vss 5f
.ends
