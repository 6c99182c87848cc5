kansa-tap noise contributions at 10 kHz, one input level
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

* the source resistor is noiseless, so the figure is the ip's own
vsrc src 0 dc {vin} ac 1
rsrc src in0 10k noisy=0
vidle idle 0 0.9
ridle1 idle in1 10k noisy=0
ridle2 idle in2 10k noisy=0
ridle3 idle in3 10k noisy=0

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* a summary at every point keeps each generator's density in the plot
noise v(pad) vsrc lin 1 10k 10k 1
setplot noise1
wrdata noise_parts.dat all
.endc
.end
