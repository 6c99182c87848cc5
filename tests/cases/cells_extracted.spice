* The cells of bench loop
* tap_core, extracted by Magic
.subckt tap_core vinp vinn out run boost vdd vss
X0 out vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.45 pd=3.3 as=0.45 ps=3.3 w=3 l=1
.ends tap_core
.subckt tap_pad out pad vdd vss
xrs out pad vss sky130_fd_pr__res_high_po w=5.73 l=34
.ends tap_pad
