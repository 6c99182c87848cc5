kansa-tap headroom of the signal path at one input level and mode
.include cir/tap_top.spice
.include bench/fixture/pins.spice
.param fast=1 cload=10p vin=0.9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 {fast*vdd}
vpd pd_drive 0 0
vchop chop_drive 0 0

vsrc src 0 {vin}
rsrc src in0 10k
vidle idle 0 0.9
ridle1 idle in1 10k
ridle2 idle in2 10k
ridle3 idle in3 10k

xdut vdd 0 in0 in1 in2 in3 sel0 sel1 fast pd chop pad tap_top
cpad pad 0 {cload}

.control
set num_threads=1
op

* vds - vdsat of each device, as magnitudes so that both types read positive in saturation
let xtail = abs(@m.xdut.xanalog.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xtail.msky130_fd_pr__pfet_01v8[vdsat])
echo "xtail = $&xtail"
let xsteer = abs(@m.xdut.xanalog.xcore.xinput.xsteer.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xsteer.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xsteer = $&xsteer"
let xnt_d = abs(@m.xdut.xanalog.xcore.xinput.xnt_d.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xnt_d.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnt_d = $&xnt_d"
let xnt_m = abs(@m.xdut.xanalog.xcore.xinput.xnt_m.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xnt_m.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnt_m = $&xnt_m"
let xpp_p = abs(@m.xdut.xanalog.xcore.xinput.xpp_p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xpp_p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpp_p = $&xpp_p"
let xpp_n = abs(@m.xdut.xanalog.xcore.xinput.xpp_n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xpp_n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpp_n = $&xpp_n"
let xnp_p = abs(@m.xdut.xanalog.xcore.xinput.xnp_p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xnp_p.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "xnp_p = $&xnp_p"
let xnp_n = abs(@m.xdut.xanalog.xcore.xinput.xnp_n.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xnp_n.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "xnp_n = $&xnp_n"
let xfs_a = abs(@m.xdut.xanalog.xcore.xinput.xfs_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xfs_a.msky130_fd_pr__pfet_01v8[vdsat])
echo "xfs_a = $&xfs_a"
let xfs_b = abs(@m.xdut.xanalog.xcore.xinput.xfs_b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xfs_b.msky130_fd_pr__pfet_01v8[vdsat])
echo "xfs_b = $&xfs_b"
let xpc_a = abs(@m.xdut.xanalog.xcore.xinput.xpc_a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xpc_a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpc_a = $&xpc_a"
let xpc_b = abs(@m.xdut.xanalog.xcore.xinput.xpc_b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xpc_b.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xpc_b = $&xpc_b"
let xnc_a = abs(@m.xdut.xanalog.xcore.xinput.xnc_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xnc_a.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnc_a = $&xnc_a"
let xnc_b = abs(@m.xdut.xanalog.xcore.xinput.xnc_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xnc_b.msky130_fd_pr__nfet_01v8[vdsat])
echo "xnc_b = $&xnc_b"
let xmir_a = abs(@m.xdut.xanalog.xcore.xinput.xmir_a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xmir_a.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmir_a = $&xmir_a"
let xmir_b = abs(@m.xdut.xanalog.xcore.xinput.xmir_b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xinput.xmir_b.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmir_b = $&xmir_b"
let xdrv = abs(@m.xdut.xanalog.xcore.xoutput.xdrv.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xanalog.xcore.xoutput.xdrv.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xdrv = $&xdrv"
let xsink = abs(@m.xdut.xanalog.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xanalog.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vdsat])
echo "xsink = $&xsink"

* drop across each straight chopper switch and its replica in the bias leg, in mV
let xct_sa = 1000*(v(xdut.xanalog.xcore.xinput.ftop_a) - v(xdut.xanalog.xcore.xinput.pcas_a))
echo "xct_sa = $&xct_sa"
let xct_sb = 1000*(v(xdut.xanalog.xcore.xinput.ftop_b) - v(xdut.xanalog.xcore.xinput.pcas_b))
echo "xct_sb = $&xct_sb"
let xd_pcas_switch = 1000*(v(vdd) - v(xdut.xanalog.xcore.xbias.pcas_switch))
echo "xd_pcas_switch = $&xd_pcas_switch"
let xcb_sa = 1000*(v(xdut.xanalog.xcore.xinput.ncas_a) - v(xdut.xanalog.xcore.xinput.fbot_a))
echo "xcb_sa = $&xcb_sa"
let xcb_sb = 1000*(v(xdut.xanalog.xcore.xinput.ncas_b) - v(xdut.xanalog.xcore.xinput.fbot_b))
echo "xcb_sb = $&xcb_sb"
let xd_ncas_switch = 1000*v(xdut.xanalog.xcore.xbias.ncas_switch)
echo "xd_ncas_switch = $&xd_ncas_switch"

* drive and its window
* the floor is 0.9 V in low-power mode, where xcc2_sw conducts from drive, and xnc_b's edge in fast mode
let drive = v(xdut.xanalog.xcore.drive)
let fbot_b = v(xdut.xanalog.xcore.xinput.fbot_b)
let low_power = v(fast_drive) lt 0.5*v(vdd)
let cascode_floor = fbot_b + abs(@m.xdut.xanalog.xcore.xinput.xnc_b.msky130_fd_pr__nfet_01v8[vdsat]) + 0.1
let drive_min = low_power * 0.9 + (1 - low_power) * cascode_floor
let drive_max = v(xdut.xanalog.xcore.xinput.ftop_b) - abs(@m.xdut.xanalog.xcore.xinput.xpc_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]) - 0.05
echo "drive = $&drive"
echo "fbot_b = $&fbot_b"
echo "drive_min = $&drive_min"
echo "drive_max = $&drive_max"
.endc
.end
