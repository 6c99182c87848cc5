* The cells of bench loop
* tap_mux, extracted by Magic
.subckt tap_mux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss
X0 in0 ngate0 vin vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.35
.ends tap_mux
* tap_core, extracted by Magic
.subckt tap_core vinp vinn out run boost vdd vss
X0 out vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=1
.ends tap_core
* tap_pad, extracted by Magic
.subckt tap_pad out pad vdd vss
X0 out pad vss sky130_fd_pr__res_high_po_5p73 l=34
.ends tap_pad
