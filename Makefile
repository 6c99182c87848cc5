PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tap.toml
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
CORNERS := tt ss_cold ff_hot
TABLES := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),gmid/tables/$(d)_$(c).csv))
GENERATED := $(TABLES) cir/tap_control.spice
LAYOUT := $(wildcard layout/*.py)

.PHONY: all setup build netlists layout tables headroom check-generated pytest signoff sim offset-300 crossings chop-gain-crossings \
	noise-parts loop-mismatch handover-step headroom-op model-records mux-bbm mux-leak-mismatch wire-loads layout-png \
	datasheet-plots logic flow divider-skew control-loads test pending clean

all: build

include rtl/rules.mk

# debian packages the make rules call, and the python packages, once per requirements change
APT_PACKAGES := git patch iverilog time

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	missing=""; for tool in $(APT_PACKAGES); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p build
	touch $@

build: setup tables cir/tap_control.spice layout

# what the benches simulate, without regenerating the tables
netlists: setup cir/tap_control.spice layout

# drawn cells, each written by its own script
DRAWN := $(foreach cell,tap_core tap_mux tap_pad tap_analog,$(if $(wildcard layout/$(cell).py),$(cell)))

layout: $(foreach cell,$(DRAWN),build/gds/$(cell).gds) build/lef/tap_analog.lef build/lvs/tap_analog.spice

build/gds/%.gds: layout/%.py $(LAYOUT) | setup
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

# the macro's abstract, and the netlist that its layout is compared with
build/lef/tap_analog.lef: build/gds/tap_analog.gds layout/lef.py
	mkdir -p build/lef
	$(PYTHON) layout/lef.py $< tap_analog $@

build/lvs/tap_analog.spice: cir/tap_analog.spice layout/lvs_schematic.py
	$(PYTHON) layout/lvs_schematic.py $< $@

# the wiring between the blocks, from the macro's extraction less each block's own (cir/tap_analog.spice)
wire-loads: layout
	for cell in tap_mux tap_core tap_pad tap_analog; do $(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) -m measure.wires

# the committed pictures of the drawn core and macro; klayout's python module lives in $(PYTHON_EXE)
layout-png: build/gds/tap_core.gds build/gds/tap_analog.gds
	$(PYTHON_EXE) layout/plot.py build/gds/tap_core.gds doc/layout/tap_core.png
	$(PYTHON_EXE) layout/plot.py build/gds/tap_analog.gds doc/layout/tap_analog.png

# the datasheet's figures, from the spec folder of a finished run of signoff/tap.toml
SPEC ?= build/signoff/tap/spec
PLOTS_RUN ?= sign-off run of signoff/tap.toml

datasheet-plots: setup
	$(PYTHON) -m measure.plots $(SPEC) --out doc/plots --run "$(PLOTS_RUN)"

tables: gmid/gmid.py | setup
	$(PYTHON) gmid/gmid.py

headroom: tables
	$(PYTHON) gmid/headroom.py

# committed generated files must equal what their generators write
check-generated: build
	git diff --exit-code --stat -- $(GENERATED)

pytest: setup
	$(PYTHON) -m pytest -q tests

# the drawn blocks alone, the assembled macro, then the whole ip
CONFIGS := $(DRAWN) tap

signoff: build
	for name in $(CONFIGS); do $(SIGNOFF) run signoff/$$name.toml || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim: netlists
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) settle --corner tt

# the two command benches of tap_control, outside signoff
logic: setup
	mkdir -p build/logic
	cd build/logic && bash ../../bench/logic/run.sh

flow: setup
	bash flow/run.sh

# decks outside signoff, each in a build folder of its own with the typical models and the kit's cells
SPICE_TT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
define spice_folder
rm -rf $(1)
mkdir -p $(1)
printf '.lib "%s" tt\n.include "%s"\n.temp 27\n' "$(SPICE_TT_MODELS)" "$(TAP_CONTROL_CELLS)" > $(1)/models.spice
printf 'set num_threads=1\nset ng_nomodcheck\nsetcs sourcepath = ( $$sourcepath %s )\n' "$(CURDIR)" > $(1)/.spiceinit
endef

# ngspice's exit status misses most failures, so its log is read too
define spice_run
cd $(1) && SPICE_USERINIT_DIR=. ngspice -b $(CURDIR)/$(2) > run.log 2>&1 \
	&& ! grep -q -i -E 'error|too (few|many) parameters|aborted|timestep too small|singular' run.log \
	|| { tail -n 20 $(CURDIR)/$(1)/run.log; echo "ngspice failed on $(2), see $(1)/run.log"; exit 1; }
endef

# skew of the chopper phases of cir/tap_control.spice, tt, 15 MHz clock, 30 fF each
divider-skew: netlists
	$(call spice_folder,build/divider_skew)
	$(call spice_run,build/divider_skew,bench/logic/divider_skew.sp)
	$(PYTHON) -m measure.phases --dir build/divider_skew

# loads of the extracted macro's control nets on the decoder, tt (flow/tap_control.sdc)
control-loads: netlists
	$(SIGNOFF) extract signoff/tap_analog.toml tap_analog
	$(call spice_folder,build/control_loads)
	$(call spice_run,build/control_loads,bench/logic/control_loads.sp)
	$(PYTHON) -m measure.control_loads --dir build/control_loads

# recorded outside CI, doc/design_review.rst
offset-300: netlists
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300

# recorded outside CI, doc/crossings.rst
CROSSINGS := ss_hot ff_low_hot ff_cold sf_low sf_high fs_low fs_high ss_passives_low ff_passives_high \
	tt_low_cold tt_low_hot tt_high_cold tt_high_hot ss_high_cold ss_high_hot ff_low_cold

# recorded outside CI, doc/crossings.rst: the gain error with chop high, the ring running, at the
# crossings of both supply ends and both temperature ends with tt, ss and ff devices, on the
# schematic
CHOP_CROSSINGS := tt_low_cold,tt_low_hot,ss_hot,ff_low_hot,ff_low_cold,tt_high_cold,tt_high_hot,ss_high_cold,ss_high_hot,ff_cold

chop-gain-crossings: netlists
	mkdir -p build/records
	$(SIGNOFF) sim records/crossings.toml chop_gain --schematic --corner $(CHOP_CROSSINGS) \
		> build/records/chop_gain_crossings.txt 2>&1; status=$$?; cat build/records/chop_gain_crossings.txt; exit $$status

# every crossing runs even after a miss, and the target fails at the end if any did
crossings: netlists
	mkdir -p build/records
	status=0; \
	for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim records/crossings.toml loop gain settle leak startup mux_ron --corner $$corner \
			> build/records/crossings_$$corner.txt 2>&1 || status=1; \
		cat build/records/crossings_$$corner.txt; \
	done; \
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim records/records.toml mux_ron --corner $$corner || status=1; done; \
	exit $$status

# recorded outside CI, doc/noise.rst and doc/design_review.rst
noise-parts: netlists
	$(SIGNOFF) sim records/records.toml noise_parts --corner tt --at vin=0.3,0.9,1.3 --schematic

loop-mismatch: netlists
	$(SIGNOFF) sim records/records.toml loop --corner ss_cold --samples 10

handover-step: netlists
	$(SIGNOFF) sim records/records.toml handover_step --corner ss_cold --samples 30

# recorded outside CI: Vds - Vdsat of each signal-path device, drive and its window, at 0.2, 0.9 and 1.4 V in
# both modes, and with ff devices at 85 C at the low supply end
HEADROOM_AT := --at fast=0,1 --at vin=0.2,0.9,1.4

headroom-op: netlists
	for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim records/records.toml headroom_op --corner $$corner --schematic $(HEADROOM_AT) || exit 1; \
	done
	$(SIGNOFF) sim records/records.toml headroom_op --corner ff_hot --schematic --at vdd=1.62 $(HEADROOM_AT)

# the model's records, doc/model.rst
model-records: netlists
	$(SIGNOFF) sim records/records.toml model_offset --corner tt --schematic
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim records/records.toml model_records --corner $$corner || exit 1; done

# the decoder's timing budget in flow/tap_control.sdc is the least break-before-make gap of these two
mux-bbm: netlists
	$(SIGNOFF) sim records/records.toml mux_bbm --corner ss_cold
	$(SIGNOFF) sim records/records.toml mux_bbm --corner ff_hot

# powered-down mux leakage under mismatch at the low supply end
mux-leak-mismatch: netlists
	$(SIGNOFF) sim records/records.toml leak --corner ff_hot --at vdd=1.62 --samples 30

# every configuration, every row's value at each corner, then the open items, whatever the verdicts
test: check-generated pytest
	status=0; \
	for name in $(CONFIGS); do $(SIGNOFF) run signoff/$$name.toml || status=$$?; done; \
	for name in $(CONFIGS); do \
		echo "values of every row, build/signoff/$$name/spec/values.csv:"; \
		cat build/signoff/$$name/spec/values.csv || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
