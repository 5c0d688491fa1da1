# Heron-wideband

BUILD := build

# Python packages live in a virtual environment under build/, so a system Python that refuses pip
# installs (PEP 668) still serves. The benches that signoff starts find it first on PATH.
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
COSIM := $(BUILD)/cosim/heron_cal
CORNERS := tt,ss_hot,ss_cold,ff_cold,tt_hot_reslow
CROSSINGS := ss_cold_reslow,ff_hot_lowv_reshigh,ff_hot_lowv_reslow,tt_cold_highv,ss_hot_reslow
BLOCK_BENCHES := stage1 stage2_chain replica_balance comparator startup bias_loop rf calibration

.PHONY: all venv cosim model test calibration rf logic flow signoff zopt layout merged code-sweep crossings mismatch model-records rc-record datasheet clean

# The commit that a record in doc/ was made from, marked when the tree outside doc/ differs from it
RECORD_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc' || echo ' with uncommitted changes')

all: cosim model

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

cosim: $(COSIM)

model: $(BUILD)/model/heron_lna.osdi

$(BUILD)/model/heron_lna.osdi: model/heron_lna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

$(COSIM): rtl/heron_cal.sv rtl/heron_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/heron_cal_cosim.sv rtl/heron_cal.sv

test: venv cosim
	$(PYTHON) -m pytest -q tests

calibration: venv cosim merged
	signoff sim signoff/heron.toml calibration --corner tt --samples 0

rf: venv merged
	signoff sim signoff/heron.toml rf --corner tt

logic: venv
	$(PYTHON) benches/logic.py

signoff: venv cosim merged
	signoff run signoff/heron.toml

layout: $(BUILD)/gds/heron_core.gds

$(BUILD)/gds/heron_core.gds: layout/heron_core.py | $(VENV)/installed
	$(PYTHON) layout/heron_core.py $@

# The benches simulate Magic's extraction with its parallel fingers merged; merged= keeps
# signoff extract from handing back the merged netlist itself.
merged: $(BUILD)/merged/heron_core.spice

$(BUILD)/merged/heron_core.spice: $(BUILD)/gds/heron_core.gds design/merge_fingers.py cells/heron_core.spice \
		cells/lna_stage1.spice cells/lna_stage2.spice cells/bias_mirror.spice
	signoff extract signoff/heron_core.toml heron_core -D merged= --to $(BUILD)/magic --out $(BUILD)/magic/log
	$(PYTHON) -m design.merge_fingers $(BUILD)/magic/heron_core.spice $(BUILD)/gds/heron_core.stress.json $@

zopt: venv
	RECORD_COMMIT='$(RECORD_COMMIT)' $(PYTHON) -m design.zopt

code-sweep: venv merged
	signoff sim signoff/heron.toml code_sweep --corner $(CORNERS) -j 2 --out $(BUILD)/code_sweep
	RECORD_COMMIT='$(RECORD_COMMIT)' $(PYTHON) -m design.code_sweep $(BUILD)/code_sweep/spec/code_sweep > doc/code_sweep.md

crossings: venv cosim merged
	signoff sim design/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 --out $(BUILD)/crossings \
		|| echo "note: signoff sim reported a missed row or a failed run; the record lists both"
	RECORD_COMMIT='$(RECORD_COMMIT)' $(PYTHON) -m design.crossings $(BUILD)/crossings > doc/crossings.md

# CI's mismatch samples of the calibration bench, with the rf bench on the same seeds, and 24
# samples of the comparator bench at tt
mismatch: venv cosim merged
	signoff sim signoff/heron.toml calibration rf --corner tt,ss_hot,ss_cold,ff_cold --samples 8 -j 2 --out $(BUILD)/mismatch \
		|| echo "note: signoff sim reported a missed row or a failed run; the record lists both"
	signoff sim signoff/heron.toml comparator --corner tt --samples 24 -j 2 --out $(BUILD)/mismatch_comparator
	RECORD_COMMIT='$(RECORD_COMMIT)' $(PYTHON) -m design.mismatch $(BUILD)/mismatch $(BUILD)/mismatch_comparator > doc/mismatch.md

flow:
	$(PYTHON) benches/flow.py

model-records: venv merged
	signoff sim signoff/heron.toml model --corner tt,ss_hot,ss_cold,ff_cold,tt_hot_reslow --samples 0 -j 2 \
		--out $(BUILD)/model_records
	RECORD_COMMIT='$(RECORD_COMMIT)' $(PYTHON) -m design.model_records $(BUILD)/model_records/spec/model > doc/model_records.md

# The rf bench at tt and ss_hot on the C-only merged netlist that CI simulates and on Magic's RC
# extraction of the core with every finger kept and given its stress, outside CI; the record
# compares the two. The RC netlist carries its own paths, so the benches' estimates are set to none.
rc-record: venv merged
	signoff sim signoff/heron.toml rf --corner tt,ss_hot --samples 0 -j 2 --out $(BUILD)/rc_record/c \
		|| echo "note: signoff sim reported a missed row or a failed run; the record refuses a failed run"
	signoff extract signoff/heron.toml heron_core -D parasitics=rc -D merged= --to $(BUILD)/rc_record/magic \
		--out $(BUILD)/rc_record/magic/log
	$(PYTHON) -m design.merge_fingers --fingers $(BUILD)/rc_record/magic/heron_core.spice \
		$(BUILD)/gds/heron_core.stress.json $(BUILD)/rc_record/heron_core_rc.spice
	signoff sim signoff/heron.toml rf --corner tt,ss_hot --samples 0 -j 2 -D parasitics=rc \
		-D merged=$(BUILD)/rc_record/heron_core_rc.spice -D core_paths=design/rc_paths.spice --out $(BUILD)/rc_record/rc \
		|| echo "note: signoff sim reported a missed row or a failed run; the record refuses a failed run"
	RECORD_COMMIT='$(RECORD_COMMIT)' $(PYTHON) -m design.rc_record $(BUILD)/rc_record/c $(BUILD)/rc_record/rc > doc/rc_record.md

# After signoff run on both configurations; RUN names that run in the datasheet and the README
datasheet: venv
	test -n "$(RUN)" || { echo "make datasheet RUN='the run that made the figures'" >&2; exit 1; }
	$(PYTHON) -m design.datasheet $(BUILD)/signoff/heron/spec $(BUILD)/signoff/heron_core/spec "$(RUN)"

clean:
	rm -rf $(BUILD)
