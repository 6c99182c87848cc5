kansa-tap drawn core in unity gain, loop gain at out over vinn from 0.2 to 1.4 V
.include cir/tap_core.spice
.include cir/tap_pad.spice
.param fast=1 cload=10p vin=0.9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vrun run_drive 0 {vdd}
vboost boost_drive 0 {fast*vdd}
xbuf_run run_drive 0 0 vddb vddb run sky130_fd_sc_hd__buf_2
xbuf_boost boost_drive 0 0 vddb vddb boost sky130_fd_sc_hd__buf_2

* choppers at rest in the straight position, the oscillator leg returned to vdd
vch ch_drive 0 0
vchb chb_drive 0 {vdd}
xbuf_ch ch_drive 0 0 vddb vddb ch sky130_fd_sc_hd__buf_2
xbuf_chb chb_drive 0 0 vddb vddb chb sky130_fd_sc_hd__buf_2

vsrc src 0 {vin}
rsrc src vin 10k

xcore vin vinn out run boost ch chb vdd vdd 0 tap_core
xpad out pad vdd 0 tap_pad
cpad pad 0 {cload}

* the loop opens at vinn: dc through lbreak, ac from vinject
lbreak out vinn 1g
cbreak vinn inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let index = 0
let level = 0.2
while index < 49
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
  let level = level + 0.025
  destroy all
end
.endc
.end
