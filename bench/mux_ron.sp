kansa-tap mux on-resistance of channel 0 from 0.2 to 1.4 V
.include cir/tap_control.spice
.include cir/tap_mux.spice
.include bench/fixture/pins.spice

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {vdd}
vpd pd_drive 0 0
vchop chop_drive 0 0
vclk clk_drive 0 0
xbuf_clk clk_drive 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

* 10 mV across the switch, in0 on the low side
vlevel in0 0 0.2
vdelta vin in0 0.01
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xcontrol sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb vdd 0 tap_control
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd 0 tap_mux

.control
set num_threads=1
dc vlevel 0.195 1.395 0.01
let ron = 0.01/abs(i(vdelta))
let ron_max = vecmax(ron)/1000
let ron_min = vecmin(ron)/1000
echo "ron_max_kohm = $&ron_max"
echo "ron_min_kohm = $&ron_min"
.endc
.end
