kansa-tap settling of the drawn macro at the pad, the settle bench's fast-mode steps
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9
.param window=3u
.param edge=10n
.include bench/fixture/steps.spice
.end
