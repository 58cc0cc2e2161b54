# Sentank build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl gmid coil test signoff check calibrate clean

all: rtl gmid coil

# install the Python packages the tests use
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest

# compile the calibration logic for d_cosim
rtl: build/rtl/sentank_cal.vvp

build/rtl/sentank_cal.vvp: rtl/sentank_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# gm/ID tables from the kit's models
gmid:
	$(PYTHON) -m sentank.gmid --out build/gmid

# coil netlist, compared with the committed one by signoff's rebuilt check
coil:
	mkdir -p build/coil
	$(PYTHON) -m sentank.coil --emit build/coil/sentank_coil.spice

test: setup all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# main job: calibrate the whole circuit at typical and print its figures
calibrate: setup all
	signoff sim signoff/sentank.toml calibrate --corner tt --samples 0

clean:
	rm -rf build
