# model rules, included by the top-level Makefile; paths are relative to the project root.

.PHONY: model-offset sar-record

# offset sigma of the model, the worst offset_sigma figure of a sign-off run
MODEL_OFFSET_VALUES ?= build/signoff/comparator/spec/values.csv
MODEL_OFFSET_RUN ?= signoff run signoff/comparator.toml
model-offset:
	$(PYTHON) scripts/model_offset.py $(MODEL_OFFSET_VALUES) "$(MODEL_OFFSET_RUN)" model/offset.params

# SAR conversion of a ramp on the model at tt, outside CI; the model bench fits the parameters first
SAR_DIR := build/sar
SAR_PARAMS := build/signoff/comparator.sim.model/spec/model/tt/comparator_tt.params
SAR_SOURCES := rtl/sequencer.sv model/comparator_model.sv model/sar_bench.sv
sar-record: layout
	signoff sim signoff/comparator.toml model --corner tt
	mkdir -p $(SAR_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(SAR_DIR)/sar_bench.vvp $(SAR_SOURCES)
	vvp -n $(SAR_DIR)/sar_bench.vvp +comparator_params=$(SAR_PARAMS) +codes=$(SAR_DIR)/codes.txt
	$(PYTHON) scripts/sar_record.py $(SAR_DIR)/codes.txt $(SAR_PARAMS) doc/records/sar.md "make sar-record"
