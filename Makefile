PYTHON ?= python3
XSCHEM ?= xschem
SIGNOFF ?= signoff

SCHEMATICS := $(wildcard cells/*/*.sch)
NETLISTS := $(addprefix build/netlist/,$(notdir $(SCHEMATICS:.sch=.spice)))
LAYOUTS := $(wildcard cells/*/layout.py)
DEVICELISTS := $(wildcard cells/*/devices.py)
PYFILES := $(shell find posboost -name '*.py')
BLOCKS := vpp_pump

.PHONY: all install gds netlists hand hand-check check-rings test pytest signoff capacity pump-crossings clean

all: install gds netlists

install:
	$(PYTHON) -m pip install --quiet -e .

gds: build/gds/.stamp

build/gds/.stamp: $(LAYOUTS) $(DEVICELISTS) $(PYFILES)
	$(PYTHON) -m posboost.build build/gds
	touch $@

netlists: $(NETLISTS)

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch xschemrc
	mkdir -p build/netlist
	$(XSCHEM) -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	test -s $@

# xschem writes the rows' subcircuit into the block's netlist
build/netlist/wl_drivers.spice: cells/wl_driver/wl_driver.sch cells/wl_driver/wl_driver.sym

# and vpp_pump's holds every sub-cell's
build/netlist/vpp_pump.spice: $(wildcard cells/pump_*/pump_*.sch cells/pump_*/pump_*.sym cells/wl_driver*/wl_driver*.sch cells/wl_driver*/wl_driver*.sym)

# the page is written at the commit it names, so commit the sources first
hand:
	$(PYTHON) -m posboost.analysis.report doc/hand_analysis.rst build/hand/runs

# the same runs into build/, so that a comparison that cannot run fails make test
hand-check:
	rm -rf build/hand
	$(PYTHON) -m posboost.analysis.report build/hand/hand_analysis.rst build/hand/runs

# signoff runs first, because pytest's hand comparisons read its runs in build/signoff/; pending is printed
# whatever the verdict, and the target fails if signoff, pytest, the ring check or the hand analysis did
test:
	status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	$(MAKE) --no-print-directory hand-check || status=1; \
	echo "open items (signoff/pending):"; \
	cat signoff/pending || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q

check-rings: gds
	$(PYTHON) -m posboost.checks.rings $(BLOCKS:%=build/gds/%.gds)

signoff:
	$(SIGNOFF) run signoff/posboost.toml

# studies outside CI, each from a configuration that benches/study.py writes under build/: the pump's
# capacity under a steady load at ff, 3.0 V and 85 C (doc/vpp_pump.rst, Capacity), and pump_load and
# pump_idle at the crossings of the range (doc/vpp_pump.rst, Crossings)
capacity: all
	$(PYTHON) benches/study.py capacity build/capacity/capacity.toml
	$(SIGNOFF) sim build/capacity/capacity.toml pump_capacity --corner ff_3v0_85c --out build/capacity/run

pump-crossings: all
	$(PYTHON) benches/study.py crossings build/crossings/crossings.toml
	$(SIGNOFF) sim build/crossings/crossings.toml pump_load --out build/crossings/pump_load
	$(SIGNOFF) sim build/crossings/crossings.toml pump_idle --out build/crossings/pump_idle

clean:
	rm -rf build
