# cairn-thermo

PYTHON ?= python3
CONFIG := signoff/tsense.toml
COSIM := build/sar_fsm_cosim.so
export TMPDIR ?= /tmp

.PHONY: all netlists layout sim test pytest signoff convert crossings clean

all: netlists layout $(COSIM)

# Regenerate the typed-out netlists from their scripts
netlists:
	$(PYTHON) spice/gen_ptat_core.py
	$(PYTHON) spice/gen_dac.py

# Draw the analog leaves into build/layout
layout:
	$(PYTHON) layout/core.py

# Build the FSM for d_cosim; vlnggen writes into the current folder
$(COSIM): rtl/sar_fsm_cosim.v rtl/sar_fsm.sv
	mkdir -p build
	rm -f build/inputs.h
	cd build && ngspice vlnggen -- --x-initial-edge ../rtl/sar_fsm_cosim.v ../rtl/sar_fsm.sv > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f $(COSIM)

# Run the whole sensor from power-up at the typical corner
sim: all
	signoff sim $(CONFIG) sensor --corner tt

# Fit the VPTAT-to-temperature conversion at the typical corner
convert: all
	$(PYTHON) -m bench.fit_convert

# Run each block's shortest bench at the crossings of the specification's ranges, outside CI.
# Each corner is run at its own temperature, without mismatch; logs go to build/crossings.
CROSSING_CORNERS := ss_cold:-40 ss_cold_low_rc:-40 ss_hot_low_rc:85 ff_hot_low_supply:85 \
	ff_cold_high_rc:-40 ff_hot_high_rc:85
CROSSING_BENCHES := headroom loop offset temperature calib sensor

crossings: all
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for entry in $(CROSSING_CORNERS); do \
	  corner=$${entry%%:*}; temp=$${entry##*:}; \
	  echo "crossing: $$bench at $$corner, $$temp C"; \
	  signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 --at temp=$$temp \
	    > build/crossings/$$bench.$$corner.log 2>&1 || echo "  $$bench failed at $$corner"; \
	  grep -E "^$$bench |^row " build/crossings/$$bench.$$corner.log; \
	done; done

pytest:
	$(PYTHON) -m pytest -q tests

# Sign off the whole sensor and each drawn cell. The sensor's runs slow down about fourfold when
# every core runs one (133 s against 35 s on 8 cores), so the sign-off takes half the cores.
JOBS ?= $(shell n=$$(nproc); echo $$(( n > 3 ? n / 2 : 2 )))
CONFIGS := $(CONFIG) signoff/ptat_core.toml signoff/ptat_res.toml signoff/ota.toml signoff/dac.toml \
	signoff/comparator.toml signoff/startup.toml signoff/bias.toml signoff/calsw.toml

signoff: all
	status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: all pytest signoff

clean:
	rm -rf build
