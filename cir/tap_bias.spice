.subckt tap_bias vbp vbp_tail vbp_cas vref vbn vbn_cas osc_bias run boost vdd vss

* ad, as, pd and ps of multi-finger devices follow the kit convention for nf

* control inverters
xinv_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ logic inverter
xinv_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter
xinvb_p boost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ logic inverter
xinvb_n boost_b boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic inverter

* beta multiplier
xbm_n1 vbm_n vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 0.5 uA in weak inversion, long for mirror accuracy
xbm_n2a vbm_p vbm_n bm_src vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ four units of xbm_n1 set the ratio of 4
xbm_n2b vbm_p vbm_n bm_src vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ four units of xbm_n1 set the ratio of 4
xbm_n2c vbm_p vbm_n bm_src vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ four units of xbm_n1 set the ratio of 4
xbm_n2d vbm_p vbm_n bm_src vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ four units of xbm_n1 set the ratio of 4
xbm_r1 bm_src bm_r_1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ half of 95 kOhm, sets 0.5 uA with the ratio of 4
xbm_r2 bm_r_1 vss vss sky130_fd_pr__res_high_po w=0.35 l=50 $ half of 95 kOhm, sets 0.5 uA with the ratio of 4
xbm_p1 vbm_p vbm_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:1 mirror, long for output resistance
xbm_p2 vbm_n vbm_p vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 1:1 mirror, long for output resistance

* start-up
* the capacitor holds sg high on a slow supply ramp, and sg is precharged while run is low
xsu_c vdd sg sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, far above the junctions on sg
xsu_pre sg run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, precharge only
xsu_det sg vbm_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges sg once the core current flows
xsu_kick vbm_p sg kick vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vbm_p down until sg falls
xsu_en kick run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, switch

* power-down clamps
xoff_bmp vbm_p run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_fold vbp run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_tail vbp_tail run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_pcas vbp_cas run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_vref vref run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_bmn vbm_n run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_sink vbn run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xoff_ncas vbn_cas run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp

* mode-scaled reference into vbp
* one unit always, seven more in fast mode
xref_u1 ref_on vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_s1 vbp run ref_on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, few mV drop
xref_u2 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_u3 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_u4 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_u5 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_u6 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_u7 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_u8 ref_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xref_s2 vbp boost ref_extra vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ seven switch widths for seven units
xd_fold vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ one tenth of a folding source, two of its 6 um fingers

* sink and nmos cascode lines
xcp_sink vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ copy of xd_fold
xd_sink vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one 28th of the output sink, one of its 6 um fingers
xcp_ncas vbn_cas vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=3 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ copy of xd_fold
* the switch replicas sit at the rail ends of the legs, where they leave the gate drive of the triode
* devices as it was
xd_ncas vbn_cas vbn_cas ncas_low vss sky130_fd_pr__nfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one tenth of a cascode, one of its 4 um fingers
xd_ncas_low ncas_low vbn_cas ncas_switch vss sky130_fd_pr__nfet_01v8 w=0.7 l=2.1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ triode, mirror drains at 0.09 V low power, 0.19 V fast; 2.1 long for the summing mirror's room in fast mode at the low supply
xd_ncas_switch ncas_switch run vss vss sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ on while the bias runs, one finger of a bottom chopper switch at a tenth of its current

* tail and pmos cascode lines
xcn_tail vbp_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xd_sink
xd_tail vbp_tail vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ one eighth of the tail, two of its 10 um fingers
xcn_pcas vbp_cas vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of xd_sink
xd_pcas_switch pcas_switch run_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while the bias runs, one finger of a top chopper switch at a tenth of its current
xd_pcas_high pcas_high vbp_cas pcas_switch vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ triode, folding sources get 1.5 to 2.1 times their own Vdsat
xd_pcas vbp_cas vbp_cas pcas_high vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one 16th of a cascode, one of its 10 um fingers

* current-switch reference
* the drop resistor is cut to one eighth in fast mode, so the 0.15 V holds in both modes
xd_vref vref_top vref_top vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75 l=0.5 nf=15 ad=11.6 as=11.6 pd=84.64 ps=84.64 $ pair current density
xvr_r1 vref_top vref_tap vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ one eighth of the drop, 37.5 kOhm
xvr_r2 vref_tap vr_r_2 vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_r3 vr_r_2 vr_r_3 vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_r4 vr_r_3 vr_r_4 vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_r5 vr_r_4 vr_r_5 vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_r6 vr_r_5 vr_r_6 vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_r7 vr_r_6 vr_r_7 vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_r8 vr_r_7 vref vss sky130_fd_pr__res_high_po w=0.35 l=39.4 $ same segment
xvr_short vref boost_b vref_tap vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 1 kOhm, small against 37.5 kOhm
xvr_u1 vr_on vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_s1 vref run vr_on vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xvr_u2 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_u3 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_u4 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_u5 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_u6 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_u7 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_u8 vr_extra vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xvr_s2 vref boost vr_extra vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ seven switch widths

* oscillator bias, sunk from tap_osc, off with run low as vbm_n is clamped
xosc_u1 osc_bias vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1, four give about 2 uA at tt
xosc_u2 osc_bias vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xosc_u3 osc_bias vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1
xosc_u4 osc_bias vbm_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ copy of xbm_n1

.ends tap_bias
