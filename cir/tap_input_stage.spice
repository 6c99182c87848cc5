.subckt tap_input_stage vinp vinn drive vbp vbp_tail vbp_cas vref vbn_cas run vdd vss

* ad, as, pd and ps of multi-finger devices follow the kit convention for nf

* tail and current switch
xtail tailp vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ eight xd_tail units, Vdsat below 0.1 V at 32 uA
xsteer steer vref tailp tailp sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=40 ad=87 as=91.35 pd=611.6 ps=642.18 $ two pair devices, half the tail crosses at vref
xnt_d steer steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 tail mirror, Vdsat 0.12 V at 32 uA
xnt_m tailn steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:1 tail mirror

* pmos pair, well on the common source
xpp_p fbot_b vinp tailp tailp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ gm/ID 18 at 16 uA, 23 at 2 uA
xpp_n fbot_a vinn tailp tailp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38 $ gm/ID 18 at 16 uA, 23 at 2 uA

* nmos pair
xnp_p ftop_b vinp tailn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at 16 uA, four times the area of l=1 for the offset step at the handover
xnp_n ftop_a vinn tailn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at 16 uA, four times the area of l=1 for the offset step at the handover

* folding sources
xfs_a ftop_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48 $ ten xd_fold units, long for matching at 5 uA
xfs_b ftop_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48 $ ten xd_fold units, long for matching at 5 uA

* cascodes
xpc_a x1 vbp_cas ftop_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ Vdsat below 0.15 V at 40 uA, L for output resistance
xpc_b drive vbp_cas ftop_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ Vdsat below 0.15 V at 40 uA, L for output resistance
xnc_a x1 vbn_cas fbot_a vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ Vdsat below 0.15 V at 40 uA, L for output resistance
xnc_b drive vbn_cas fbot_b vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ Vdsat below 0.15 V at 40 uA, L for output resistance

* summing mirror
xmir_a fbot_a x1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ long for matching at 3 to 7 uA, wide for 0.2 V at 56 uA
xmir_b fbot_b x1 vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ long for matching at 3 to 7 uA, wide for 0.2 V at 56 uA

* power-down
xoff_drive drive run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the output device off

.ends tap_input_stage
