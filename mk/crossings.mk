# Corner crossings: each block's short benches once, outside CI

CROSSINGS_CONFIG := signoff/rodvoiceadc.toml
CROSSINGS_OUT    := $(BUILD)/crossings
CROSSINGS_REPORT := doc/crossings.md
CROSSINGS_JOBS   ?= 2

# Every bench of the configuration except the whole-converter runs and the
# logic, whose rows hold at tt alone or at no corner
CROSSINGS_SKIP    := track agreement power power_narrow logic_cosim logic reset flow
CROSSINGS_SKIPPED := the whole-converter benches (track, agreement, power, power_narrow), which are too long, and the logic's benches (logic_cosim, logic, reset, flow), whose rows hold at tt alone or at no corner
CROSSINGS_BENCHES ?= $(filter-out $(CROSSINGS_SKIP),$(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(CROSSINGS_CONFIG)))

# Each crossing is a configuration, a corner and the --at settings on top of it
CROSSINGS := ss_cold_1v98 ff_cold_1v62 ff_cold_1v98 ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high

ss_cold_1v98.config   := $(CROSSINGS_CONFIG)
ss_cold_1v98.corner   := ss_cold
ss_cold_1v98.at       := vdd=1.98
ff_cold_1v62.config   := $(CROSSINGS_CONFIG)
ff_cold_1v62.corner   := ff_hot
ff_cold_1v62.at       := temp=-40 vdd=1.62
ff_cold_1v98.config   := $(CROSSINGS_CONFIG)
ff_cold_1v98.corner   := ff_hot
ff_cold_1v98.at       := temp=-40
ff_hot_1v62.config    := $(CROSSINGS_CONFIG)
ff_hot_1v62.corner    := ff_hot
ff_hot_1v62.at        := vdd=1.62
ss_cold_rc_low.config := crossings/passives.toml
ss_cold_rc_low.corner := ss_cold_rc_low
ss_cold_rc_low.at     :=
ff_hot_rc_high.config := crossings/passives.toml
ff_hot_rc_high.corner := ff_hot_rc_high
ff_hot_rc_high.at     :=

# The benches of mismatch rows take two samples, the fewest that signoff
# runs, so that those rows keep their own figure. --samples on any other
# bench would add mismatch runs that no row reads.
CROSSINGS_SAMPLED := offset dac_inl model

crossing_command = signoff sim $($(1).config) $(2) --corner $($(1).corner) \
  $(addprefix --at ,$($(1).at)) $(if $(filter $(2),$(CROSSINGS_SAMPLED)),--samples 2) \
  -j 1 --out $(CROSSINGS_OUT)/$(1)/$(2)

CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach bench,$(CROSSINGS_BENCHES),crossing-run/$(crossing)/$(bench)))

.PHONY: crossings crossings-runs crossings-report $(CROSSING_RUNS)

# A missed row or a failed run is left for the report to list, so every run
# exits cleanly here.
$(CROSSING_RUNS): crossing-run/%:
	@mkdir -p $(CROSSINGS_OUT)/$(*D)
	@echo '$(call crossing_command,$(*D),$(*F))' > $(CROSSINGS_OUT)/$*.cmd
	@echo "crossing $(*D): $(*F)"
	@$(call crossing_command,$(*D),$(*F)) > $(CROSSINGS_OUT)/$*.log 2>&1 || true

crossings-runs: $(CROSSING_RUNS)

crossings-report:
	tclsh tools/crossings_report.tcl --runs $(CROSSINGS_OUT) --out $(CROSSINGS_REPORT) \
	  --crossings "$(CROSSINGS)" --benches "$(CROSSINGS_BENCHES)" --skipped "$(CROSSINGS_SKIPPED)" \
	  $(if $(CROSSINGS_SECONDS),--seconds $(CROSSINGS_SECONDS) --jobs $(CROSSINGS_JOBS))

# The runs go through a make of their own so that -j stays at CROSSINGS_JOBS
# whatever the outer make was given. The bench list is passed down because
# the configuration can gain a bench while the runs go on.
crossings: build
	rm -rf $(CROSSINGS_OUT)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -j$(CROSSINGS_JOBS) crossings-runs CROSSINGS_BENCHES="$(CROSSINGS_BENCHES)" || exit 1; \
	$(MAKE) --no-print-directory crossings-report CROSSINGS_BENCHES="$(CROSSINGS_BENCHES)" \
	  CROSSINGS_SECONDS=$$(( $$(date +%s) - start ))
