.subckt tap_input_stage vinp vinn drive vbp vbp_tail vbp_cas vref vbn_cas ch chb run vdd vss

* ad, as, pd and ps of multi-finger devices follow the kit convention for nf

* tail and current switch
xtail tailp vbp_tail vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ eight xd_tail units, Vdsat below 0.1 V at 32 uA
xsteer steer vref tailp tailp sky130_fd_pr__pfet_01v8_lvt w=600 l=0.5 nf=48 ad=87 as=90.625 pd=613.92 ps=639.5 $ two pair devices, half the tail crosses at vref
xnt_d steer steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 tail mirror, Vdsat 0.12 V at 32 uA
xnt_m tailn steer vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 1:1 tail mirror

* input chopper
* straight, ch low: vinp onto gate_p and vinn onto gate_n. crossed, ch high: the other way round
* the nmos carries the low half of the range and the pmos the high half
xci_sp_n gate_p straight vinp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ with the pmos below 5 kOhm from 0.2 to 1.4 V at ss_cold
xci_sp_p gate_p crossed vinp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ lvt, least length; conducts near 0.85 V at ss_cold where the nmos fades
xci_sn_n gate_n straight vinn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xci_sp_n
xci_sn_p gate_n crossed vinn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xci_sp_p
xci_xp_n gate_n crossed vinp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xci_sp_n
xci_xp_p gate_n straight vinp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xci_sp_p
xci_xn_n gate_p crossed vinn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xci_sp_n
xci_xn_p gate_p straight vinn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ same as xci_sp_p

* pmos pair, well on the common source
xpp_p fbot_b gate_p tailp tailp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=24 ad=43.5 as=47.125 pd=306.96 ps=332.54 $ gm/ID 18 at 16 uA, 23 at 2 uA
xpp_n fbot_a gate_n tailp tailp sky130_fd_pr__pfet_01v8_lvt w=300 l=0.5 nf=24 ad=43.5 as=47.125 pd=306.96 ps=332.54 $ gm/ID 18 at 16 uA, 23 at 2 uA

* nmos pair
xnp_p ftop_b gate_p tailn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at 16 uA, four times the area of l=1 for the offset step at the handover
xnp_n ftop_a gate_n tailn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ gm/ID 20 at 16 uA, four times the area of l=1 for the offset step at the handover

* folding sources
xfs_a ftop_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ten xd_fold units, long for matching at 5 uA
xfs_b ftop_b vbp vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=3 nf=20 ad=17.4 as=19.14 pd=125.8 ps=138.38 $ ten xd_fold units, long for matching at 5 uA

* top folding chopper, pmos since ftop sits about 0.3 V under vdd
* the drop comes out of xfs, so xd_pcas_switch in tap_bias lowers vbp_cas by as much
xct_sa pcas_a crossed ftop_a vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten xd_pcas_switch units, 17 to 19 mV with the fast-mode current, small for xpc_b at ff_hot
xct_sb pcas_b crossed ftop_b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten xd_pcas_switch units
xct_xa pcas_b straight ftop_a vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten xd_pcas_switch units
xct_xb pcas_a straight ftop_b vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48 $ ten xd_pcas_switch units

* cascodes
xpc_a x1 vbp_cas pcas_a vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Vdsat 0.14 V at ff_hot in fast mode, inside the room that drive leaves
xpc_b drive vbp_cas pcas_b vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ Vdsat 0.14 V at ff_hot in fast mode, inside the room that drive leaves
xnc_a x1 vbn_cas ncas_a vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ long for output resistance, drive sits well above its edge
xnc_b drive vbn_cas ncas_b vss sky130_fd_pr__nfet_01v8 w=40 l=3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ same as xnc_a, so the summing mirror's halves sit at one drain voltage

* bottom folding chopper, with xd_ncas_switch in tap_bias raising vbn_cas by its drop. each inner
* node (fbot) is switched between ncas_a and ncas_b at f_ch and carries charge between them, each
* period C*(2*(ncas_b - ncas_a) - (drop of xcb_xa - drop of xcb_xb)) from the drive side to the x1
* side: a residual offset unless it cancels (Chopper mode, in doc/). x1 lying 0.8 V under drive sets
* ncas_b 3 mV over ncas_a and pcas_b 13 mV over pcas_a at tt, and the top chopper carries charge
* the same way. xcb_xa carries charge back: its gate moves a charge at each edge that does not
* follow the folding current, and its drop in the crossed phase, which does, lowers fbot_a. the
* drop's part is kept small, since its effect on the pad's period mean falls where the tail hands
* over to the nmos pair and would tilt the slope with chop high. the straight switches are alike,
* so the mirror's drains sit level whenever the chopper rests, as it does in fast mode
xcb_sa ncas_a straight_bottom fbot_a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=10 ad=0.6525 as=0.783 pd=7.4 ps=8.88 $ ten xd_ncas_switch units, 7 to 12 mV with the fast-mode current
xcb_sb ncas_b straight_bottom fbot_b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=10 ad=0.6525 as=0.783 pd=7.4 ps=8.88 $ ten xd_ncas_switch units
xcb_xa ncas_b crossed_bottom fbot_a vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.9 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ four units at l=0.9, 7.5 times xcb_xb's length over width: its gate charge and its drop in the crossed phase balance the residual, nearly alike on both sides of the handover
xcb_xa_off ncas_b ncas_b fbot_a vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=10 ad=0.6525 as=0.783 pd=7.4 ps=8.88 $ the crossed units of fbot_a's row, held off (gate on drain), so both rows are drawn alike
xcb_xb ncas_a crossed_bottom fbot_b vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=10 ad=0.6525 as=0.783 pd=7.4 ps=8.88 $ ten xd_ncas_switch units
xcb_xb_off ncas_a ncas_a fbot_b vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.9 nf=8 ad=0.522 as=0.6525 pd=5.92 ps=7.4 $ twin of xcb_xa, held off, so fbot_b and ncas_a carry its diffusion too

* summing mirror
xmir_a fbot_a x1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ low Vdsat, so the pmos pair keeps its room at 0.2 V; area for matching
xmir_b fbot_b x1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ low Vdsat, so the pmos pair keeps its room at 0.2 V; area for matching

* chopper drivers
* one inverter a phase, so that ch and chb each see one gate and both phases arrive with one delay
xck_s_n straight ch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.1 ns into the input and top switches
xck_s_p straight ch vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ rise as fast as the fall
xck_x_n crossed chb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xck_s_n
xck_x_p crossed chb vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xck_s_p
xck_sb_n straight_bottom ch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the bottom switches are a third of the load
xck_sb_p straight_bottom ch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rise as fast as the fall
xck_xb_n crossed_bottom chb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xck_sb_n
xck_xb_p crossed_bottom chb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as xck_sb_p

* power-down
xoff_drive drive run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the output device off

.ends tap_input_stage
