.subckt tap_mux in0 in1 in2 in3 on0 on1 on2 on3 vin vdd vss

* channel 0
* off rises fast and falls slowly, which gives break-before-make and also swallows
* decoder glitches of a few hundred ps. the gates then switch in the order ngate,
* pgate, late, so each dummy moves one stage after the switch device it cancels
* and its charge lands on vin after vin is isolated.
xoffp0 off0 on0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ strong, sets the fast turn-off
xoffn0 off0 on0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ weak, with xoffcap sets the turn-on delay
xoffcap0 off0 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ about 40 fF, keeps the gap above the decoder's slowest output at ff_hot and off from being pulled below vss
xngatep0 ngate0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ light load, 60 ps edge on the switch gates
xngaten0 ngate0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ light load, 60 ps edge on the switch gates
xpgatep0 pgate0 ngate0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xpgaten0 pgate0 ngate0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xlatep0 late0 pgate0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xlaten0 late0 pgate0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xswitchn0 in0 ngate0 vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.6 as=0.3 pd=5.2 ps=2.6 $ on-resistance below 2.5k at tt, lvt for overdrive at 0.2 V
xswitchp0 in0 pgate0 vin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 nf=2 ad=3 as=1.5 pd=21.2 ps=10.6 $ l=0.6 for a twentieth of the old off leakage at 0.22 V of reverse gate drive, 5 um fingers as narrower ones leak four times more per um, w=10 for ron below 1.8k at tt
* the dummies are 3/4 rather than half of the switch width because the 10k source
* resistance sends more than half of the released channel charge to vin
xdummyn0 vin pgate0 vin vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=2 ad=0.225 as=0.45 pd=2.1 ps=4.2 $ 3/4 of the switch, cancels it best at 0.3 and 1.3 V
xdummyp0 vin late0 vin vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.6 nf=2 ad=1.125 as=2.25 pd=8.1 ps=16.2 $ 3/4 of the switch at its length, cancels it best at 0.3 and 1.3 V

* channel 1
xoffp1 off1 on1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ strong, sets the fast turn-off
xoffn1 off1 on1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ weak, with xoffcap sets the turn-on delay
xoffcap1 off1 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ about 40 fF, keeps the gap above the decoder's slowest output at ff_hot and off from being pulled below vss
xngatep1 ngate1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ light load, 60 ps edge on the switch gates
xngaten1 ngate1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ light load, 60 ps edge on the switch gates
xpgatep1 pgate1 ngate1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xpgaten1 pgate1 ngate1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xlatep1 late1 pgate1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xlaten1 late1 pgate1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xswitchn1 in1 ngate1 vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.6 as=0.3 pd=5.2 ps=2.6 $ on-resistance below 2.5k at tt, lvt for overdrive at 0.2 V
xswitchp1 in1 pgate1 vin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 nf=2 ad=3 as=1.5 pd=21.2 ps=10.6 $ l=0.6 for a twentieth of the old off leakage at 0.22 V of reverse gate drive, 5 um fingers as narrower ones leak four times more per um, w=10 for ron below 1.8k at tt
xdummyn1 vin pgate1 vin vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=2 ad=0.225 as=0.45 pd=2.1 ps=4.2 $ 3/4 of the switch, cancels it best at 0.3 and 1.3 V
xdummyp1 vin late1 vin vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.6 nf=2 ad=1.125 as=2.25 pd=8.1 ps=16.2 $ 3/4 of the switch at its length, cancels it best at 0.3 and 1.3 V

* channel 2
xoffp2 off2 on2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ strong, sets the fast turn-off
xoffn2 off2 on2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ weak, with xoffcap sets the turn-on delay
xoffcap2 off2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ about 40 fF, keeps the gap above the decoder's slowest output at ff_hot and off from being pulled below vss
xngatep2 ngate2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ light load, 60 ps edge on the switch gates
xngaten2 ngate2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ light load, 60 ps edge on the switch gates
xpgatep2 pgate2 ngate2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xpgaten2 pgate2 ngate2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xlatep2 late2 pgate2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xlaten2 late2 pgate2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xswitchn2 in2 ngate2 vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.6 as=0.3 pd=5.2 ps=2.6 $ on-resistance below 2.5k at tt, lvt for overdrive at 0.2 V
xswitchp2 in2 pgate2 vin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 nf=2 ad=3 as=1.5 pd=21.2 ps=10.6 $ l=0.6 for a twentieth of the old off leakage at 0.22 V of reverse gate drive, 5 um fingers as narrower ones leak four times more per um, w=10 for ron below 1.8k at tt
xdummyn2 vin pgate2 vin vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=2 ad=0.225 as=0.45 pd=2.1 ps=4.2 $ 3/4 of the switch, cancels it best at 0.3 and 1.3 V
xdummyp2 vin late2 vin vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.6 nf=2 ad=1.125 as=2.25 pd=8.1 ps=16.2 $ 3/4 of the switch at its length, cancels it best at 0.3 and 1.3 V

* channel 3
xoffp3 off3 on3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ strong, sets the fast turn-off
xoffn3 off3 on3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 $ weak, with xoffcap sets the turn-on delay
xoffcap3 off3 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ about 40 fF, keeps the gap above the decoder's slowest output at ff_hot and off from being pulled below vss
xngatep3 ngate3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 $ light load, 60 ps edge on the switch gates
xngaten3 ngate3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.1425 as=0.1425 pd=1.57 ps=1.57 $ light load, 60 ps edge on the switch gates
xpgatep3 pgate3 ngate3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xpgaten3 pgate3 ngate3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ three times the ngate stage, keeps the old edge on a pmos switch gate 3.4 times larger
xlatep3 late3 pgate3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.855 as=0.855 pd=6.57 ps=6.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xlaten3 late3 pgate3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.4275 as=0.4275 pd=3.57 ps=3.57 $ drives only the pmos dummy, three times the ngate stage as that dummy grew with its switch
xswitchn3 in3 ngate3 vin vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.6 as=0.3 pd=5.2 ps=2.6 $ on-resistance below 2.5k at tt, lvt for overdrive at 0.2 V
xswitchp3 in3 pgate3 vin vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.6 nf=2 ad=3 as=1.5 pd=21.2 ps=10.6 $ l=0.6 for a twentieth of the old off leakage at 0.22 V of reverse gate drive, 5 um fingers as narrower ones leak four times more per um, w=10 for ron below 1.8k at tt
xdummyn3 vin pgate3 vin vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.35 nf=2 ad=0.225 as=0.45 pd=2.1 ps=4.2 $ 3/4 of the switch, cancels it best at 0.3 and 1.3 V
xdummyp3 vin late3 vin vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.6 nf=2 ad=1.125 as=2.25 pd=8.1 ps=16.2 $ 3/4 of the switch at its length, cancels it best at 0.3 and 1.3 V

.ends tap_mux
