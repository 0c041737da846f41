# knitratio: build from source, tests and sign-off

PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/rtl/knitratio_cosim.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all setup rtl layout layout-png gmid convert blocks cases test pytest signoff clean

all: rtl layout

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy scipy pytest gdstk

rtl: $(COSIM)

$(COSIM): rtl/knitratio_sequencer.sv rtl/knitratio_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# drawn comparator, mirror and switches into build/gds/{cell}.gds
layout:
	$(PYTHON) layout/draw.py $(BUILD)/gds

# doc/layout_{cell}.png, with KLayout's Python module
layout-png: layout
	$${PYTHON_EXE:-python3} doc/layout_png.py $(BUILD)/gds doc

gmid:
	$(PYTHON) -m knitratio.gmid

convert: setup rtl
	signoff sim signoff/knitratio.toml convert --corner $(CORNER) --samples 0 --out $(BUILD)/convert -j 1

# block benches and the bad-input cases of convert, run with signoff sim and recorded in the README
blocks: setup rtl
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/knitratio.toml comparator switches ref_array loop_gain supply_ramp --corner $$corner --out $(BUILD)/blocks_$$corner -j 1; \
	done

# Both runs miss the conversion rows by design, so make goes on past their exit status.
cases: setup rtl
	-signoff sim signoff/knitratio.toml convert --corner tt --samples 0 --at leak=1 --at tstop=70u --out $(BUILD)/shorted_sensor -j 1
	-signoff sim signoff/knitratio.toml convert --corner tt --samples 0 --at series=1T --at tstop=70u --out $(BUILD)/open_pin -j 1

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: setup rtl pytest signoff

clean:
	rm -rf $(BUILD)
