current_design tap_control

# break-before-make budget. a pin change must reach on0 to on3 before the mux can close the
# new channel, so the decoder gets the mux's least turn-on delay (on_x to ngate_x at 50%).
# the mux_bbm bench gave 0.893 ns at ff_hot and 1.726 ns at ss_cold, and the lesser one is
# held at both liberty corners. the mux with its longer pmos switches now turns on after
# 0.943 ns at ff_hot, so the budget below is the tighter, earlier figure
set budget 0.893

# virtual clock, the pins change on its edge and the outputs are due one period later
create_clock -name pins -period $budget
set_input_delay 0 -clock pins [all_inputs]
set_output_delay 0 -clock pins [all_outputs]

# pins driven through buf_2, as in the benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# gates that each output drives in tap_mux and tap_core, with some wire
set_load 0.010 [get_ports {on0 on1 on2 on3}]
set_load 0.020 [get_ports run]
set_load 0.060 [get_ports boost]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
