# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of SIRTEN
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/sirten.toml

.PHONY: all stim logic test function signoff clean

all: cosim stim layout

include mk/*.mk

# ----------------------------------------------------------------------------
# Stimulus of the macro benches
# ----------------------------------------------------------------------------
STIM := $(addprefix build/stim/,function.spice pattern.spice ones.spice checkerboard.spice access.spice)

stim: $(STIM)

build/stim/%.spice: benches/sequence.py
	mkdir -p build/stim
	$(PYTHON) benches/sequence.py $* $@

# ----------------------------------------------------------------------------
# Controller testbench in Icarus
# ----------------------------------------------------------------------------
LOGIC := build/logic/sirten_cal_tb.vvp

$(LOGIC): tests/cases/sirten_cal_tb.sv rtl/sirten_cal.sv
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

logic: $(LOGIC)
	@vvp -n $(LOGIC)

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests

function: all
	signoff sim $(CONFIG) function --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
