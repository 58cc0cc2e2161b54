# Sentank build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup rtl model gmid coil layout extract layout-plot flow test signoff check pending calibrate crossings clean

all: rtl model gmid coil layout extract

# install the Python packages the tests and the layout use
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check pytest gdstk klayout

# compile the calibration logic for d_cosim
rtl: build/rtl/sentank_cal.vvp

build/rtl/sentank_cal.vvp: rtl/sentank_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# compile the oscillator's Verilog-A model for ngspice
model: build/model/sentank_osc.osdi

build/model/sentank_osc.osdi: model/sentank_osc.va
	mkdir -p build/model
	openvaf $< -o $@

# gm/ID tables from the kit's models
gmid:
	$(PYTHON) -m sentank.gmid --out build/gmid

# coil netlist, compared with the committed one by signoff's rebuilt check
coil:
	mkdir -p build/coil
	$(PYTHON) -m sentank.coil --emit build/coil/sentank_coil.spice

# layouts from the kit's PCells, each checked by its own configuration
# signoff/CELL.toml; layout-core, layout-detector and so on draw one
LAYOUTS := core detector comparator bias

layout: $(LAYOUTS:%=layout-%)

layout-%:
	$(PYTHON) layout/sentank_$*.py

# netlists of the drawn blocks that every bench simulates: Magic's extraction
# through signoff, with the fingers of each device merged back into one, and
# the resistor bodies folded into their resistors
extract: $(LAYOUTS:%=layout-%)
	signoff extract layout/magic.toml $(LAYOUTS:%=sentank_%)
	$(PYTHON) -m sentank.extraction build/extracted/sentank_core.spice build/core/sentank_core.spice
	$(PYTHON) -m sentank.extraction build/extracted/sentank_detector.spice \
		build/detector/sentank_detector.spice --fold-floating
	$(PYTHON) -m sentank.extraction build/extracted/sentank_comparator.spice \
		build/comparator/sentank_comparator.spice
	$(PYTHON) -m sentank.extraction build/extracted/sentank_bias.spice \
		build/bias/sentank_bias.spice --fold-floating

# pictures of the layouts for the documents
layout-plot: layout
	$(PYTHON) doc/plot_layout.py $(LAYOUTS:%=sentank_%)

# logic through the kit's stock OpenROAD flow, timed at its slow and fast corners
flow:
	sh flow/run.sh

test: setup all
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# tests and every configuration, then the CPU time of all that ran (user and
# system, children included) and the wall time; the status is the checks' own
check:
	@mkdir -p build; start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory test signoff || status=1; \
	end=$$(date +%s); \
	times > build/check.times; \
	awk -v wall=$$((end - start)) ' \
	  function seconds(text) { sub(/s$$/, "", text); split(text, part, "m"); return part[1] * 60 + part[2] } \
	  NR == 2 { user = seconds($$1); kernel = seconds($$2); \
	    printf "check: CPU %.0f s (user %.0f s, system %.0f s), wall %d s\n", user + kernel, user, kernel, wall }' \
	  build/check.times; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

# the open items that signoff runs and prints as pending
pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# main job: calibrate the whole circuit at typical and print its figures
calibrate: setup all
	signoff sim signoff/sentank.toml calibrate --corner tt --samples 0

# Model records too long for CI: a calibration at every capacitor code at each
# corner and a bead sweep, written to doc/records.md with their failures
records: all
	$(PYTHON) -m sentank.records --out doc/records

# datasheet curves from the records and the layout
plots: layout
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) doc/plot_datasheet.py
	$(PYTHON) doc/plot_layout.py $(LAYOUTS:%=sentank_%)

# Crossed corners, outside CI's whole runs. Each bench runs its crossings in
# turn, because signoff sim empties the bench's folder on every run.
CROSSINGS := ss_hv_cold ss_lv_hot ff_lv_hot ff_hv_cold ss_cold_passives_bcs ff_hot_passives_wcs
CROSSING_BENCHES := startup tuning comparator core detector dac bank
CALIBRATE_CORNER ?= ss_cold_passives_bcs

# run the block benches two at a time, then one calibration at the closest crossing;
# a missed row or a run that prints no figure fails the target, with every log kept
crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	@status=0; \
	$(MAKE) --no-print-directory -k -j2 $(CROSSING_BENCHES:%=crossing-%) || status=1; \
	$(MAKE) --no-print-directory crossing-calibrate CROSSINGS=$(CALIBRATE_CORNER) || status=1; \
	grep -h "^row " build/crossings/*.log; \
	exit $$status

# run one bench at each named crossing and keep its log
crossing-%:
	@test -n "$(strip $(CROSSINGS))" || { echo "crossings: no crossing named for $*"; exit 1; }
	@status=0; for corner in $(CROSSINGS); do \
	  echo "signoff sim corners/crossings.toml $* --corner $$corner --samples 0"; \
	  signoff sim corners/crossings.toml $* --corner $$corner --samples 0 \
	    > build/crossings/$*.$$corner.log 2>&1 || { echo "crossings: $* at $$corner failed or missed a row"; status=1; }; \
	done; exit $$status

clean:
	rm -rf build
