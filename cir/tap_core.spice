.subckt tap_core vinp vinn out run boost ch chb osc_bias vdd vss

xbias vbp vbp_tail vbp_cas vref vbn vbn_cas osc_bias run boost vdd vss tap_bias
xinput vinp vinn drive vbp vbp_tail vbp_cas vref vbn_cas ch chb run vdd vss tap_input_stage
xoutput drive out vbn boost vdd vss tap_output_stage

* power-down clamp of vinn, which the macro joins to out. with the buffer off, the output devices'
* leakage pulls out to a rail, and the input chopper's lvt switches, straight or off, carry it on to
* vin, where the mux's off switches lose their reverse gate drive. two diodes hold vinn at 0.62 to 0.93 V
* on that leakage alone, which keeps every chopper switch reverse biased, so vin floats as the mux
* sets it. the switch's well is vinn, so it needs no supply, and run turns it off while running
xpd_sw pd_mid run vinn vinn sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ carries only leakage; while running its gate sits 0.22 V or more above vinn
xpd_d1 pd_mid pd_mid pd_low vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ diode, 0.3 to 0.45 V on the nA of leakage
xpd_d2 pd_low pd_low vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ diode, 0.3 to 0.45 V on the nA of leakage

.ends tap_core

.include tap_bias.spice
.include tap_input_stage.spice
.include tap_output_stage.spice
