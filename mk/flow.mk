# Predictor through the stock OpenROAD flow

FLOW_WORK := $(BUILD)/flow
FLOW_FINAL := $(FLOW_WORK)/results/sky130hd/predictor/base/6_final.odb
FLOW_SOURCES := rtl/predictor.sv $(wildcard flow/*.mk flow/*.sdc flow/run_flow.tcl flow/restore_clock.tcl)

.PHONY: flow flow-test flow-clean

flow: $(FLOW_FINAL)

$(FLOW_FINAL): $(FLOW_SOURCES)
	@test -f $(FLOW_HOME)/Makefile || { echo "FLOW_HOME=$(FLOW_HOME) holds no OpenROAD flow scripts: set FLOW_HOME"; exit 1; }
	@mkdir -p $(FLOW_WORK)
	tclsh flow/run_flow.tcl > $(FLOW_WORK)/flow.log 2>&1 || { tail -40 $(FLOW_WORK)/flow.log; exit 1; }
	@tail -1 $(FLOW_WORK)/flow.log

flow-test:
	tclsh tests/test_flow_report.tcl

flow-clean:
	rm -rf $(FLOW_WORK)
