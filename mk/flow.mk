# ----------------------------------------------------------------------------
# flow.mk    ORFS flow of sirten_cal and its figures
# ----------------------------------------------------------------------------

FLOW_WORK    := build/flow
FLOW_FINAL   := $(FLOW_WORK)/results/ihp-sg13g2/sirten_cal/base/6_final.odb
FLOW_SOURCES := rtl/sirten_cal.sv flow/config.mk flow/constraint.sdc flow/tracks.tcl flow/fastroute.tcl

.PHONY: flow flow-clean

flow: $(FLOW_FINAL)
	@$(PYTHON) scripts/flow_report.py $(FLOW_WORK)

# ORFS runs from its own Makefile inside build/flow, so every result, report
# and log lands there and nothing is written under $(FLOW_HOME). Its output
# goes to a log, since a "name = number" line in it would read as a figure.
$(FLOW_FINAL): $(FLOW_SOURCES) mk/flow.mk
	@test -n "$(FLOW_HOME)" || { echo "flow: FLOW_HOME is not set"; exit 1; }
	@rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	@$(MAKE) --no-print-directory -C $(FLOW_WORK) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(abspath flow/config.mk) NUM_CORES=2 finish > $(FLOW_WORK)/orfs.log 2>&1 \
	    || { tail -n 40 $(FLOW_WORK)/orfs.log; echo "flow: ORFS failed, see $(FLOW_WORK)/orfs.log"; exit 1; }
	@test -f $@ || { echo "flow: ORFS ended without $@"; exit 1; }

flow-clean:
	rm -rf $(FLOW_WORK)
