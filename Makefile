# Droop probe build and test targets

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  ?= -g2012 -Wall
BUILD    := build

.PHONY: all rtl seq-test seq-bench unit signoff test clean layout flow core-sweep plots driver-stages

all: rtl

rtl: $(BUILD)/sequencer_cosim.vvp

seq-test: $(BUILD)/sequencer_tb.vvp
	$(VVP) -n $<

# the same bench for sign-off: prints its counts and exits 0 when it ran to the end
seq-bench: $(BUILD)/sequencer_tb.vvp
	$(VVP) -n $< +report

unit:
	python3 -m pytest -q tests

signoff: rtl layout
	signoff run signoff/gated_ring.toml
	signoff run signoff/droop_probe.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit seq-test signoff

flow:
	python3 flow/run.py

plots:
	python3 doc/plots.py $(BUILD)/signoff/droop_probe

# The model's lock widths against a sweep of the core at tt, outside CI
core-sweep:
	signoff sim signoff/droop_probe.toml model --corner tt --out $(BUILD)/core_sweep
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/core_sweep/spice PDK=ihp-sg13g2 \
	  python3 model/core_sweep.py $(BUILD)/core_sweep/spec/model/tt

# The gate driver's stage delays, edges, rail slopes and charges, outside CI
# signoff sim exits 1 where the window misses a row (window_edges at ss_cold),
# so its status is ignored; the table fails on a window run that left no log.
STAGES := $(BUILD)/driver_stages
driver-stages: layout
	-signoff sim signoff/droop_probe.toml window --corner ss_cold --at vrail=0.9 --out $(STAGES)/ss_cold
	SPICE_USERINIT_DIR=$(CURDIR)/$(STAGES)/ss_cold/spice python3 benches/driver_stages.py \
	  $(STAGES)/ss_cold/stages $(STAGES)/ss_cold/spec/window/ss_cold_vrail_0.9 0.9
	-signoff sim signoff/droop_probe.toml window --corner tt --at vrail=1.2 --out $(STAGES)/tt
	SPICE_USERINIT_DIR=$(CURDIR)/$(STAGES)/tt/spice python3 benches/driver_stages.py \
	  $(STAGES)/tt/stages $(STAGES)/tt/spec/window/tt_vrail_1.2 1.2

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/gated_ring.py

$(BUILD)/sequencer_cosim.vvp: rtl/sequencer_cosim.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_tb.vvp: tb/sequencer_tb.sv rtl/sequencer.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_tb -o $@ $^

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer_cosim.vvp $(BUILD)/sequencer_tb.vvp
