.subckt tap_core vinp vinn out run boost ch chb osc_bias vdd vss

xbias vbp vbp_tail vbp_cas vref vbn vbn_cas osc_bias run boost vdd vss tap_bias
xinput vinp vinn drive vbp vbp_tail vbp_cas vref vbn_cas ch chb run vdd vss tap_input_stage
xoutput drive out vbn boost vdd vss tap_output_stage

.ends tap_core

.include tap_bias.spice
.include tap_input_stage.spice
.include tap_output_stage.spice
