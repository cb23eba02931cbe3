# ----------------------------------------------------------------------------
# cosim.mk    Verilator library of sirten_cal for d_cosim
# ----------------------------------------------------------------------------

COSIM_DIR     := build/cosim
COSIM_TOP     := sirten_cal_cosim
COSIM_LIBRARY := $(COSIM_DIR)/$(COSIM_TOP).so
COSIM_SOURCES := rtl/$(COSIM_TOP).v rtl/sirten_cal.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIBRARY)

# vlnggen builds in its working directory and exits with status 0 even when
# Verilator fails, so the old library is removed first and checked for after.
# Verilator starts every signal at 0 and sees no edge at time zero, so RST_N
# held low from the start would not reset the controller before the first
# CLK edge. --x-initial-edge turns the initial values into edges.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n vlnggen -- --x-initial-edge --top-module $(COSIM_TOP) \
	    $(abspath $(COSIM_SOURCES)) < /dev/null > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "cosim: $@ was not built"; exit 1; }

cosim-clean:
	rm -rf $(COSIM_DIR)
