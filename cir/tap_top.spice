.include tap_control.spice
.include tap_mux.spice
.include tap_core.spice
.include tap_pad.spice

.subckt tap_top vdd vss in0 in1 in2 in3 sel0 sel1 fast pd pad
xcontrol sel0 sel1 fast pd on0 on1 on2 on3 run boost vdd vss tap_control
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss tap_mux
xcore vin out out run boost vdd vss tap_core
xpad out pad vdd vss tap_pad

* wire estimates
cw_vin vin vss 25f
cw_out out vss 40f
cw_run run vss 10f
cw_boost boost vss 10f
.ends tap_top
