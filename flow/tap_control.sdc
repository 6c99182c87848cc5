current_design tap_control

# break-before-make budget, ns. a pin change must reach on0 to on3 before the mux can close the
# new channel, so the decoder gets the mux's least turn-on delay (on_x to ngate_x at 50%).
# the mux_bbm bench gave 0.893 ns at ff_hot and 1.726 ns at ss_cold, and the lesser one is
# held at both liberty corners. the mux with its longer pmos switches now turns on after
# 0.943 ns at ff_hot, so the budget below is the tighter, earlier figure. with the loads below the
# flow misses it at the slow corner (-0.234 ns) and meets from 1.0 ns (+0.023 ns)
set budget 0.893

# the oscillator's highest clock period, ns. 25 ns (40 MHz, twice the 20 MHz ceiling of f_ch) is
# the ceiling of the oscillator row until the tap_osc bench gives its ff_hot figure
set clk_period 25.0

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
# swing from a kit buffer at tt (make control-loads, extracted tap_analog), the larger of its
# rising and falling edge. each neighbour is held still, so a channel change, where one on line
# falls while the next rises, sees the coupling between them (7.8 to 10.2 fF) twice
set_load 0.0220 [get_ports on0]
set_load 0.0283 [get_ports on1]
set_load 0.0318 [get_ports on2]
set_load 0.0273 [get_ports on3]
set_load 0.0487 [get_ports run]
set_load 0.0977 [get_ports boost]

# nets that do not reach the macro yet: estimates of the gates that they will drive, until the
# chopper is drawn. ch and chb each feed the chopper's drivers, en the oscillator's enable
set_load 0.300 [get_ports {ch chb}]
set_load 0.010 [get_ports en]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
