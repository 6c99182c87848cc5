.include tap_control.spice
.include tap_osc.spice
.include tap_analog.spice

.subckt tap_top vdd vss in0 in1 in2 in3 sel0 sel1 fast pd chop pad
xcontrol sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb vdd vss tap_control
xosc en osc_bias clk vdd vss tap_osc
xanalog in0 in1 in2 in3 on0 on1 on2 on3 run boost ch chb osc_bias pad vdd vss tap_analog
.ends tap_top
