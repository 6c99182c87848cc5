kansa-tap mux break-before-make, switch gate delays after each channel change
.include cir/tap_mux.spice
.include bench/fixture/pins.spice
.param edge=100p

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vsel0 sel0_drive 0 0
vsel1 sel1_drive 0 0
vfast fast_drive 0 0
vpd pd_drive 0 0
vchop chop_drive 0 0

* decoder outputs through buf_2 cells, channel 0 then 1, 2, 3 and back to 0, 20 ns apart
von0 on0_drive 0 pwl(0 {vdd} 5n {vdd} {5n+edge} 0 65n 0 {65n+edge} {vdd})
von1 on1_drive 0 pwl(0 0 5n 0 {5n+edge} {vdd} 25n {vdd} {25n+edge} 0)
von2 on2_drive 0 pwl(0 0 25n 0 {25n+edge} {vdd} 45n {vdd} {45n+edge} 0)
von3 on3_drive 0 pwl(0 0 45n 0 {45n+edge} {vdd} 65n {vdd} {65n+edge} 0)
xbuf_on0 on0_drive 0 0 vddb vddb on0 sky130_fd_sc_hd__buf_2
xbuf_on1 on1_drive 0 0 vddb vddb on1 sky130_fd_sc_hd__buf_2
xbuf_on2 on2_drive 0 0 vddb vddb on2 sky130_fd_sc_hd__buf_2
xbuf_on3 on3_drive 0 0 vddb vddb on3 sky130_fd_sc_hd__buf_2

vnode0 src0 0 0.3
vnode1 src1 0 0.7
vnode2 src2 0 1.0
vnode3 src3 0 1.3
rsrc0 src0 in0 10k
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k

xmux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd 0 tap_mux
* buffer input
cin vin 0 1p

.control
set num_threads=1
save vdd on0 on1 on2 on3 xmux.ngate0 xmux.ngate1 xmux.ngate2 xmux.ngate3
tran 1p 85n
let half = 0.5*v(vdd)[0]

* turn-on, decoder output rising to the nmos switch gate rising
meas tran rise0 trig v(on0) val=$&half rise=1 targ v(xmux.ngate0) val=$&half rise=1
meas tran rise1 trig v(on1) val=$&half rise=1 targ v(xmux.ngate1) val=$&half rise=1
meas tran rise2 trig v(on2) val=$&half rise=1 targ v(xmux.ngate2) val=$&half rise=1
meas tran rise3 trig v(on3) val=$&half rise=1 targ v(xmux.ngate3) val=$&half rise=1

* turn-off
meas tran fall0 trig v(on0) val=$&half fall=1 targ v(xmux.ngate0) val=$&half fall=1
meas tran fall1 trig v(on1) val=$&half fall=1 targ v(xmux.ngate1) val=$&half fall=1
meas tran fall2 trig v(on2) val=$&half fall=1 targ v(xmux.ngate2) val=$&half fall=1
meas tran fall3 trig v(on3) val=$&half fall=1 targ v(xmux.ngate3) val=$&half fall=1

* gap between the old switch opening and the new one closing
meas tran gap01 trig v(xmux.ngate0) val=$&half fall=1 targ v(xmux.ngate1) val=$&half rise=1
meas tran gap12 trig v(xmux.ngate1) val=$&half fall=1 targ v(xmux.ngate2) val=$&half rise=1
meas tran gap23 trig v(xmux.ngate2) val=$&half fall=1 targ v(xmux.ngate3) val=$&half rise=1
meas tran gap30 trig v(xmux.ngate3) val=$&half fall=1 targ v(xmux.ngate0) val=$&half rise=1

let t_on_ns = 1e9*min(min(rise0, rise1), min(rise2, rise3))
let t_on_max_ns = 1e9*max(max(rise0, rise1), max(rise2, rise3))
let t_off_ns = 1e9*max(max(fall0, fall1), max(fall2, fall3))
let gap_ns = 1e9*min(min(gap01, gap12), min(gap23, gap30))
echo "t_on_ns = $&t_on_ns"
echo "t_on_max_ns = $&t_on_max_ns"
echo "t_off_ns = $&t_off_ns"
echo "gap_ns = $&gap_ns"
.endc
.end
