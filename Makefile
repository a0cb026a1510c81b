# SADL and dac8 flow

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

SWITCH_CELLS := dac8_switch1 dac8_switch2 dac8_switch4 dac8_switch8
DAC8_CELLS := dac8_unit dac8_switch $(SWITCH_CELLS) dac8_array dac8_load dac8_bias
SADL_CELLS := sadl_mirror sadl_pair_id sadl_pair_cc sadl_guard sadl_array sadl_rppd sadl_cmim
CELLS := $(DAC8_CELLS) $(SADL_CELLS)
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/netlist-lvs/%.spice)
SIZING := designs/dac8/sizing.json
SOURCES := $(wildcard sadl/*.py) sadl/sizing/switch.py sadl/sizing/bias.py designs/dac8/layout.py designs/dac8/switch_layout.py \
	designs/dac8/bias_layout.py designs/dac8/cell_drawing.py $(SIZING) designs/dac8/targets.toml
NETLIST_SH := designs/dac8/xschem/netlist.sh
CORNERS := tt ss_hot ff_cold

export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache

.PHONY: all gds netlists schematics pictures signoff lvs-klayout check-geometry check-contacts check-ties gradient test fit sizing stack window clean

all: signoff

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) | $(STAMP)
	$(PY) designs/dac8/layout.py $* -o $@

build/gds/sadl_%.gds: $(SOURCES) designs/sadl/layout.py | $(STAMP)
	$(PY) designs/sadl/layout.py sadl_$* -o $@

netlists: $(NETLISTS) $(LVS_NETLISTS)

# A cell's symbol, where it has one, sets the port order of its netlist.
.SECONDEXPANSION:
build/netlist/%.spice: designs/dac8/xschem/%.sch $$(wildcard designs/dac8/xschem/$$*.sym) $(NETLIST_SH) | $(STAMP)
	bash $(NETLIST_SH) $* build/netlist

build/netlist-lvs/%.spice: designs/dac8/xschem/%.sch $$(wildcard designs/dac8/xschem/$$*.sym) $(NETLIST_SH) | $(STAMP)
	bash $(NETLIST_SH) --lvs $* build/netlist-lvs

build/netlist/sadl_%.spice: designs/sadl/xschem/sadl_%.sch $(NETLIST_SH) | $(STAMP)
	bash $(NETLIST_SH) sadl_$* build/netlist designs/sadl/xschem

build/netlist-lvs/sadl_%.spice: designs/sadl/xschem/sadl_%.sch $(NETLIST_SH) | $(STAMP)
	bash $(NETLIST_SH) --lvs sadl_$* build/netlist-lvs designs/sadl/xschem

# Rewrites the committed demo schematics from the tables in schematics.py.
schematics: | $(STAMP)
	$(PY) designs/sadl/xschem/schematics.py
	$(PY) designs/dac8/xschem/array.py
	$(PY) designs/dac8/xschem/switch.py
	$(PY) designs/dac8/xschem/bias.py

# Rewrites the committed pictures of doc/primitives.md and doc/design.md.
PICTURES := $(SADL_CELLS) dac8_array dac8_load $(SWITCH_CELLS) dac8_bias
pictures: $(PICTURES:%=build/gds/%.gds) | $(STAMP)
	$(PY) doc/pictures.py $(PICTURES)

# The demo cells are signed off after dac8, under the same rules.
signoff: $(GDS) $(LVS_NETLISTS) | $(STAMP)
	signoff run signoff/dac8.toml
	signoff run signoff/sadl.toml

# Every cell is checked before the target fails, so one run lists all mismatches.
lvs-klayout: $(GDS) $(LVS_NETLISTS) | $(STAMP)
	status=0; for cell in $(CELLS); do \
	    $(PY) -m sadl.klayout_lvs $$cell --layout build/gds/$$cell.gds \
	        --netlist build/netlist-lvs/$$cell.spice --run-dir build/lvs-klayout/$$cell || status=1; \
	done; exit $$status

# sadl.check on every layout with an array, each against its description
ARRAYS := dac8/dac8_array sadl/sadl_array
check-geometry: $(foreach array,$(ARRAYS),build/gds/$(notdir $(array)).gds) | $(STAMP)
	status=0; for array in $(ARRAYS); do \
	    $(PY) -m sadl.check build/gds/$${array#*/}.gds designs/$${array%%/*}/array.toml || status=1; \
	done; exit $$status

# sadl.check on every contact of every built cell: squares of Cnt_a, bars CntB_a wide and at least
# CntB_a1 long. The kit's DRC deck leaves the size of a contact narrowed on one axis unchecked.
check-contacts: $(GDS) | $(STAMP)
	$(PY) -m sadl.check contacts $(GDS)

# sadl.check on every built cell: each part of N+Activ outside NWell within LU_b of a substrate
# tie. The kit's DRC deck passes an N+Activ shape whole when any part of it is within reach.
check-ties: $(GDS) | $(STAMP)
	$(PY) -m sadl.check ties $(GDS)

# The gradient study of the placement read back from the source array's GDS.
gradient: build/gds/dac8_array.gds | $(STAMP)
	$(PY) -m sadl.gradient --gds build/gds/dac8_array.gds --description designs/dac8/array.toml --compare-row-by-row

test: $(NETLISTS) lvs-klayout check-geometry check-contacts check-ties | $(STAMP)
	$(PY) -m pytest -q tests

# Both rewrite committed files: fit.json, then sizing.json and the sizes in the schematics
# (both arrays' flat schematics carry the unit's sizes too).
fit: | $(STAMP)
	$(PY) -m sadl.sizing.fit -o designs/dac8/fit.json

sizing: | $(STAMP)
	$(PY) -m sadl.sizing.cell designs/dac8/targets.toml -o $(SIZING)
	$(PY) -m sadl.xschem $(SIZING) designs/dac8/xschem
	$(PY) designs/sadl/xschem/schematics.py
	$(PY) designs/dac8/xschem/array.py
	$(PY) designs/dac8/xschem/switch.py
	$(PY) designs/dac8/xschem/bias.py

stack: $(NETLISTS) | $(STAMP)
	for corner in $(CORNERS); do \
	    echo "corner $$corner"; \
	    $(PY) designs/dac8/bench/unit.py --corner $$corner --folder build/stack/$$corner || exit 1; \
	done

# The switch cells' data window: one run a corner, side by side, on the schematic netlists with
# the lanes of the extracted array that `signoff run` leaves in build/signoff/dac8/netlists.
window: $(NETLISTS) | $(STAMP)
	status=0; jobs=""; for corner in $(CORNERS); do \
	    $(PY) designs/dac8/bench/window.py --corner $$corner --folder build/window/$$corner & jobs="$$jobs $$!"; \
	done; for job in $$jobs; do wait $$job || status=1; done; exit $$status
	$(PY) designs/dac8/bench/window.py --combine $(CORNERS:%=build/window/%/window_corner.json) \
	    -o designs/dac8/bench/window.json

clean:
	rm -rf build
