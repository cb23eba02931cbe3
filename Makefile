# ----------------------------------------------------------------------------
# Makefile    build, benches and sign-off of SIRTEN
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/sirten.toml

.PHONY: all stim test function signoff clean

all: cosim stim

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
