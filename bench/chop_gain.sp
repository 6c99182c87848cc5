kansa-tap gain error in low-power mode with chop high: one level of the sweep, the pad's mean over whole chopper periods
.include cir/tap_top.spice
.include bench/fixture/pins.spice
* measure.chop_gain runs this deck once for each level from 0.2 to 1.4 V, 0.1 V apart, with vin
* set on this line
.param cload=10p vin=0.8
* the divider's flops need tight truncation control: with the default tolerances, steps of half a
* nanosecond or more let them toggle on the wrong clock edge. KLU takes a third off each step
.option trtol=1 reltol=1e-4 klu

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 0
vpd pd_drive 0 0

* chop is high at the operating point too, so the oscillator's bias leg already draws on the beta
* multiplier there and the bias starts settled. the ring's first node and the divider's two slave
* latches are held for the operating point alone: the ring would sit at its balanced state and
* the latches could take either state, and the chopper starts in its straight position (ch low,
* chb high), where chop rising leaves it. the ring runs from the first step
vchop chop_drive 0 {vdd}
.ic v(xdut.xosc.s1)=0 v(xdut.xcontrol.x10.a_1429_21#)={vdd} v(xdut.xcontrol.x11.a_1429_21#)=0

vsrc src 0 {vin}
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

* the pad's period mean moves from the straight phase's offset to the chopped one as the loop
* settles in low-power mode, slowest at ss_cold: run to 8 us there, 0.8 and 1.2 V had 0.23 and
* 0.15 mV left to go at 2 us, and over the 13 levels the slope at 2 us is that at 3 us within
* 0.0001 %, since the rest of the settling is nearly the same at every level. the last six periods
* end at 2 us
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xdut.ch xdut.chb src pad
tran 1n 2u 0 2n
wrdata chop_gain.dat vdd xdut.ch xdut.chb src pad
.endc
.end
