.subckt tap_osc en osc_bias clk vdd vss

* enable
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static

* bias
xb_sw pbias en osc_bias vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ regular vt to leak only nA when off at ff_hot, long to hold the sink near the Vds of xbm_n1
xb_clp pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xb_d1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of six units, 0.33 uA at gm/ID 10 for mirror accuracy, lvt for headroom at ss_cold
xb_d2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of six units, 0.33 uA at gm/ID 10 for mirror accuracy, lvt for headroom at ss_cold
xb_d3 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of six units, 0.33 uA at gm/ID 10 for mirror accuracy, lvt for headroom at ss_cold
xb_d4 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of six units, 0.33 uA at gm/ID 10 for mirror accuracy, lvt for headroom at ss_cold
xb_d5 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of six units, 0.33 uA at gm/ID 10 for mirror accuracy, lvt for headroom at ss_cold
xb_d6 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one of six units, 0.33 uA at gm/ID 10 for mirror accuracy, lvt for headroom at ss_cold
xb_pc1 pc1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series give a sixth of a unit
xb_pc2 pc2 pbias pc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series give a sixth of a unit
xb_pc3 pc3 pbias pc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series give a sixth of a unit
xb_pc4 pc4 pbias pc3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series give a sixth of a unit
xb_pc5 pc5 pbias pc4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series give a sixth of a unit
xb_pc6 pc pbias pc5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ six in series give a sixth of a unit
xb_nsw pc en nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, switch
xb_nclp nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clamp
xb_nd1 nbias nbias nd1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, so a starver unit carries six times the copy
xb_nd2 nd1 nbias nd2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, so a starver unit carries six times the copy
xb_nd3 nd2 nbias nd3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, so a starver unit carries six times the copy
xb_nd4 nd3 nbias nd4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, so a starver unit carries six times the copy
xb_nd5 nd4 nbias nd5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, so a starver unit carries six times the copy
xb_nd6 nd5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ six in series, so a starver unit carries six times the copy

* ring
* the switches sit at the rails and the starvers at the outputs, so the stages keep their gain
* at the balanced state and the ring cannot stall there
xs1_pe pe1 en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, enable
xs1_p p1 s3 pe1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate loads the ring
xs1_ps s1 pbias p1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit
xs1_ns s1 nbias n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
xs1_n n1 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate loads the ring
xs1_r s1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rest low

xs2_p p2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate loads the ring
xs2_ps s2 pbias p2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit
xs2_ns s2 nbias n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
xs2_n n2 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate loads the ring
xs2_r s2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rest high

xs3_p p3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate loads the ring
xs3_ps s3 pbias p3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit
xs3_ns s3 nbias n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit
xs3_n n3 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its gate loads the ring
xs3_r s3 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rest low

* c-element
* s3 switches each stack while s1, a third of a period ahead, holds the other one off, so the
* slow ring edges draw no crowbar current
xc_p1 cp s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc_p2 y s3 cp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc_n2 y s3 cn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc_n1 cn s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* keeper
xk_p kp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xk_ps y pbias kp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, so a stack overrides the keeper at once
xk_ns y nbias kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one unit, so a stack overrides the keeper at once
xk_n kn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* clk buffer
xo_p clk y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.5 ns edges into the flops' clock pins with the least crowbar
xo_n clk y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 0.5 ns edges into the flops' clock pins with the least crowbar

.ends tap_osc
