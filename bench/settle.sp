kansa-tap settling at the pad, 0.3 to 1.3 V steps and steps into the handover
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9
.param window={fast > 0.5 ? 3u : 30u}
.param edge=10n

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 0

* channel 0 steps, the others idle at vin
vsrc src 0 pwl(0 0.3
+ {1*window} 0.3 {1*window+edge} 1.3
+ {2*window} 1.3 {2*window+edge} 0.3
+ {3*window} 0.3 {3*window+edge} 0.7
+ {4*window} 0.7 {4*window+edge} 1.0
+ {5*window} 1.0 {5*window+edge} 1.3
+ {6*window} 1.3 {6*window+edge} 1.0
+ {7*window} 1.0 {7*window+edge} 0.7
+ {8*window} 0.7 {8*window+edge} 0.3)
rsrc src in0 10k
vidle idle 0 {vin}
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd pad tap_top
cpad pad 0 {cload}
vwindow window_node 0 {window}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tstop = 9*v(window_node)
let tmax = v(window_node)/1000
save src pad
tran 1n $&tstop 0 $&tmax
wrdata settle.dat src pad
.endc
.end
