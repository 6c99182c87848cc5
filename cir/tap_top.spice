.include tap_control.spice
.include tap_analog.spice

.subckt tap_top vdd vss in0 in1 in2 in3 sel0 sel1 fast pd pad
xcontrol sel0 sel1 fast pd on0 on1 on2 on3 run boost vdd vss tap_control
xanalog in0 in1 in2 in3 on0 on1 on2 on3 run boost pad vdd vss tap_analog
.ends tap_top
