kansa-tap settling of the drawn macro at the pad, the settle bench's fast-mode steps
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.include bench/fixture/steps.spice
.param fast=1 cload=10p vin=0.9
.param window=3u
.param edge=10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tstop = 9*v(window_node)
let tmax = v(window_node)/1000
save src pad
tran 1n $&tstop 0 $&tmax
wrdata settle.dat src pad
.endc
.end
