kansa-tap headroom of the signal path at one input level and mode
.include cir/tap_core.spice
.include cir/tap_pad.spice
.param fast=1 cload=10p vin=0.9

* the core alone in unity gain: the mux and the decoder set no level that the core sees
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

xcore vin out out run boost ch chb vdd vdd 0 tap_core
xpad out pad vdd 0 tap_pad
cpad pad 0 {cload}

.control
set num_threads=1
op

* vds - vdsat of each device, as magnitudes so that both types read positive in saturation
let xtail = abs(@m.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8[vdsat])
echo "xtail = $&xtail"
let xsteer = abs(@m.xcore.xinput.xsteer.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xsteer.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xsteer = $&xsteer"
let xnt_d = abs(@m.xcore.xinput.xnt_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinput.xnt_d.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnt_d = $&xnt_d"
let xnt_m = abs(@m.xcore.xinput.xnt_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinput.xnt_m.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnt_m = $&xnt_m"
let xpp_p = abs(@m.xcore.xinput.xpp_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xpp_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpp_p = $&xpp_p"
let xpp_n = abs(@m.xcore.xinput.xpp_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xpp_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpp_n = $&xpp_n"
let xnp_p = abs(@m.xcore.xinput.xnp_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xnp_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "xnp_p = $&xnp_p"
let xnp_n = abs(@m.xcore.xinput.xnp_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xnp_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "xnp_n = $&xnp_n"
let xfs_a = abs(@m.xcore.xinput.xfs_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xinput.xfs_a.msky130_fd_pr__pfet_01v8[vdsat])
echo "xfs_a = $&xfs_a"
let xfs_b = abs(@m.xcore.xinput.xfs_b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcore.xinput.xfs_b.msky130_fd_pr__pfet_01v8[vdsat])
echo "xfs_b = $&xfs_b"
let xpc_a = abs(@m.xcore.xinput.xpc_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xpc_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpc_a = $&xpc_a"
let xpc_b = abs(@m.xcore.xinput.xpc_b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xinput.xpc_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpc_b = $&xpc_b"
let xnc_a = abs(@m.xcore.xinput.xnc_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinput.xnc_a.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnc_a = $&xnc_a"
let xnc_b = abs(@m.xcore.xinput.xnc_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinput.xnc_b.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnc_b = $&xnc_b"
let xmir_a = abs(@m.xcore.xinput.xmir_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinput.xmir_a.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmir_a = $&xmir_a"
let xmir_b = abs(@m.xcore.xinput.xmir_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xinput.xmir_b.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmir_b = $&xmir_b"
let xdrv = abs(@m.xcore.xoutput.xdrv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcore.xoutput.xdrv.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xdrv = $&xdrv"
let xsink = abs(@m.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "xsink = $&xsink"

* drop across each straight chopper switch and its replica in the bias leg, in mV
let xct_sa = 1000*(v(xcore.xinput.ftop_a) - v(xcore.xinput.pcas_a))
echo "xct_sa = $&xct_sa"
let xct_sb = 1000*(v(xcore.xinput.ftop_b) - v(xcore.xinput.pcas_b))
echo "xct_sb = $&xct_sb"
let xd_pcas_switch = 1000*(v(vdd) - v(xcore.xbias.pcas_switch))
echo "xd_pcas_switch = $&xd_pcas_switch"
let xcb_sa = 1000*(v(xcore.xinput.ncas_a) - v(xcore.xinput.fbot_a))
echo "xcb_sa = $&xcb_sa"
let xcb_sb = 1000*(v(xcore.xinput.ncas_b) - v(xcore.xinput.fbot_b))
echo "xcb_sb = $&xcb_sb"
let xd_ncas_switch = 1000*v(xcore.xbias.ncas_switch)
echo "xd_ncas_switch = $&xd_ncas_switch"

* drive and its window
* the floor is 0.9 V in low-power mode, where xcc2_sw conducts from drive, and xnc_b's edge in fast mode
let drive = v(xcore.drive)
let fbot_b = v(xcore.xinput.fbot_b)
let low_power = v(boost_drive) lt 0.5*v(vdd)
let cascode_floor = fbot_b + abs(@m.xcore.xinput.xnc_b.msky130_fd_pr__nfet_01v8[vdsat]) + 0.1
let drive_min = low_power * 0.9 + (1 - low_power) * cascode_floor
let drive_max = v(xcore.xinput.ftop_b) - abs(@m.xcore.xinput.xpc_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05
echo "drive = $&drive"
echo "fbot_b = $&fbot_b"
echo "drive_min = $&drive_min"
echo "drive_max = $&drive_max"
.endc
.end
