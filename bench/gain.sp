kansa-tap gain error, slow ramp of the selected node from 0.15 to 1.45 V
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

* 0.1 V/ms keeps the pad within 0.1 mV of its dc value, a lag that is the same all along the
* ramp, so the slope is the dc one. a dc sweep takes thirty times longer, because each of its
* points falls back to gmin stepping in signoff's hspice compatibility mode.
vsrc src 0 pwl(0 0.15 0.5m 0.15 13.5m 1.45)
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
save src pad
tran 10u 13.5m 0 10u
wrdata gain.dat src pad
.endc
.end
