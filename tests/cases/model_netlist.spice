* The cells of bench model
* tap_core, extracted by Magic
.subckt tap_core vinp vinn out run boost ch chb osc_bias vdd vss
X0 out vinp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
* tap_mux, schematic
.subckt tap_mux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss
R0 in0 vin 1k
.ends
.subckt tap_pad out pad vdd vss
R0 out pad 2k
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R0 A X 1k
.ends
.subckt tap_control sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb vdd vss
R0 pd run 1k
.ends
* tap_osc, schematic
.subckt tap_osc en osc_bias clk vdd vss
R0 en clk 1k
.ends
