# altband-cascode-lna

CONFIG := signoff/lna.toml
BENCHES := sp noise compression stability stages function
CORNERS := tt ss_hot ss_cold ff_cold
VENV := build/venv
PYTHON ?= /usr/bin/python3

# CORNER takes a corner's name or its process (tt, ss, ff); VDD and TEMP override its supply and temperature
CORNER ?=
VDD ?=
TEMP ?=
corner_name = $(or $(filter $(CORNERS),$(CORNER)),$(if $(filter ss,$(CORNER)),$(if $(filter -%,$(TEMP)),ss_cold,ss_hot)),$(if $(filter ff,$(CORNER)),ff_cold),tt)
corner_at = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# Every bench of a corner runs even after a missed row; status says whether any missed
run_benches = for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(1) || status=1; done

.PHONY: typ corners mismatch crossings test check layout model datasheet clean

typ:
	@status=0; $(call run_benches,tt); exit $$status

corners:
ifeq ($(CORNER)$(VDD)$(TEMP),)
	@status=0; for corner in $(CORNERS); do $(call run_benches,$$corner); done; \
	$(MAKE) --no-print-directory mismatch || status=1; exit $$status
else
	@status=0; $(call run_benches,$(corner_name) $(corner_at)); exit $$status
endif

mismatch:
	signoff sim $(CONFIG) sp --corner tt --samples 30

# Outside CI: each block's shortest bench at the crossings of the ranges that the corners leave out
CROSSINGS := ss_lowrc_hot ff_lowv_hot ff_highrc_cold
crossings:
	@status=0; for corner in $(CROSSINGS); do \
	  for bench in stages function; do signoff sim crossings/lna_crossings.toml $$bench --corner $$corner || status=1; done; \
	  signoff sim crossings/lna_crossings.toml sp --corner $$corner --samples 0 || status=1; \
	done; exit $$status

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet scikit-rf

test: $(VENV)/bin/python
	tclsh tests/run.tcl
	mkdir -p build/tests/twoport
	cd build/tests/twoport && ngspice -b $(CURDIR)/tests/cases/active_twoport.sp > ngspice.log 2>&1
	$(VENV)/bin/python tests/skrf_check.py tests/cases/attenuator_3db_*.s2p tests/cases/*stable*.s2p build/tests/twoport/active_twoport.s2p

# The cross-check also reads the amplifier's own Touchstone files from the sign-off run
check: test
	signoff run $(CONFIG)
	$(VENV)/bin/python tests/skrf_check.py build/signoff/lna/spec/stability/*/lna.s2p
	@echo "signoff/pending:"; cat signoff/pending

layout model datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2; exit 1

clean:
	rm -rf build
