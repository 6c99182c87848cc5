.subckt tap_analog in0 in1 in2 in3 on0 on1 on2 on3 run boost ch chb osc_bias pad vdd vss
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss tap_mux
xcore vin out out run boost ch chb osc_bias vdd vss tap_core
xpad out pad vdd vss tap_pad
xwires vin out run boost on0 on1 on2 on3 ch chb osc_bias vss tap_analog_wires
.ends tap_analog

* wiring between the blocks, for runs that simulate the blocks apart. each value is the net's
* capacitance in the extraction of the drawn macro less its blocks' own, from `make wire-loads`
.subckt tap_analog_wires vin out run boost on0 on1 on2 on3 ch chb osc_bias vss
cw_vin vin vss 0.39f
cw_out out vss 21.6f
cw_run run vss 8.9f
cw_boost boost vss 14.7f
cw_on0 on0 vss 10.9f
cw_on1 on1 vss 14.9f
cw_on2 on2 vss 14.9f
cw_on3 on3 vss 10.9f
cw_ch ch vss 10.5f
cw_chb chb vss 10.5f
cw_osc_bias osc_bias vss 11.0f
.ends tap_analog_wires

.include tap_mux.spice
.include tap_core.spice
.include tap_pad.spice
