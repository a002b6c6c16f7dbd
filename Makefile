# RIDAL build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ridal.toml
RTL := $(sort $(wildcard rtl/*.sv))
export TMPDIR ?= /tmp
export MPLCONFIGDIR ?= $(CURDIR)/build/mpl

.PHONY: all setup lock main cases crossings plots rtl test pytest signoff pending clean

# main job: the whole loop and the oscillator at typical, and their plots
all: setup
	$(MAKE) --no-print-directory main plots

# Python packages, once for each change of requirements.txt
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

lock:
	$(SIGNOFF) sim $(CONFIG) lock --corner tt

# the lock bench and the osc bench that the plots read, side by side
main:
	$(SIGNOFF) sim $(CONFIG) lock osc --corner tt -j 3

# recorded whole-loop runs too long for every CI run (signoff/cases.toml)
cases:
	$(SIGNOFF) sim signoff/cases.toml freerun --corner tt,slow,fast -j 3
	$(SIGNOFF) sim signoff/cases.toml lock_late --corner tt

# each block's shortest bench at the corner crossings (signoff/crossings.toml)
CROSSING_CORNERS := slow_cold,fast_hot,slow_rlow,fast_rhigh
CROSSING_BENCHES := pfd_pump bbpd vpref tracking divider osc
CROSSING_CORES ?= 4

crossings:
	mkdir -p build
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  -j $(CROSSING_CORES) --out build/crossings 2>&1 | tee build/crossings.log

plots:
	$(PYTHON) scripts/plots.py

# logic, compiled and synthesised from source
rtl: build/rtl/ctrl.vvp build/rtl/synth.log

build/rtl/ctrl.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s ctrl $(RTL)

build/rtl/synth.log: $(RTL)
	mkdir -p build/rtl
	yosys -q -l $@ -p "read_slang $(RTL); synth -top ctrl; check -assert; stat" > /dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	mkdir -p build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the Python tests run beside signoff, whose lock bench is the longest job
test: setup rtl
	$(MAKE) --no-print-directory -j2 -O pytest signoff
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
