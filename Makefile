PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tap.toml
DEVICES := nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
CORNERS := tt ss_cold ff_hot
TABLES := $(foreach d,$(DEVICES),$(foreach c,$(CORNERS),gmid/tables/$(d)_$(c).csv))
GENERATED := $(TABLES) cir/tap_control.spice

.PHONY: all build tables headroom check-generated pytest signoff sim offset-300 test pending clean

all: build

include rtl/rules.mk

build: tables cir/tap_control.spice

tables: gmid/gmid.py
	$(PYTHON) gmid/gmid.py

headroom: tables
	$(PYTHON) gmid/headroom.py

# committed generated files must equal what their generators write
check-generated: build
	git diff --exit-code --stat -- $(GENERATED)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

sim: cir/tap_control.spice
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) settle --corner tt

# recorded outside CI, doc/design_review.rst
offset-300: cir/tap_control.spice
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300

# every row's value at each corner, then the open items, whatever the verdict
test: check-generated pytest
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "values of every row, build/signoff/tap/spec/values.csv:"; \
	cat build/signoff/tap/spec/values.csv; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
