# Model sweeps and datasheet plots, outside CI

SWEEPS_CONFIG  := sweeps/sweeps.toml
SWEEPS_OUT     ?= $(BUILD)/sweeps
SWEEPS_CORNERS ?= tt ss_cold ff_hot
SWEEPS_JOBS    ?= 2
SWEEPS_REPORT  := doc/sweeps.md
SWEEPS_PLOT    := doc/plots/sndr_vs_level.png
SWEEPS_PYTHON  := /usr/bin/python3

SWEEPS_EMPTY :=
SWEEPS_SPACE := $(SWEEPS_EMPTY) $(SWEEPS_EMPTY)
SWEEPS_COMMA := ,
SWEEPS_FIRST := $(firstword $(SWEEPS_CORNERS))
sweeps_csv    = $(SWEEPS_OUT)/spec/sweep/$(1)/sweep.csv
sweeps_command = signoff sim $(SWEEPS_CONFIG) sweep \
  --corner $(subst $(SWEEPS_SPACE),$(SWEEPS_COMMA),$(strip $(SWEEPS_CORNERS))) -j $(SWEEPS_JOBS) --out $(SWEEPS_OUT)

MODEL_PLOT_OUT    ?= $(BUILD)/model_plot
MODEL_PLOT_CORNER ?= ss_cold
MODEL_PLOT         := doc/plots/model_spectrum.png

.PHONY: sweeps sweeps-test model-plot

# The report and the plot are written even when a level or a corner failed,
# so that the miss is recorded, and the target then fails with signoff.
sweeps: netlists model
	@date=$$(date -u '+%Y-%m-%d'); start=$$(date +%s); \
	echo '$(sweeps_command)'; \
	$(sweeps_command); status=$$?; \
	$(SWEEPS_PYTHON) sweeps/sweep_report.py --out $(SWEEPS_REPORT) --date "$$date" \
	  --seconds $$(( $$(date +%s) - start )) --status $$status --command '$(strip $(sweeps_command))' \
	  $(foreach corner,$(SWEEPS_CORNERS),$(corner)=$(call sweeps_csv,$(corner))) || status=1; \
	$(SWEEPS_PYTHON) tools/plot_sweeps.py $(call sweeps_csv,$(SWEEPS_FIRST)) --corner $(SWEEPS_FIRST) \
	  --out $(SWEEPS_PLOT) || status=1; \
	exit $$status

sweeps-test:
	$(SWEEPS_PYTHON) -m unittest -v tests/test_sweeps.py

# Narrowband spectrum of the sample with the lowest SNDR
model-plot: netlists model
	signoff sim signoff/rodvoiceadc.toml model --corner $(MODEL_PLOT_CORNER) --samples 8 -j 2 --out $(MODEL_PLOT_OUT)
	$(SWEEPS_PYTHON) tools/plot_spectrum.py $(MODEL_PLOT_OUT)/spec/model/$(MODEL_PLOT_CORNER)_sample_*/record_narrow.txt \
	  --cycles 65536 --rate 1e6 --bin 67 --band 300 3400 --out $(MODEL_PLOT)
