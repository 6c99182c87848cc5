* The cells of bench loop
.subckt tap_pad out pad vdd vss
xrs out pad vss sky130_fd_pr__res_high_po w=5.73 l=34
.ends tap_pad
.subckt tap_core vinp vinn out run boost vdd vss
xbias vbp vbp_tail vbp_cas vref vbn vbn_cas run boost vdd vss tap_bias
.ends tap_core
