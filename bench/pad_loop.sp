kansa-tap loop gain at out over vinn with the drawn pad cell between out and cload, 34 input levels from 0.2 to 1.4 V
.include cir/tap_control.spice
.include cir/tap_osc.spice
.include cir/tap_analog.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9
.include bench/fixture/loop.spice
.end
