kansa-tap chopped offset, input current and ripple in low-power mode, ch and chb at a fixed rate
.include cir/tap_analog.spice
.param vin=0.9 cload=10p f_ch=7.5meg
.param period={1/f_ch} start=100n edge=1n

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* channel 0 in low-power mode, pins through kit buffers
vhigh high_drive 0 {vdd}
vlow low_drive 0 0
xbuf_run high_drive 0 0 vddb vddb run sky130_fd_sc_hd__buf_2
xbuf_boost low_drive 0 0 vddb vddb boost sky130_fd_sc_hd__buf_2
xbuf_on0 high_drive 0 0 vddb vddb on0 sky130_fd_sc_hd__buf_2
xbuf_on1 low_drive 0 0 vddb vddb on1 sky130_fd_sc_hd__buf_2
xbuf_on2 low_drive 0 0 vddb vddb on2 sky130_fd_sc_hd__buf_2
xbuf_on3 low_drive 0 0 vddb vddb on3 sky130_fd_sc_hd__buf_2

* phases in the straight position at the operating point, chopping from start
vch ch_drive 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vchb chb_drive 0 pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
xbuf_ch ch_drive 0 0 vddb vddb ch sky130_fd_sc_hd__buf_2
xbuf_chb chb_drive 0 0 vddb vddb chb sky130_fd_sc_hd__buf_2

vsrc src 0 {vin}
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

* the oscillator leg returned to vdd, since its ring is not part of this run
xanalog in0 in1 in2 in3 on0 on1 on2 on3 run boost ch chb vdd pad vdd 0 tap_analog
cpad pad 0 {cload}
vperiod period_node 0 {period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tmax = v(period_node)/100
save vdd ch src in0 pad
tran 0.1n 3u 0 $&tmax
wrdata chop_offset.dat vdd ch src in0 pad
.endc
.end
