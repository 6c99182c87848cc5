kansa-tap offset step across the pair handover, one pair alone at each end
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.3

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 0
vchop chop_drive 0 0

vsrc src 0 0.3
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
let low = v(pad) - v(src)
alter vsrc dc = 1.35
op
let high = v(pad) - v(src)
let step = 1000*(high - op1.low)
let size = abs(step)
let low_mv = 1000*op1.low
echo "low_mv = $&low_mv"
echo "step_mv = $&step"
echo "size_mv = $&size"
.endc
.end
