kansa-tap decoder, the chopper phases ch and chb from a 15 MHz clock, for their skew
* run by make divider-skew in build/divider_skew, which holds the models
.include models.spice
.include cir/tap_control.spice
.param vdd=1.8 fclk=15meg cphase=30f edge=100p

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* low-power mode, channel 0, chop rising at 100 ns
.include bench/fixture/pins.spice
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 0
vpd pd_drive 0 0
vchop chop_drive 0 pwl(0 0 100n 0 {100n+edge} {vdd})
xbuf_chop chop_drive 0 0 vddb vddb chop sky130_fd_sc_hd__buf_2

* clock
vclk clk_drive 0 pulse(0 {vdd} {0.5/fclk} {edge} {edge} {0.5/fclk-edge} {1/fclk})
xbuf_clk clk_drive 0 0 vddb vddb clk sky130_fd_sc_hd__buf_2

xdut sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb vdd 0 tap_control
cch ch 0 {cphase} $ the chopper drivers' inputs
cchb chb 0 {cphase} $ the chopper drivers' inputs

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd clk en ch chb
tran 2p 1.5u 0 5p
wrdata divider_skew.dat vdd clk en ch chb
.endc
.end
