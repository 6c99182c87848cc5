.subckt tap_input_stage vinp vinn drive vbp vbp_tail vbp_cas vref vbn_cas ch chb run vdd vss

* ad, as, pd and ps of multi-finger devices follow the kit convention for nf

* tail and current switch
xtail tailp vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ eight xd_tail units, Vdsat below 0.1 V at 32 uA
xsteer steer vref tailp tailp sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=48 ad=87 as=90.625 pd=613.92 ps=639.5 $ two pair devices, half the tail crosses at vref
xnt_d steer steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 tail mirror, Vdsat 0.12 V at 32 uA
xnt_m tailn steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 tail mirror

* pmos pair, well on the common source
xpp_p fbot_b vinp tailp tailp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=24 ad=43.5 as=47.125 pd=306.96 ps=332.54 $ gm/ID 18 at 16 uA, 23 at 2 uA
xpp_n fbot_a vinn tailp tailp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=24 ad=43.5 as=47.125 pd=306.96 ps=332.54 $ gm/ID 18 at 16 uA, 23 at 2 uA

* nmos pair
xnp_p ftop_b vinp tailn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at 16 uA, four times the area of l=1 for the offset step at the handover
xnp_n ftop_a vinn tailn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at 16 uA, four times the area of l=1 for the offset step at the handover

* folding sources
xfs_a ftop_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ten xd_fold units, long for matching at 5 uA
xfs_b ftop_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ten xd_fold units, long for matching at 5 uA

* cascodes
xpc_a x1 vbp_cas ftop_a vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Vdsat 0.14 V at ff_hot in fast mode, inside the room that drive leaves
xpc_b drive vbp_cas ftop_b vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Vdsat 0.14 V at ff_hot in fast mode, inside the room that drive leaves
xnc_a x1 vbn_cas fbot_a vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ long for output resistance, drive sits well above its edge
xnc_b drive vbn_cas fbot_b vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ long for output resistance, drive sits well above its edge

* summing mirror
xmir_a fbot_a x1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ low Vdsat, so the pmos pair keeps its room at 0.2 V; area for matching
xmir_b fbot_b x1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ low Vdsat, so the pmos pair keeps its room at 0.2 V; area for matching

* power-down
xoff_drive drive run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the output device off

.ends tap_input_stage
