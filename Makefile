# knitratio: build from source, tests and sign-off

PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/rtl/knitratio_cosim.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all rtl gmid convert test pytest signoff clean

all: rtl

rtl: $(COSIM)

$(COSIM): rtl/knitratio_sequencer.sv rtl/knitratio_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

gmid:
	$(PYTHON) -m knitratio.gmid

convert: rtl
	signoff sim signoff/knitratio.toml convert --corner $(CORNER) --out $(BUILD)/convert -j 1

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl pytest signoff

clean:
	rm -rf $(BUILD)
