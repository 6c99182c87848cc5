kansa-tap supply current in low-power mode with the chopper running, and the chopper's own share
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param vin=0.9 cload=10p low=1u chopped=5u
* the divider's flops need tight truncation control: with the default tolerances, steps of half a
* nanosecond or more let them toggle on the wrong clock edge
.option trtol=1 reltol=1e-4

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 0
vpd pd_drive 0 0

* chop low for the first window, high for the second. the first window starts from the operating
* point and is settled at once; the second is longer, since turning the oscillator's bias leg on
* draws on the beta multiplier, and the supply current takes about 3 us to settle after chop rises;
* the mean over the second half, 2.5 to 5 us after it, reads about 0.2 uA over the settled value
vchop chop_drive 0 pwl(0 0 {low} 0 {low+2n} {vdd})
vsrc src 0 {vin}
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}
vend end_node 0 {low+chopped}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tstop = v(end_node)
save vdd chop vdd#branch
tran 1n $&tstop 0 2n
let idd = -vdd#branch
wrdata chop_supply.dat vdd chop idd
.endc
.end
