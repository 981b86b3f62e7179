# Predictor testbenches in Icarus

LOGIC_BENCH_BUILD := $(BUILD)/logic_bench
LOGIC_BENCHES := predictor_tb reset_tb

.PHONY: logic-bench logic-bench-run

logic-bench: $(addprefix $(LOGIC_BENCH_BUILD)/,$(addsuffix .vvp,$(LOGIC_BENCHES)))

$(LOGIC_BENCH_BUILD)/%.vvp: benches/logic/%.sv rtl/predictor.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@ $^

logic-bench-run: logic-bench
	vvp -n $(LOGIC_BENCH_BUILD)/predictor_tb.vvp
	vvp -n $(LOGIC_BENCH_BUILD)/reset_tb.vvp
