# BROSCA build, tests and sign-off
PYTHON ?= python3
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk

.PHONY: deps all gmid logic layout layout-plot test signoff check stage-tt offset-budget offset-stat crossings flow plots clean

all: deps gmid logic layout

# Python packages, once per change of the list; every target that runs Python comes after it in all
deps: build/requirements.stamp

build/requirements.stamp: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build
	touch $@

gmid: build/gmid/summary.md

build/gmid/summary.md: brosca/gmid.py
	$(PYTHON) -m brosca.gmid generate --out build/gmid
	$(PYTHON) -m brosca.gmid summary --tables build/gmid

logic: build/logic/brosca_phases.spice

build/logic/brosca_phases.v: rtl/brosca_phases.sv rtl/brosca_phases.ys
	mkdir -p build/logic
	yosys -q -l build/logic/yosys.log rtl/brosca_phases.ys

# the kit cells that the logic and the stage's p2 buffer use, extracted from the kit's own layouts
build/logic/cells.spice: build/logic/brosca_phases.v rtl/brosca_phases_cells.tcl rtl/brosca_kit.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc rtl/brosca_phases_cells.tcl > build/logic/cells.log

# Yosys write_spice, with the kit cells' pin order from their own subcircuits, wire loads and the extracted cells
build/logic/brosca_phases.spice: build/logic/brosca_phases.v build/logic/cells.spice rtl/brosca_phases_spice.tcl rtl/brosca_kit.tcl
	yosys -q -c rtl/brosca_phases_spice.tcl

# drawn blocks, one script each
DRAWN = brosca_ota brosca_bias brosca_tg brosca_inv brosca_caparray
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/sky130.py
	$(PYTHON) layout/$*.py -o $@

build/layout/brosca_tg.gds: layout/brosca_inv.py

# the committed pictures of the drawn blocks
layout-plot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

test: deps
	$(PYTHON) -m pytest tests -q

# every configuration in signoff/, whole, then the list of what is still open
signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: all test signoff

# the whole stage at typical, with its figures
stage-tt: all
	signoff sim signoff/brosca.toml stage --corner tt

# threshold part of the OTA's offset, device by device, at typical
offset-budget:
	$(PYTHON) -m brosca.offset_budget

# offset sigma over 300 mismatch samples at tt, extracted OTA, with its 95 % interval written into the design
# notes; outside CI, about three CPU hours
OFFSET_RUNS = build/offset-stat
offset-stat: all
	signoff sim signoff/brosca.toml offset --corner tt --samples 300 -j 5 --out $(OFFSET_RUNS)
	$(PYTHON) -m brosca.offset_stat $(OFFSET_RUNS)/spec/offset --count 300 --source "extracted OTA" --notes doc/design-notes.md

# each block's shortest bench at the crossings of process, supply and passives; outside CI
crossings: all
	$(PYTHON) -m brosca.crossings --out build/crossings

# the phase logic through the stock OpenROAD flow, as the flow bench runs it; outputs in build/flow
flow:
	$(PYTHON) flow/run.py

# the datasheet's plots, from the sign-off runs at typical (run `make signoff` first)
MODEL_RUN = build/signoff/brosca/spec/model/tt
plots:
	$(PYTHON) -m brosca.plots --out doc --transfer $(MODEL_RUN)/levels.csv --ramp $(MODEL_RUN)/ramp.samples

clean:
	rm -rf build
