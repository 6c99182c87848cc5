kansa-tap mux powered-down leakage from the monitored nodes, vin loaded by the core, one operating point per pattern
.include cir/tap_control.spice
.include cir/tap_osc.spice
.include cir/tap_core.spice
.include bench/fixture/pins.spice
.param fast=1

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 {vdd}
vchop chop_drive 0 0

vnode0 src0 0 0.2
vnode1 src1 0 0.2
vnode2 src2 0 0.2
vnode3 src3 0 0.2
rsrc0 src0 in0 10k
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k

xcontrol sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb vdd 0 tap_control
xosc en osc_bias clk vdd 0 tap_osc
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd 0 tap_mux
xcore vin out out run boost ch chb osc_bias vdd 0 tap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let pattern = 0
while pattern < 16
  let bit0 = pattern - 2*floor(pattern/2)
  let bit1 = floor(pattern/2) - 2*floor(pattern/4)
  let bit2 = floor(pattern/4) - 2*floor(pattern/8)
  let bit3 = floor(pattern/8)
  alter vnode0 dc = 0.2 + 1.2*bit0
  alter vnode1 dc = 0.2 + 1.2*bit1
  alter vnode2 dc = 0.2 + 1.2*bit2
  alter vnode3 dc = 0.2 + 1.2*bit3
  op
  let i0 = vnode0#branch
  let i1 = vnode1#branch
  let i2 = vnode2#branch
  let i3 = vnode3#branch
  if pattern < 10
    set name = leak_0{$&pattern}.dat
  else
    set name = leak_{$&pattern}.dat
  end
  wrdata $name i0 i1 i2 i3
  let pattern = pattern + 1
  destroy all
end
.endc
.end
