kansa-tap start-up after a 100 us supply ramp and after power-down
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9

vdd vdd 0 pwl(0 0 100u {vdd})
vddb vddb 0 pwl(0 0 100u {vdd})
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 pwl(0 0 100u {fast*vdd})
vpd pd_drive 0 pwl(0 0 140u 0 140.002u {vdd} 160u {vdd} 160.002u 0)
vchop chop_drive 0 0

* the input moves while pd is high, so a bias that fails to restart leaves the pad behind
vsrc src 0 pwl(0 0.3 145u 0.3 145.01u 1.3)
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd pd src pad
tran 1n 200u 0 20n
wrdata startup.dat vdd pd src pad
.endc
.end
