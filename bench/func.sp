kansa-tap whole-circuit function: power-up, every channel, a mode change, chopping and a power-down
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9
.param edge=2n
* the divider's flops need tight truncation control: with the default tolerances, steps of half a
* nanosecond or more let them toggle on the wrong clock edge
.option trtol=1 reltol=1e-4

vdd vdd 0 pwl(0 0 10u {vdd})
vddb vddb 0 pwl(0 0 10u {vdd})

* sel 0 to 30 us, 1, 2 and 3 in fast mode, low power on 3 with chopping from 62 to 66 us,
* fast again, power-down, back on 1
vsel0 sel0_drive 0 pwl(0 0 30u 0 {30u+edge} {vdd} 36u {vdd} {36u+edge} 0 42u 0 {42u+edge} {vdd}
+ 94u {vdd} {94u+edge} {vdd})
vsel1 sel1_drive 0 pwl(0 0 36u 0 {36u+edge} {vdd} 94u {vdd} {94u+edge} 0)
vfast fast_drive 0 pwl(0 {vdd} 48u {vdd} {48u+edge} 0 78u 0 {78u+edge} {vdd})
vpd pd_drive 0 pwl(0 0 84u 0 {84u+edge} {vdd} 94u {vdd} {94u+edge} 0)
vchop chop_drive 0 pwl(0 0 62u 0 {62u+edge} {vdd} 66u {vdd} {66u+edge} 0)

vnode0 src0 0 0.3
vnode1 src1 0 0.7
vnode2 src2 0 1.0
vnode3 src3 0 1.3
rsrc0 src0 in0 10k
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pd sel0 sel1 fast chop xdut.ch pad in0 in1 in2 in3
tran 1n 120u 0 20n
wrdata func.dat vdd pd sel0 sel1 fast chop xdut.ch pad in0 in1 in2 in3
.endc
.end
