kansa-tap loop gain at out over vinn, 34 input levels from 0.2 to 1.4 V
.include cir/tap_control.spice
.include cir/tap_mux.spice
.include cir/tap_core.spice
.include cir/tap_pad.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 0

vsrc src 0 {vin}
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xcontrol sel0 sel1 fast pd on0 on1 on2 on3 run boost vdd 0 tap_control
xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd 0 tap_mux
xcore vin vinn out run boost vdd 0 tap_core
xpad out pad vdd 0 tap_pad
cpad pad 0 {cload}

* wire estimates as in tap_top
cw_vin vin 0 25f
cw_out out 0 40f
cw_run run 0 10f
cw_boost boost 0 10f

* the loop opens at vinn: dc through lbreak, ac from vinject
lbreak out vinn 1g
cbreak vinn inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 100 mV steps below the handover, 25 mV steps from 0.7 V up through it at every corner
let levels = vector(34)
compose levels values 0.2 0.3 0.4 0.5 0.6 0.7 0.725 0.75 0.775 0.8 0.825 0.85 0.875 0.9 0.925 0.95 0.975 1 1.025 1.05 1.075 1.1 1.125 1.15 1.175 1.2 1.225 1.25 1.275 1.3 1.325 1.35 1.375 1.4
let index = 0
while index < 34
  let level = levels[index]
  alter vsrc dc = level
  save out vinn
  * the sweep starts below the dominant pole, where the loop gain is read
  ac dec 20 0.1 1g
  let loop = -v(out)/v(vinn)
  let tdb = db(loop)
  let tph = 180/pi*cph(loop)
  if index < 10
    set name = loop_0{$&index}.dat
  else
    set name = loop_{$&index}.dat
  end
  wrdata $name tdb tph
  let index = index + 1
  destroy all
end
.endc
.end
