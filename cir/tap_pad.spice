.subckt tap_pad out pad vdd vss

* series resistor
* w 5.73 rather than 2.85 halves the current density in the poly while a discharge at the
* pad is being clamped, and costs only about 8 fF more at each end
xrs out pad vss sky130_fd_pr__res_high_po w=5.73 l=34 $ 2.0k at tt, 1.76k to 2.21k over corners

* pad clamps
* eight fingers of 5 um, drain and source areas per the PDK symbol formulas for nf fingers
xclampp vdd vdd pad vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 um for discharge current, l 0.5 for low leakage at ff_hot
xclampn vss vss pad vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ 40 um for discharge current, l 0.5 for low leakage at ff_hot

.ends tap_pad
