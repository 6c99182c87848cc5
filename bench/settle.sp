kansa-tap settling at the pad, 0.3 to 1.3 V steps and steps into the handover
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.include bench/fixture/steps.spice
.param fast=1 cload=10p vin=0.9
.param window={fast > 0.5 ? 3u : 30u}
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
