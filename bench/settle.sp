kansa-tap settling at the pad, 0.3 to 1.3 V steps and steps into the handover
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9
.param window={fast > 0.5 ? 3u : 30u}
.param edge=10n
.include bench/fixture/steps.spice
.end
