* The cells of bench leak
.subckt tap_mux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss
.ends tap_mux
