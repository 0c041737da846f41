# knitratio: build from source, tests and sign-off

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
COSIM := $(BUILD)/rtl/knitratio_cosim.vvp
PDK_ROOT ?= /opt/pdk
# the kit's standard-cell models, for the sequencer's clock gates (sg13g2_lgcp_1)
CELL_VERILOG := $(addprefix $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/,sg13g2_stdcell.v sg13g2_udp.v)
# Icarus says 'sorry' for edge-sensitive ifnone paths in cells that the sequencer doesn't use; only that line is dropped.
IVERILOG_NOISE := ifnone with an edge-sensitive path is not supported
# the drawn cells first and the converter last, so that the output ends with the converter's verdict
CONFIGS := $(filter-out %.limits.toml signoff/knitratio.toml,$(wildcard signoff/*.toml)) signoff/knitratio.toml
CORNER ?= tt

.PHONY: all setup rtl layout layout-png gmid convert whole-ip blocks cases mismatch-corners trim-codes crossings model model-records sequencer flow datasheet-plots test pytest signoff clean

all: rtl layout

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore numpy scipy pytest gdstk

rtl: $(COSIM)

$(COSIM): rtl/knitratio_sequencer.sv rtl/knitratio_cosim.sv
	mkdir -p $(dir $@)
	set -o pipefail; iverilog -g2012 -s knitratio_cosim -o $@ $^ $(CELL_VERILOG) 2>&1 | { grep -v '$(IVERILOG_NOISE)' || true; }

# drawn comparator, mirror and switches into build/gds/{cell}.gds
layout:
	$(PYTHON) layout/draw.py $(BUILD)/gds

# doc/layout_{cell}.png, with KLayout's Python module
layout-png: layout
	$${PYTHON_EXE:-python3} doc/layout_png.py $(BUILD)/gds doc

gmid:
	$(PYTHON) -m knitratio.gmid

# one frame of the convert bench, printed and not judged (make test judges the rows)
convert: setup rtl layout
	signoff sim signoff/knitratio.toml frame --corner $(CORNER) --samples 0 --out $(BUILD)/convert -j 1

# block benches and the bad-input cases of convert, run with signoff sim and recorded in the README
blocks: setup rtl layout
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/knitratio.toml comparator switches ref_array loop_gain supply_ramp supply_step --corner $$corner --out $(BUILD)/blocks_$$corner -j 1; \
	done

# Both runs miss the conversion rows by design, so make goes on past their exit status.
cases: setup rtl layout
	-signoff sim signoff/knitratio.toml convert --corner tt --samples 0 --at leak=1 --at tstop=70u --out $(BUILD)/shorted_sensor -j 1
	-signoff sim signoff/knitratio.toml convert --corner tt --samples 0 --at series=1T --at tstop=70u --out $(BUILD)/open_pin -j 1

# Runs outside CI, recorded in the README. Each prints its rows' verdicts, and a miss there is a finding to
# record, so make goes on past their exit status.
JOBS ?= 4

# the 30-sample mismatch rows at the corners' extremes (the locked rows run at tt)
mismatch-corners: setup rtl layout
	-signoff sim signoff/knitratio.toml convert --corner ss_cold --samples 30 --out $(BUILD)/mismatch_ss_cold -j $(JOBS)
	-signoff sim signoff/knitratio.toml convert --corner ff_hot --samples 30 --out $(BUILD)/mismatch_ff_hot -j $(JOBS)

# temperature drift at trim codes 0, 8 and 15, where the off trim groups leak off the reference
trim-codes: setup rtl layout
	-signoff sim signoff/knitratio.toml temperature --corner ss_cold,ff_hot --samples 0 --at code=0,8,15 --out $(BUILD)/trim_codes -j $(JOBS)

# MOS corners against the other extreme of the passives
crossings: setup rtl layout
	-signoff sim signoff/crossings/passives.toml convert temperature --corner ss_cold_passives_bcs,ff_hot_passives_wcs --samples 0 --out $(BUILD)/crossings -j $(JOBS)

# the model's bench at one corner: block runs, the model, and transistor frames at 2 and 12 pF
model: setup rtl layout
	signoff sim signoff/knitratio.toml model --corner $(CORNER) --samples 0 --out $(BUILD)/model -j 1

# The model's records outside CI, with no transistor frames (frames=0): nonlinearity over 64 sensors and the
# 16 trim codes at each corner, and the ratio against supply and temperature. Their rows are not measured
# without the frames, so make goes on past the exit status.
model-records: setup rtl layout
	-signoff sim signoff/knitratio.toml model --corner tt,ss_cold,ff_hot --samples 0 --at frames=0 --at vdd=1.08,1.2,1.32 --out $(BUILD)/model_supply -j $(JOBS)
	-signoff sim signoff/knitratio.toml model --corner tt,ss_cold,ff_hot --samples 0 --at frames=0 --at temp=0,27,70 --out $(BUILD)/model_temperature -j $(JOBS)

# the whole IP on transistors at tt: its own flow, the routed sequencer as the kit's cells with the core from one
# supply, and the same frame with the sequencer in d_cosim
whole-ip: setup rtl layout
	signoff sim signoff/knitratio.toml whole_ip --corner tt --samples 0 --out $(BUILD)/whole_ip -j 1

# self-checking bench and reset test of the sequencer in Icarus
sequencer:
	$(PYTHON) -m knitratio.sequencer $(BUILD)/sequencer

# the sequencer through the stock OpenROAD flow, routed, with its route and slack figures and its power from a
# gate-level product frame
flow:
	bash flow/run.sh $(BUILD)/flow

# doc/*.png of the datasheet, from the runs of convert, model, model-records and layout-png
datasheet-plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore matplotlib
	$(PYTHON) doc/plots.py $(BUILD) doc

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@status=0; TIMEFORMAT="Sign-off took %R s, with %U s of user and %S s of system CPU time in its processes"; \
	time { for config in $(CONFIGS); do signoff run $$config || status=1; done; }; \
	echo "Pending items (signoff/pending):"; cat signoff/pending; exit $$status

test: setup rtl pytest signoff

clean:
	rm -rf $(BUILD)
