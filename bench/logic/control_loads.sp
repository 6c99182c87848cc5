kansa-tap control nets of the drawn macro, the charge that each takes for a full swing
* run by make control-loads in build/control_loads, which holds the models, after the extraction
.include models.spice
.include build/extracted/tap_analog.spice
.param vdd=1.8 edge=100p cload=10p

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* the macro in use, low-power mode
vnode0 src0 0 0.3
vnode1 src1 0 0.7
vnode2 src2 0 1.0
vnode3 src3 0 1.3
rsrc0 src0 in0 10k
rsrc1 src1 in1 10k
rsrc2 src2 in2 10k
rsrc3 src3 in3 10k
xmacro in0 in1 in2 in3 on0 on1 on2 on3 run boost ch chb osc_bias pad vdd 0 tap_analog
vosc osc_bias vdd 0 $ the oscillator's bias leg, sunk into the supply
cpad pad 0 {cload} $ the least pad load of the specification

* control nets, one moving at a time while the others hold their levels, each through a 0 V
* source that reads the current into it
von0 on0_drive 0 pwl(0 0 1u 0 {1u+edge} {vdd} 2u {vdd} {2u+edge} 0)
von1 on1_drive 0 pwl(0 0 3u 0 {3u+edge} {vdd} 4u {vdd} {4u+edge} 0)
von2 on2_drive 0 pwl(0 0 5u 0 {5u+edge} {vdd} 6u {vdd} {6u+edge} 0)
von3 on3_drive 0 pwl(0 0 7u 0 {7u+edge} {vdd} 8u {vdd} {8u+edge} 0)
vboost boost_drive 0 pwl(0 0 9u 0 {9u+edge} {vdd} 10u {vdd} {10u+edge} 0)
vrun run_drive 0 pwl(0 {vdd} 11u {vdd} {11u+edge} 0 12u 0 {12u+edge} {vdd})
* the chopper phases, each in turn out of its straight position and back (ch low, chb high)
vch ch_drive 0 pwl(0 0 13u 0 {13u+edge} {vdd} 14u {vdd} {14u+edge} 0)
vchb chb_drive 0 pwl(0 {vdd} 15u {vdd} {15u+edge} 0 16u 0 {16u+edge} {vdd})
xbuf_on0 on0_drive 0 0 vddb vddb on0_buf sky130_fd_sc_hd__buf_2
xbuf_on1 on1_drive 0 0 vddb vddb on1_buf sky130_fd_sc_hd__buf_2
xbuf_on2 on2_drive 0 0 vddb vddb on2_buf sky130_fd_sc_hd__buf_2
xbuf_on3 on3_drive 0 0 vddb vddb on3_buf sky130_fd_sc_hd__buf_2
xbuf_boost boost_drive 0 0 vddb vddb boost_buf sky130_fd_sc_hd__buf_2
xbuf_run run_drive 0 0 vddb vddb run_buf sky130_fd_sc_hd__buf_2
xbuf_ch ch_drive 0 0 vddb vddb ch_buf sky130_fd_sc_hd__buf_2
xbuf_chb chb_drive 0 0 vddb vddb chb_buf sky130_fd_sc_hd__buf_2
vi_on0 on0_buf on0 0
vi_on1 on1_buf on1 0
vi_on2 on2_buf on2 0
vi_on3 on3_buf on3 0
vi_boost boost_buf boost 0
vi_run run_buf run 0
vi_ch ch_buf ch 0
vi_chb chb_buf chb 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd on0 on1 on2 on3 boost run ch chb vi_on0#branch vi_on1#branch vi_on2#branch vi_on3#branch vi_boost#branch
+ vi_run#branch vi_ch#branch vi_chb#branch
tran 10p 17u 0 2n
let i_on0 = vi_on0#branch
let i_on1 = vi_on1#branch
let i_on2 = vi_on2#branch
let i_on3 = vi_on3#branch
let i_boost = vi_boost#branch
let i_run = vi_run#branch
let i_ch = vi_ch#branch
let i_chb = vi_chb#branch
wrdata control_loads.dat vdd on0 i_on0 on1 i_on1 on2 i_on2 on3 i_on3 boost i_boost run i_run ch i_ch chb i_chb
.endc
.end
