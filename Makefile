# cairn-thermo

PYTHON ?= python3
CONFIG := signoff/tsense.toml
COSIM := build/sar_fsm_cosim.so
export TMPDIR ?= /tmp

.PHONY: all netlists sim test pytest signoff convert clean

all: netlists $(COSIM)

# Regenerate the typed-out netlists from their scripts
netlists:
	$(PYTHON) spice/gen_ptat_core.py
	$(PYTHON) spice/gen_dac.py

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
	$(PYTHON) -m tsense.fit_convert

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG); status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: all pytest signoff

clean:
	rm -rf build
