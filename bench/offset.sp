kansa-tap input offset at one input level
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 0
vchop chop_drive 0 0

vsrc src 0 {vin}
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

.control
set num_threads=1
op
let vos = 1000*(v(pad) - v(src))
echo "vos_mv = $&vos"
.endc
.end
