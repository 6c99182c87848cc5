current_design tap_control

# break-before-make budget, ns. a pin change must settle on0 to on3 before the mux can close the
# new channel, so the decoder gets the mux's least gap between the later of the old channel's two
# switch gates turning off and the earlier of the new channel's two turning on (make mux-bbm, the
# extracted mux): 1.303 ns at ff_hot and 2.200 ns at ss_cold. the lesser one is held at both
# liberty corners
set budget 1.30

# the oscillator's shortest clock period, ns: tap_osc runs fastest at ff_hot, at 19.64 MHz on the
# schematic (bench/osc.sp), and the period is rounded down from 50.9 ns
set clk_period 50.0

# static pins: a virtual clock, the pins change on its edge and the outputs are due one budget later
create_clock -name pins -period $budget
set_input_delay 0 -clock pins [get_ports {sel0 sel1 fast pd chop}]
set_output_delay 0 -clock pins [get_ports {on0 on1 on2 on3 run boost en}]

# the chopper clock from tap_osc; ch and chb are due within one of its periods
create_clock -name clk -period $clk_period [get_ports clk]
set_output_delay 0 -clock clk [get_ports {ch chb}]

# no path between the two clocks is timed: the ring is free-running and unrelated to any pin
# change, and the static pins reach the flops only at their asynchronous reset and set, which en
# holds while the oscillator is stopped and releases before it makes its first edge
set_clock_groups -asynchronous -group [get_clocks pins] -group [get_clocks clk]

# pins driven through buf_2, as in the benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# the control nets of the macro: wiring and the gates that each drives, from the charge of a full
# swing from a kit buffer at tt (make control-loads, extracted tap_analog with the choppers drawn),
# the larger of its rising and falling edge. each neighbour is held still, so a channel change,
# where one on line falls while the next rises, sees the coupling between them twice
set_load 0.0229 [get_ports on0]
set_load 0.0291 [get_ports on1]
set_load 0.0313 [get_ports on2]
set_load 0.0277 [get_ports on3]
set_load 0.0556 [get_ports run]
set_load 0.0955 [get_ports boost]
set_load 0.0386 [get_ports ch]
set_load 0.0383 [get_ports chb]

# en drives the oscillator's enable, which stays a schematic: an estimate of its gates, whose long
# leg switch gives most of its 25 fF
set_load 0.025 [get_ports en]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
