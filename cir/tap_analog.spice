.subckt tap_analog in0 in1 in2 in3 on0 on1 on2 on3 run boost ch chb osc_bias pad vdd vss
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss tap_mux
xcore vin out out run boost ch chb osc_bias vdd vss tap_core
xpad out pad vdd vss tap_pad
xwires vin out run boost on0 on1 on2 on3 vss tap_analog_wires
.ends tap_analog

* wiring between the blocks, for runs that simulate the blocks apart. each value is the net's
* capacitance in the extraction of the drawn macro less its blocks' own, from `make wire-loads`
.subckt tap_analog_wires vin out run boost on0 on1 on2 on3 vss
cw_vin vin vss 0.39f
cw_out out vss 19.9f
cw_run run vss 8.1f
cw_boost boost vss 18.3f
cw_on0 on0 vss 10.5f
cw_on1 on1 vss 14.4f
cw_on2 on2 vss 14.4f
cw_on3 on3 vss 10.5f
.ends tap_analog_wires

.include tap_mux.spice
.include tap_core.spice
.include tap_pad.spice
