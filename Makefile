# ------------------------------------------------------------------------------
# Makefile  build and demonstration targets of the meter
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

BUILD    := build

.PHONY: all seq seq-demo setup chain record-plot test tolerance clean

all: seq

# --- sequencer ----------------------------------------------------------------

# cells/sequencer.sp loads build/sequencer.vvp into ngspice's d_cosim
seq: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_demo.vvp: rtl/sequencer.sv rtl/sequencer_demo_tb.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_demo_tb -o $@ $^

seq-demo: $(BUILD)/sequencer_demo.vvp
	$(VVP) -n $<

# --- benches ------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/nakim.toml

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The whole chain at typical: +1 % and -1 % records at 150 uA and the gain
chain: seq
	$(SIGNOFF) sim $(CONFIG) chain --corner typical

# doc/record.png from the chain run at typical (needs matplotlib)
record-plot: chain
	PYTHONPATH=. $(PYTHON) doc/plot_record.py build/signoff/nakim.sim.chain/spec/chain/typical/chain.txt doc/record.png

# CPU time of a record, and the balanced reading at reltol and at half of it
tolerance: seq
	bash benches/tolerance.sh

# The project's own tests, then every check of the configuration
test: setup seq
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)

# --- housekeeping -------------------------------------------------------------

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer.vvp $(BUILD)/sequencer_demo.vvp
