# Heron-wideband

PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build
COSIM := $(BUILD)/cosim/heron_cal
CORNERS := tt,ss_hot,ss_cold,ff_cold,tt_hot_reslow
CROSSINGS := ss_cold_reslow,ff_hot_lowv_reshigh,ff_hot_lowv_reslow,tt_cold_highv,ss_hot_reslow
BLOCK_BENCHES := stage1 stage2_chain replica_balance comparator startup bias_loop rf calibration

.PHONY: all cosim model test calibration rf signoff zopt layout code-sweep crossings model-records clean

all: cosim model

cosim: $(COSIM)

model: $(BUILD)/model/heron_lna.osdi

$(BUILD)/model/heron_lna.osdi: model/heron_lna.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

$(COSIM): rtl/heron_cal.sv rtl/heron_cal_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/heron_cal_cosim.sv rtl/heron_cal.sv

test: cosim
	$(PYTHON) -m pytest -q tests

calibration: cosim layout
	signoff sim signoff/heron.toml calibration --corner tt --samples 0

rf: layout
	signoff sim signoff/heron.toml rf --corner tt

signoff: cosim layout
	signoff run signoff/heron.toml

layout: $(BUILD)/gds/heron_core.gds

$(BUILD)/gds/heron_core.gds: layout/heron_core.py
	$(PYTHON_EXE) layout/heron_core.py $@

zopt:
	$(PYTHON) design/zopt.py

code-sweep: layout
	signoff sim signoff/heron.toml code_sweep --corner $(CORNERS) -j 2 --out $(BUILD)/code_sweep
	$(PYTHON) -m design.code_sweep $(BUILD)/code_sweep/spec/code_sweep > doc/code_sweep.md

crossings: cosim layout
	signoff sim design/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 --out $(BUILD)/crossings
	$(PYTHON) -m design.crossings $(BUILD)/crossings > doc/crossings.md

model-records: layout
	signoff sim signoff/heron.toml model --corner tt --samples 0 --out $(BUILD)/model_records
	$(PYTHON) -m design.model_records $(BUILD)/model_records/spec/model/tt > doc/model_records.md

clean:
	rm -rf $(BUILD)
