.subckt tap_output_stage drive out vbn boost vdd vss

* ad, as, pd and ps of multi-finger devices follow the kit convention for nf

* common-source stage
xdrv out drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1.6 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ gm 1.0 mS at 112 uA, L for gain, drive kept above 0.9 V at ss_cold
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=168 l=1 nf=28 ad=24.36 as=26.1 pd=176.12 ps=188.7 $ 28 xd_sink units, Vdsat 0.1 V at 112 uA so that out can sit at 0.2 V

* miller compensation, both modes
xrz1 drive zero1 vss sky130_fd_pr__res_high_po w=2.85 l=22 $ 2.6 kOhm, twice 1/gm2 of fast mode, its zero holds 60 deg at ff 1.62 V
xcc1a zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc1b zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc1c zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc1d zero1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF

* low-power branch
* the switch sits on drive, where the level is high and steady
* in fast mode the idle capacitor is shorted so that its far plate cannot rise above vdd
xcc2_sw zero2_sw boost drive vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ small against xrz2, lvt so it conducts with drive near 0.9 V at ss_cold
xcc2_hold zero2 boost out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the idle capacitor at zero volts
xrz2 zero2_sw zero2 vss sky130_fd_pr__res_high_po w=0.69 l=88 $ 42 kOhm with xrz1 in parallel, holds 60 deg at 30 pF in low-power mode
xcc2a zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc2b zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc2c zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF
xcc2d zero2 out sky130_fd_pr__cap_mim_m3_1 w=30 l=24.7 $ 1.5 pF, four make 6 pF

.ends tap_output_stage
