# LugVband build

CELLS := lvb_input_stage lvb_gain_stage lvb_ptat lvb_bias_dist
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/lugvband.toml
CROSSING_CONFIG := benches/crossings.toml
CROSSINGS = $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(CROSSING_CONFIG))
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layout layout-picture sim check signoff crossings datasheet currents ground-margin clean

all: netlists

# python environment
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# xschem netlists of the leaf cells
netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit" >&2; rm -f $@; exit 1; }

# core layout, drawn block by block, and its current limits
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := layout/lvb_core.tcl layout/lvb_rf.tcl layout/lvb_bias.tcl layout/draw.tcl layout/pcell.py
layout: build/layout/lvb_core.gds

build/layout/lvb_core.gds: $(LAYOUT_SOURCES) layout/check_layout.py $(VENV)/.stamp
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lvb_core.tcl > build/layout/magic.log 2>&1 < /dev/null
	@grep -h '^lvb_core.tcl:\|^strap \|^return \|^planned ' build/layout/magic.log || true
	@test -f $@ || { tail -n 20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/check_layout.py build/layout/lvb_ip.gds build/layout/paths.csv --table build/layout/paths.rst \
	  || { rm -f $@; exit 1; }

# picture of the layout for the documents
layout-picture: build/layout/lvb_core.gds
	klayout -zz -r layout/snapshot.py -rd gds=build/layout/lvb_ip.gds -rd png=doc/lvb_core_layout.png -rd width=1400

# every bench at the typical corner, in one run over the cores
# signoff sim exits 1 on pending misses too, so first_look.py takes its status
# and fails only on misses off the pending list and on runs that failed.
SIM_BENCHES = $(shell awk '/^\[/ { bench = ($$0 == "[[bench]]") } bench && /^name = / { gsub(/"/, "", $$3); print $$3 }' $(CONFIG))
CORES := $(shell nproc)
SIM_CORES ?= $(CORES)
SIM_JOBS = $(shell if [ "$(SIM_CORES)" -ge 1 ] && [ "$(SIM_CORES)" -lt $(CORES) ] 2>/dev/null; then echo $(SIM_CORES); else echo $(CORES); fi)
sim: netlists layout $(VENV)/.stamp
	@echo "sim: $(SIM_BENCHES) at tt on $(SIM_JOBS) cores into build/sim, figures at the end"
	@signoff sim $(CONFIG) $(SIM_BENCHES) --corner tt --samples 0 -j $(SIM_JOBS) --out build/sim > build/sim.log 2>&1; \
	  $(PYTHON) scripts/first_look.py build/sim.log build/sim/spec/table.md --signoff-exit $$? \
	    --config $(CONFIG) --pending signoff/pending

# measurement and layout tests
check: netlists layout $(VENV)/.stamp
	$(PYTHON) -m pytest -v tests

# shortest benches at the crossings, outside CI
crossings: netlists layout $(VENV)/.stamp
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	  echo "crossing $$corner"; \
	  signoff sim $(CROSSING_CONFIG) startup sp noise mode --corner $$corner --samples 0 -j 3 \
	    --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1 \
	    || echo "crossing $$corner has misses or failed runs"; \
	done
	$(PYTHON) scripts/crossings_table.py $(CROSSING_CONFIG) build/crossings > build/crossings/table.rst
	@echo "table in build/crossings/table.rst"

# datasheet runs and plots, outside CI
# A run with misses or errors still leaves its files, so every plot is drawn
# and the target fails at the end.
DATASHEET := build/datasheet
datasheet: netlists layout layout-picture $(VENV)/.stamp
	cp build/layout/paths.rst doc/dc_paths.rst
	@status=0; \
	echo "datasheet: sp at every corner"; \
	signoff sim $(CONFIG) sp --samples 0 -j 3 --out $(DATASHEET)/sp || status=1; \
	echo "datasheet: noise at every corner"; \
	signoff sim $(CONFIG) noise --samples 0 -j 3 --out $(DATASHEET)/noise || status=1; \
	echo "datasheet: startup at tt"; \
	signoff sim $(CONFIG) startup --corner tt --samples 0 -j 3 --out $(DATASHEET)/startup || status=1; \
	echo "datasheet: mode at tt"; \
	signoff sim $(CONFIG) mode --corner tt --samples 0 -j 1 --out $(DATASHEET)/mode || status=1; \
	echo "datasheet: model at every corner"; \
	signoff sim $(CONFIG) model --samples 0 -j 3 --out $(DATASHEET)/model || status=1; \
	$(PYTHON) scripts/plots.py --config $(CONFIG) --runs $(DATASHEET) --out doc/plots || status=1; \
	exit $$status

# DC path currents at the corner that draws most, over mismatch, outside CI
# The layout's currents are the table's mean plus three sigma.
currents: netlists layout $(VENV)/.stamp
	signoff sim benches/currents.toml currents --corner ff_hot --at hg=1 --samples 30 -j 3 --out build/currents
	signoff sim benches/currents.toml currents --corner ff_hot --at hg=1 --samples 0 --out build/currents_nominal
	$(PYTHON) scripts/currents.py table build/currents --nominal build/currents_nominal > doc/currents.rst

# link scale at which mu first falls to 1, outside CI
# signoff sim exits 1 where a row misses at the larger scales, so the table
# script decides, and it fails on any point that gave no value.
MARGIN_SCALES := 1,1.5,2,3,4,5
ground-margin: netlists layout $(VENV)/.stamp
	-signoff sim $(CONFIG) sp --corner ff_cold --samples 0 --at hg=0,1 --at ground=0,1 \
	  --at gscale=$(MARGIN_SCALES) -j 3 --out build/ground_margin > build/ground_margin.log 2>&1
	$(PYTHON) scripts/ground_margin.py build/ground_margin/spec/values.csv --scales $(MARGIN_SCALES) \
	  > build/ground_margin.rst
	@echo "table in build/ground_margin.rst"

# whole sign-off run
signoff: netlists layout $(VENV)/.stamp
	signoff run $(CONFIG)
	signoff run signoff/lugvband_core.toml

clean:
	rm -rf build
