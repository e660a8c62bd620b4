# altband-cascode-lna

CONFIG := signoff/lna.toml
SCHEMATIC := signoff/lna_schematic.toml
BENCHES := sp noise compression stability stages function bypass bypass_compression mute enable mode
SCHEMATIC_BENCHES := op budget midpoint replica_loop
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
CROSSINGS := ss_lowrc_hot ff_lowv_cold ff_highrc_cold ss_highv_hot tt_lowv_hot
VENV := build/venv
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/lna_core.gds
PYTHON ?= /usr/bin/python3

# CORNER takes a corner's name or its process (tt, ss, ff); VDD and TEMP override its supply and temperature.
# A negative TEMP picks the cold corner of ss or ff, any other the hot one.
CORNER ?=
VDD ?=
TEMP ?=
cold = $(filter -%,$(TEMP))
corner_name = $(or $(filter $(CORNERS),$(CORNER)),$(if $(filter ss,$(CORNER)),$(if $(cold),ss_cold,ss_hot)),$(if $(filter ff,$(CORNER)),$(if $(cold),ff_cold,$(if $(TEMP),ff_hot,ff_cold))),tt)
corner_at = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

# Every bench of a corner runs even after a missed row; status says whether any missed
run_benches = signoff sim $(CONFIG) $(BENCHES) --corner $(1) || status=1; \
	signoff sim $(SCHEMATIC) $(SCHEMATIC_BENCHES) --corner $(1) || status=1

.PHONY: typ corners mismatch crossings test check layout flow model datasheet clean views test-views

typ: $(LAYOUT_GDS)
	@status=0; $(call run_benches,tt); exit $$status

corners: $(LAYOUT_GDS)
ifeq ($(CORNER)$(VDD)$(TEMP),)
	@status=0; for corner in $(CORNERS) $(CROSSINGS); do $(call run_benches,$$corner); done; \
	$(MAKE) --no-print-directory mismatch || status=1; exit $$status
else
	@status=0; $(call run_benches,$(corner_name) $(corner_at)); exit $$status
endif

mismatch: $(LAYOUT_GDS)
	@status=0; signoff sim $(CONFIG) sp --corner tt --samples 30 || status=1; \
	signoff sim $(CONFIG) stage1 --corner ss_hot --samples 30 || status=1; exit $$status

# The crossings of the ranges alone; CI runs them with the other corners
crossings: $(LAYOUT_GDS)
	@status=0; for corner in $(CROSSINGS); do $(call run_benches,$$corner); done; exit $$status

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet scikit-rf

test: $(VENV)/bin/python
	tclsh tests/run.tcl
	mkdir -p build/tests/twoport
	cd build/tests/twoport && ngspice -b $(CURDIR)/tests/cases/active_twoport.sp > ngspice.log 2>&1
	$(VENV)/bin/python tests/skrf_check.py tests/cases/attenuator_3db_*.s2p tests/cases/*stable*.s2p tests/cases/noisy_twoport.s2p build/tests/twoport/active_twoport.s2p

# Every configuration in signoff/, whole; the cross-check also reads the amplifier's own Touchstone files.
# Six tool runs at a time: a stages deck, five copies of the extracted core, takes 2.4 GB.
check: test $(LAYOUT_GDS)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run -j 6 $$config || status=1; \
	done; \
	$(VENV)/bin/python tests/skrf_check.py build/signoff/lna/spec/stability/*/lna.s2p || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# Layout: Magic draws the core from the kit's generators, then DRC, LVS and extraction.
# Magic exits with status 0 even when its script fails, so the rule checks for the GDS instead
$(LAYOUT_GDS): layout/lna_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log >&2; exit 1; }

layout: $(LAYOUT_GDS)
	signoff run signoff/lna_core.toml

# The mode control logic through the stock flow on sky130hd, into build/flow, and the picture of the
# routed block drawn from its GDS
flow:
	tclsh flow/flow.tcl build/flow
	$(PYTHON) doc/layout_png.py build/flow/results/sky130hd/lna_ctrl/base/6_final.gds doc/lna_ctrl.png 500

# The model and its typical parameters: the model bench fits them to the extracted core's own runs at tt
MODEL_SIM := build/signoff/lna.sim.model/spec/model
MODEL_RUN := $(MODEL_SIM)/tt/model

build/model/lna.osdi: model/lna.va
	mkdir -p build/model
	openvaf model/lna.va -o $@

model: build/model/lna.osdi $(LAYOUT_GDS)
	rm -f $(MODEL_RUN)/lna_model.spice
	signoff sim $(CONFIG) model --corner tt
	cp $(MODEL_RUN)/lna_model.spice build/model/lna_model.spice

# Views for the user at each locked corner: S-parameters and noise parameters in high gain and in
# bypass, and the model's card for both modes fitted at that corner, beside the compiled model. The
# corners are independent, so make -j runs them side by side.
VIEWS := build/views

views: $(foreach corner,$(CORNERS),view-$(corner))
	cp build/model/lna.osdi $(VIEWS)/

view-%: build/model/lna.osdi $(LAYOUT_GDS)
	mkdir -p $(VIEWS)
	rm -rf $(VIEWS)/run/$* $(VIEWS)/lna_$*.s2p $(VIEWS)/lna_$*_bypass.s2p $(VIEWS)/lna_$*_model.spice
	signoff sim $(CONFIG) views model --corner $* --out $(VIEWS)/run/$* > $(VIEWS)/$*.log 2>&1 \
	  || { tail -20 $(VIEWS)/$*.log >&2; exit 1; }
	cp $(VIEWS)/run/$*/spec/views/$*/lna_$*.s2p $(VIEWS)/run/$*/spec/views/$*/lna_$*_bypass.s2p $(VIEWS)/
	cp $(VIEWS)/run/$*/spec/model/$*/model/lna_model.spice $(VIEWS)/lna_$*_model.spice

# Reads the views back in Tcl and in scikit-rf; fails when make views has not run
test-views: $(VENV)/bin/python
	tclsh tests/views/views.test
	$(VENV)/bin/python tests/skrf_check.py $(foreach corner,$(CORNERS),$(VIEWS)/lna_$(corner).s2p $(VIEWS)/lna_$(corner)_bypass.s2p)

# doc/datasheet.md and its plots from the last runs under build/signoff; they are committed with the generator
datasheet:
	tclsh doc/datasheet.tcl

clean:
	rm -rf build
