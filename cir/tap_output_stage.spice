.subckt tap_output_stage drive out vbn boost vdd vss

* ad, as, pd and ps of multi-finger devices follow the kit convention for nf

* common-source stage
xdrv out drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ gm 1.0 mS at 112 uA, L for gain
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=84 l=1 nf=28 ad=12.18 as=13.05 pd=92.12 ps=98.7 $ 28 xd_sink units, Vdsat about 0.1 V at 112 uA

* miller compensation, both modes
xrz1 drive zero1 vss sky130_fd_pr__res_high_po w=2.85 l=22 $ 2.6 kOhm, twice 1/gm2 of fast mode, its zero holds 60 deg at ff 1.62 V
xcc1a zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc1b zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc1c zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc1d zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF

* low-power branch
* the switch sits on drive, where the level is high and steady
* in fast mode the idle capacitor is shorted so that its far plate cannot rise above vdd
xcc2_sw zero2_sw boost drive vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small against xrz2, lvt so it conducts with drive near 0.9 V at ss_cold
xcc2_hold zero2 boost out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the idle capacitor at zero volts
xrz2 zero2_sw zero2 vss sky130_fd_pr__res_high_po w=0.69 l=88 $ 42 kOhm with xrz1 in parallel, holds 60 deg at 30 pF in low-power mode
xcc2a zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc2b zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc2c zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc2d zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF

.ends tap_output_stage
