# SADL and dac8 flow

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

CELLS := dac8_unit dac8_switch
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/netlist-lvs/%.spice)
SOURCES := $(wildcard sadl/*.py) designs/dac8/layout.py

export PYTHONPYCACHEPREFIX := $(CURDIR)/build/pycache

.PHONY: all gds netlists signoff lvs-klayout test probe clean

all: signoff

$(STAMP): requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)

build/gds/%.gds: $(SOURCES) | $(STAMP)
	$(PY) designs/dac8/layout.py $* -o $@

netlists: $(NETLISTS) $(LVS_NETLISTS)

build/netlist/%.spice: designs/dac8/xschem/%.sch designs/dac8/xschem/%.sym designs/dac8/xschem/netlist.sh | $(STAMP)
	bash designs/dac8/xschem/netlist.sh $* build/netlist

build/netlist-lvs/%.spice: designs/dac8/xschem/%.sch designs/dac8/xschem/%.sym designs/dac8/xschem/netlist.sh | $(STAMP)
	bash designs/dac8/xschem/netlist.sh --lvs $* build/netlist-lvs

signoff: $(GDS) $(LVS_NETLISTS) | $(STAMP)
	signoff run signoff/dac8.toml

# Every cell is checked before the target fails, so one run lists all mismatches.
lvs-klayout: $(GDS) $(LVS_NETLISTS) | $(STAMP)
	status=0; for cell in $(CELLS); do \
	    $(PY) -m sadl.klayout_lvs $$cell --layout build/gds/$$cell.gds \
	        --netlist build/netlist-lvs/$$cell.spice --run-dir build/lvs-klayout/$$cell || status=1; \
	done; exit $$status

test: $(NETLISTS) lvs-klayout | $(STAMP)
	$(PY) -m pytest -q tests

PROCESS ?= tt
TEMP ?= 27
PROBE := build/probe-$(PROCESS)-$(TEMP)

probe: build/netlist/dac8_unit.spice build/netlist/dac8_switch.spice | $(STAMP)
	mkdir -p $(PROBE)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(PROBE)/
	printf '.lib cornerMOSlv.lib mos_%s\n.lib cornerRES.lib res_typ\n.temp %s\n' $(PROCESS) $(TEMP) > $(PROBE)/corner.inc
	cd $(PROBE) && PDK=ihp-sg13g2 ngspice -b ../../designs/dac8/probe/unit_hand.sp > unit_hand.out 2>&1
	grep -E '^[a-z_]+ += ' $(PROBE)/unit_hand.out

clean:
	rm -rf build
