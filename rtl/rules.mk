PDK_ROOT ?= /opt/pdk
YOSYS ?= yosys
PYTHON ?= python3

TAP_CONTROL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
TAP_CONTROL_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
TAP_CONTROL_BUILD := build/tap_control
TAP_CONTROL_PORTS := sel0 sel1 fast pd chop clk on0 on1 on2 on3 run boost en ch chb

# keep the including makefile's default goal wherever this fragment is included
tap_control_default_goal := $(.DEFAULT_GOAL)

cir/tap_control.spice: $(TAP_CONTROL_BUILD)/tap_control.json rtl/netlist_to_spice.py
	$(PYTHON) rtl/netlist_to_spice.py $< -o $@ --top tap_control \
		--cells $(TAP_CONTROL_CELLS) --ports "$(TAP_CONTROL_PORTS)"

# yosys scripts cannot expand $(PDK_ROOT), so synth.ys reads the liberty through a link in the build folder
$(TAP_CONTROL_BUILD)/tap_control.json: rtl/tap_control.sv rtl/synth.ys
	mkdir -p $(TAP_CONTROL_BUILD)
	ln -sf $(TAP_CONTROL_LIBERTY) $(TAP_CONTROL_BUILD)/sky130_fd_sc_hd__tt_025C_1v80.lib
	$(YOSYS) -q -l $(TAP_CONTROL_BUILD)/yosys.log rtl/synth.ys

.DEFAULT_GOAL := $(tap_control_default_goal)
