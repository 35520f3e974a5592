# ------------------------------------------------------------------------------
# Makefile  build and demonstration targets of the meter
# ------------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall

BUILD    := build

.PHONY: all seq seq-demo logic setup layout layout-plot lvs-copy flow chain record-plot records test tolerance clean

all: seq layout

# --- sequencer ----------------------------------------------------------------

# cells/sequencer.sp loads build/sequencer.vvp into ngspice's d_cosim
seq: $(BUILD)/sequencer.vvp

$(BUILD)/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_demo.vvp: rtl/sequencer.sv rtl/sequencer_demo_tb.sv | $(BUILD)
	$(IVERILOG) $(IVFLAGS) -s sequencer_demo_tb -o $@ $^

seq-demo: $(BUILD)/sequencer_demo.vvp
	$(VVP) -n $<

# The sequencer's self-checking testbench, as the logic bench runs it
logic: | $(BUILD)
	SIGNOFF_DIR=$(BUILD)/logic bash benches/logic.sh

# --- layout -------------------------------------------------------------------

PYTHON_EXE ?= python3
LAYOUT     := $(BUILD)/layout

# The drawn core, from source; no GDS is committed
layout: | $(BUILD)
	$(PYTHON_EXE) layout/core.py $(LAYOUT)

# doc/layout.png from the drawn core (needs klayout.lay)
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/layout.png

# --- benches ------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/nakim.toml

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Every configuration in signoff/, the locked limits aside
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The whole chain at typical: its seven records, the readings and the gain
chain: setup seq layout
	$(SIGNOFF) sim $(CONFIG) chain --corner typical

# doc/record.png from the chain run at typical (needs matplotlib)
record-plot: chain
	PYTHONPATH=. $(PYTHON) doc/plot_record.py build/signoff/nakim.sim.chain/spec/chain/typical/chain.txt doc/record.png

# CPU time of a record, and the balanced reading at reltol and at half of it
tolerance: seq layout
	bash benches/tolerance.sh

# The kit's own LVS of the copy with its isolated well
lvs-copy: layout
	bash layout/lvs_copy.sh

# The sequencer through the stock OpenROAD flow, in build/flow
flow:
	bash flow/run.sh

# Four-pair records that the sign-off run holds, counted from its configuration
records:
	$(PYTHON) -m nakim.cirecords $(CONFIG)

# The project's own tests, then every check of every configuration
test: setup seq layout
	$(PYTHON) -m nakim.cirecords $(CONFIG)
	$(PYTHON) -m pytest -q tests
	bash layout/lvs_copy.sh
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

# --- datasheet ----------------------------------------------------------------

PYTHON_PLOT ?= python3
RUN         ?= build/signoff/nakim
LABEL       ?=

.PHONY: datasheet

# Generated parts of doc/datasheet.md and the curves in doc/datasheet/ from the
# whole sign-off run in RUN, named by LABEL (needs matplotlib in PYTHON_PLOT)
datasheet: layout
	@test -n "$(LABEL)" || { echo "make datasheet needs LABEL, the name of the run in $(RUN)" >&2; exit 2; }
	PYTHON_EXE=$(PYTHON_EXE) $(PYTHON_PLOT) doc/datasheet.py $(RUN) --label "$(LABEL)" \
	    --model $(BUILD)/model --layout $(LAYOUT)

# --- housekeeping -------------------------------------------------------------

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer.vvp $(BUILD)/sequencer_demo.vvp
	rm -rf $(BUILD)/logic $(BUILD)/mutants

# --- crossings and mismatch records, outside CI ----------------------------------

CROSSINGS        := crossings/crossings.toml
CROSSING_CORNERS := ss_cold_low,ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high
CROSSING_BENCHES := ratio stability startup nonoverlap clamp_offset overvoltage copy_alone integrator_alone capbank_alone chain
OFFSET_METER     := $(BUILD)/offset/meter.sp
JOBS             ?= 5

.PHONY: crossings mismatch

# signoff sim exits 1 for a missed row, which the tables record, and 2 for a failed run

# Block benches and the chain at the crossings, and case C2 over mismatch, into doc/crossings.md
crossings: setup seq layout
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 \
	    --out $(BUILD)/crossings -j $(JOBS) || [ $$? -eq 1 ] || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) headroom --corner ss_passives_low --samples 16 \
	    --out $(BUILD)/headroom -j $(JOBS) || [ $$? -eq 1 ] || status=1; \
	$(PYTHON) crossings/table.py doc/crossings.md --runs $(BUILD)/crossings --headroom $(BUILD)/headroom \
	    --benches "$(CROSSING_BENCHES)" --corners $(CROSSING_CORNERS) || status=1; \
	exit $$status

# The top cell with 10 mV in series with the accumulator OTA's INP, for the offset bench
$(OFFSET_METER): cells/meter.sp
	mkdir -p $(@D)
	sed -e '1i * deliberate test copy: 10 mV in series with the accumulator OTA input, from make mismatch' \
	    -e 's/^Xota\( *\)SUMP /Xota\1SUMP_OFFSET /' \
	    -e '/^Xota /a Vota_offset SUMP_OFFSET SUMP 10m' $< > $@.tmp
	grep -q '^Xota *SUMP_OFFSET ' $@.tmp && grep -q '^Vota_offset SUMP_OFFSET SUMP 10m$$' $@.tmp
	mv $@.tmp $@

# Copy ratio spread, balanced record at 70 C, OTA offset and late gate records, into doc/mismatch.md
mismatch: setup seq layout $(OFFSET_METER)
	status=0; \
	$(SIGNOFF) sim $(CROSSINGS) ratio_spread --corner typical --samples 30 \
	    --out $(BUILD)/mismatch/ratio -j $(JOBS) || [ $$? -eq 1 ] || status=1; \
	$(SIGNOFF) sim $(CROSSINGS) residual --corner fast,ff_hot_low --samples 0 \
	    --out $(BUILD)/mismatch/residual -j 2 & residual=$$!; \
	$(SIGNOFF) sim $(CROSSINGS) chain offset late_gate --corner typical \
	    --out $(BUILD)/mismatch/records -j 3 & records=$$!; \
	wait $$residual || [ $$? -eq 1 ] || status=1; \
	wait $$records || [ $$? -eq 1 ] || status=1; \
	$(PYTHON) crossings/mismatch.py $(BUILD)/mismatch/ratio $(BUILD)/mismatch/residual \
	    $(BUILD)/mismatch/records doc/mismatch.md || status=1; \
	exit $$status

# --- model records, outside CI -----------------------------------------------------

MODEL_FITS   ?= build/signoff/nakim/spec/model
MODEL_LABEL  ?=
MODEL_SPREAD := $(BUILD)/model/spread
MODEL_BUDGET := $(BUILD)/budget

.PHONY: model-spread budget-check model-records

# The model's block fits over 30 mismatch samples at typical
model-spread: setup seq layout
	$(SIGNOFF) sim $(CROSSINGS) model_spread --corner typical --samples 30 \
	    --out $(MODEL_SPREAD) -j $(JOBS)

# The model's budget, readout residue fitted, beside balanced transistor records
# at 15 and 150 uA, at the three sign-off corners
budget-check: setup seq layout
	$(SIGNOFF) sim $(CROSSINGS) budget_check --corner typical,slow,fast --samples 0 \
	    --out $(MODEL_BUDGET) -j 3

# Linearity to +-5 %, gain in ten steps, the balanced residual over 1000 draws,
# 1000 pairs on one electrode and the budget check, through the model fitted in
# MODEL_FITS, the spread of make model-spread and the run of make budget-check,
# into build/model and doc/model_records.md
model-records:
	$(PYTHON) -m nakim.longrecords $(MODEL_FITS) $(MODEL_SPREAD)/spec/model_spread \
	    $(MODEL_BUDGET)/spec/budget_check $(BUILD)/model doc/model_records.md "$(MODEL_LABEL)"

# --- sequencer mutants and record pair, outside CI -------------------------------

.PHONY: mutants record-pair

# Planted slips of the sequencer against its testbench, into doc/mutants.md
mutants: | $(BUILD)
	MUTANTS_DIR=$(BUILD)/mutants bash benches/mutants.sh doc/mutants.md

# Two balanced records at 15 uA in one run, at the three sign-off corners
record-pair: setup seq layout
	$(SIGNOFF) sim $(CROSSINGS) record_pair --corner typical,slow,fast --samples 0 \
	    --out $(BUILD)/record_pair -j 3
