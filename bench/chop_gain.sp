kansa-tap gain error in low-power mode with chop high, on the pad's mean over whole chopper periods
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param cload=10p
* the divider's flops need tight truncation control: with the default tolerances, steps of half a
* nanosecond or more let them toggle on the wrong clock edge. KLU takes a third off each step
.option trtol=1 reltol=1e-4 klu

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 0
vpd pd_drive 0 0

* each level starts from its operating point with chop low, so the pad sits on the node, and chop
* rises at 50 ns: the ring starts on the edge and runs at its settled rate within a few periods.
* turning the oscillator's bias leg on draws on the beta multiplier, so the pad's period mean drifts
* by up to 0.94 mV after 3 us, nearly alike at every level: the slope at 3 us is within 0.0003 % of
* the one at 10 us (schematic, tt and ss_cold, xcb_xa at three units of l=0.7), and each level
* stops at 3 us
vchop chop_drive 0 pwl(0 0 50n 0 52n {vdd})
vsrc src 0 0.2
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

* thirteen levels from 0.2 to 1.4 V, 0.1 V apart, one transient and one file each
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let level = 0
while level < 13
  let vin = 0.2 + 0.1*level
  alter vsrc dc = vin
  save vdd xdut.ch src pad
  tran 1n 3u 0 2n
  if level < 10
    set name = chop_gain_0{$&level}.dat
  else
    set name = chop_gain_{$&level}.dat
  end
  wrdata $name vdd xdut.ch src pad
  let level = level + 1
  destroy all
end
.endc
.end
