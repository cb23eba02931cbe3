# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of SIRTEN
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/sirten.toml

.PHONY: all stim offsets bitline logic test function crossings signoff clean

all: cosim stim offsets layout bitline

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
# Macro copy with known latch offsets
# ----------------------------------------------------------------------------
OFFSETS := build/offsets/sirten.spice

offsets: $(OFFSETS)

$(OFFSETS): benches/offsets.py cells/sirten.spice cells/sirten_core.spice
	$(PYTHON) benches/offsets.py build/offsets

# ----------------------------------------------------------------------------
# Read bitlines of the trim bench
# ----------------------------------------------------------------------------
ARRAY_PEX := build/extracted/sirten_array.spice
BITLINE   := build/extracted/sirten_rbl.spice

bitline: $(BITLINE)

$(ARRAY_PEX): $(LAYOUT_DIR)/sirten_array.gds cells/sirten_array.spice cells/sirten_bitcell.spice
	signoff extract $(CONFIG) sirten_array

$(BITLINE): scripts/cut_bitline.py $(ARRAY_PEX)
	$(PYTHON) scripts/cut_bitline.py $(ARRAY_PEX) $@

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

# Outside CI: each block's shortest bench at the corner crossings
crossings: all
	$(PYTHON) scripts/crossings.py 4

clean:
	rm -rf build
