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
+ xmux.pgate0 xmux.pgate1 xmux.pgate2 xmux.pgate3
tran 1p 85n
let half = 0.5*v(vdd)[0]

* each switch device's gate through half supply, channel k off then on again
meas tran noff0 when v(xmux.ngate0)=$&half fall=1
meas tran poff0 when v(xmux.pgate0)=$&half rise=1
meas tran non0 when v(xmux.ngate0)=$&half rise=1
meas tran pon0 when v(xmux.pgate0)=$&half fall=1
meas tran non1 when v(xmux.ngate1)=$&half rise=1
meas tran pon1 when v(xmux.pgate1)=$&half fall=1
meas tran noff1 when v(xmux.ngate1)=$&half fall=1
meas tran poff1 when v(xmux.pgate1)=$&half rise=1
meas tran non2 when v(xmux.ngate2)=$&half rise=1
meas tran pon2 when v(xmux.pgate2)=$&half fall=1
meas tran noff2 when v(xmux.ngate2)=$&half fall=1
meas tran poff2 when v(xmux.pgate2)=$&half rise=1
meas tran non3 when v(xmux.ngate3)=$&half rise=1
meas tran pon3 when v(xmux.pgate3)=$&half fall=1
meas tran noff3 when v(xmux.ngate3)=$&half fall=1
meas tran poff3 when v(xmux.pgate3)=$&half rise=1

* decoder edge to the nmos switch gate, turn-on and turn-off
meas tran rise1 trig v(on1) val=$&half rise=1 targ v(xmux.ngate1) val=$&half rise=1
meas tran rise2 trig v(on2) val=$&half rise=1 targ v(xmux.ngate2) val=$&half rise=1
meas tran rise3 trig v(on3) val=$&half rise=1 targ v(xmux.ngate3) val=$&half rise=1
meas tran rise0 trig v(on0) val=$&half rise=1 targ v(xmux.ngate0) val=$&half rise=1
meas tran fall0 trig v(on0) val=$&half fall=1 targ v(xmux.ngate0) val=$&half fall=1
meas tran fall1 trig v(on1) val=$&half fall=1 targ v(xmux.ngate1) val=$&half fall=1
meas tran fall2 trig v(on2) val=$&half fall=1 targ v(xmux.ngate2) val=$&half fall=1
meas tran fall3 trig v(on3) val=$&half fall=1 targ v(xmux.ngate3) val=$&half fall=1

* gap: the later device of the old channel off, the earlier device of the new one on
let gap01 = min(non1, pon1) - max(noff0, poff0)
let gap12 = min(non2, pon2) - max(noff1, poff1)
let gap23 = min(non3, pon3) - max(noff2, poff2)
let gap30 = min(non0, pon0) - max(noff3, poff3)
let gap_ns = 1e9*min(min(gap01, gap12), min(gap23, gap30))
let gap_max_ns = 1e9*max(max(gap01, gap12), max(gap23, gap30))
let t_on_ns = 1e9*min(min(rise0, rise1), min(rise2, rise3))
let t_off_ns = 1e9*max(max(fall0, fall1), max(fall2, fall3))
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "t_on_ns = $&t_on_ns"
echo "t_off_ns = $&t_off_ns"
.endc
.end
