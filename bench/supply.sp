kansa-tap supply current at 0.3, 0.9 and 1.3 V
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 chop=0 cload=10p vin=0.9
.param window={fast > 0.5 ? 10u : 40u}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 0
vchop chop_drive 0 {chop*vdd}

vsrc src 0 pwl(0 0.3 {window} 0.3 {window+10n} 0.9 {2*window} 0.9 {2*window+10n} 1.3)
rsrc src in0 10k
vidle idle 0 {vin}
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}
vwindow window_node 0 {window}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tstop = 3*v(window_node)
let tmax = v(window_node)/500
save src vdd#branch
tran 1n $&tstop 0 $&tmax
let idd = -vdd#branch
wrdata supply.dat src idd
.endc
.end
