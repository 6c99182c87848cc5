kansa-tap chopper clock: tap_osc on the core's oscillator bias leg, started by chop through the decoder
.include cir/tap_control.spice
.include cir/tap_core.spice
.include cir/tap_osc.spice
.include bench/fixture/pins.spice
* switching the leg on kicks vbm_n in tap_bias, and the frequency takes about 3 us at ss_cold to come
* within 1 % of its settled value, so the figures come from 15 periods after tsettle
.param ten=300n tsettle=3u toff=5.1u tstop=5.4u
* the divider's flops need tight truncation control: with the default tolerances, steps of half a
* nanosecond or more let them toggle on the wrong clock edge
.option trtol=1 reltol=1e-4

* decoder and core in unity gain at 0.9 V in low-power mode, chop rising at ten
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 0
vpd pd_drive 0 0
vchop chop_drive 0 pwl(0 0 {ten} 0 {ten+2n} {vdd} {toff} {vdd} {toff+2n} 0)
vsrc src 0 0.9
rsrc src vinp 10k
xcontrol sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb vdd 0 tap_control
xcore vinp out out run boost ch chb osc_bias vdd 0 tap_core
cout out 0 10p

* oscillator on its own supply, so i_osc counts it and the bias leg current it passes
vosc vddo 0 {vdd}
xosc en osc_bias clk vddo 0 tap_osc

* times for the control block
vten ten_node 0 {ten}
vtsettle tsettle_node 0 {tsettle}
vtoff toff_node 0 {toff}
vtstop tstop_node 0 {tstop}

.control
set num_threads=1
save en clk ch vddo vosc#branch ten_node tsettle_node toff_node tstop_node
op
let tstop = v(tstop_node)
tran 50p $&tstop 0 2n
let ten = v(ten_node)[0]
let toff = v(toff_node)[0]
let tend = v(tstop_node)[0]
let vsup = v(vddo)[0]
let half = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let iosc = -i(vosc)
* start-up, from en to the first clk edge
meas tran t_en when v(en)=$&half rise=1
meas tran t_first when v(clk)=$&half cross=1
* 15 periods from 0.5 us after en
let tw0 = ten + 500n
meas tran t_e0 when v(clk)=$&half rise=1 td=$&tw0
meas tran t_e1 when v(clk)=$&half rise=16 td=$&tw0
* 15 periods from tsettle after en
let tw1 = ten + v(tsettle_node)[0]
meas tran t_a when v(clk)=$&half rise=1 td=$&tw1
meas tran t_b when v(clk)=$&half rise=16 td=$&tw1
* the divided phase itself, over 7 of its periods
meas tran t_c when v(ch)=$&half rise=1 td=$&tw1
meas tran t_d when v(ch)=$&half rise=8 td=$&tw1
meas tran t_r10 when v(clk)=$&lo rise=2 td=$&tw1
meas tran t_r90 when v(clk)=$&hi rise=2 td=$&tw1
meas tran t_f90 when v(clk)=$&hi fall=2 td=$&tw1
meas tran t_h when v(clk)=$&half fall=1 td=$&t_a
meas tran t_f10 when v(clk)=$&lo fall=2 td=$&tw1
meas tran i_run avg iosc from=$&t_a to=$&t_b
meas tran clk_min min v(clk) from=$&t_a to=$&t_b
meas tran clk_max max v(clk) from=$&t_a to=$&t_b
* stopped, before en rises and after it falls
let tb0 = ten - 100n
let tb1 = ten - 10n
let ta0 = toff + 150n
let ta1 = tend - 2n
meas tran i_before avg iosc from=$&tb0 to=$&tb1
meas tran i_after avg iosc from=$&ta0 to=$&ta1
meas tran clk_rest_before find v(clk) at=$&tb1
meas tran clk_rest_after find v(clk) at=$&ta1
let f_clk_mhz = 1e-6*15/(t_b - t_a)
let f_ch_mhz = 1e-6*7/(t_d - t_c)
let f_ch_early_mhz = 1e-6*15/(t_e1 - t_e0)/2
let t_start_ns = 1e9*(t_first - t_en)
let duty_pct = 100*(t_h - t_a)*f_clk_mhz*1e6
let i_osc_ua = 1e6*i_run
let i_off_na = 1e9*max(abs(i_before), abs(i_after))
let t_rise_ns = 1e9*(t_r90 - t_r10)
let t_fall_ns = 1e9*(t_f10 - t_f90)
let t_en_ns = 1e9*t_en
let t_first_ns = 1e9*t_first
let t_a_ns = 1e9*t_a
let t_b_ns = 1e9*t_b
let clk_min_v = clk_min
let clk_max_v = clk_max
let clk_rest_v = max(abs(clk_rest_before), abs(clk_rest_after))
echo "t_en_ns = $&t_en_ns"
echo "t_first_ns = $&t_first_ns"
echo "t_a_ns = $&t_a_ns"
echo "t_b_ns = $&t_b_ns"
let t_c_ns = 1e9*t_c
let t_d_ns = 1e9*t_d
echo "t_c_ns = $&t_c_ns"
echo "t_d_ns = $&t_d_ns"
echo "f_clk_mhz = $&f_clk_mhz"
echo "f_ch_mhz = $&f_ch_mhz"
echo "f_ch_early_mhz = $&f_ch_early_mhz"
echo "t_start_ns = $&t_start_ns"
echo "duty_pct = $&duty_pct"
echo "i_osc_ua = $&i_osc_ua"
echo "i_off_na = $&i_off_na"
echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "clk_min_v = $&clk_min_v"
echo "clk_max_v = $&clk_max_v"
echo "clk_rest_v = $&clk_rest_v"
.endc
.end
