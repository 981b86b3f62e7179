# Real-number model under Verilator, its spectrum measurement and tests

BUILD ?= build
MODEL_BUILD := $(BUILD)/model
MODEL_SOURCES := model/rodvoiceadc_model.sv rtl/predictor.sv model/harness.cpp
SPECTRUM_PYTHON := /usr/bin/python3

.PHONY: model spectrum-test

model: $(MODEL_BUILD)/rodvoiceadc_model

# -O2 and no -march=native, which gcc 12.2 miscompiles on some hosts
$(MODEL_BUILD)/rodvoiceadc_model: $(MODEL_SOURCES)
	@mkdir -p $(MODEL_BUILD)
	verilator --cc --exe --build -j 2 -Wall --top-module rodvoiceadc_model \
	  -Mdir $(MODEL_BUILD)/obj -o $(abspath $@) -CFLAGS -O2 $(MODEL_SOURCES) \
	  >$(MODEL_BUILD)/verilator.log 2>&1 || { cat $(MODEL_BUILD)/verilator.log; exit 1; }

spectrum-test:
	$(SPECTRUM_PYTHON) -m unittest -v tests/test_spectrum.py
