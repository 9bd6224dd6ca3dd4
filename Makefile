# ISELP build: netlists from the xschem cells, the logic for d_cosim, benches through signoff.
#   make netlists          xschem cells -> build/CELL.spice
#   make logic             rtl -> build/iselp_cal_cosim.vvp (Icarus, for d_cosim)
#   make layout            the drawn core -> build/layout/iselp_core.gds and its LVS netlist
#   make flow              the logic through the kit's stock OpenROAD flow, and its figures (build/flow)
#   make sim-BENCH         one bench at one corner: make sim-main CORNER=tt
#   make test              the project's own tests (measurement code, logic)
#   make signoff           signoff run on every configuration in signoff/
#   make record-...        the recorded runs of docs/records.md (records/records.mk)
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt
CELLS := ota cmfb bias idac ladder comparator tgate
NETLISTS := $(CELLS:%=build/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic test signoff clean
all: netlists logic layout

# The calibration logic's rules (Icarus for d_cosim, logic tests) live beside the RTL.
include rtl/logic.mk
# The drawn core (Magic) and the netlist that LVS compares it with.
include layout/layout.mk
# The logic through the kit's stock OpenROAD flow: make flow (meas/flow.py, build/flow).
include flow/flow.mk
# The design review's recorded runs (docs/records.md), outside CI, and the model's.
include records/records.mk
include records/model.mk

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder, and its own symbols are found through XSCHEM_LIBRARY_PATH.
build/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o $(CURDIR)/build -N $*.spice $< >build/$*.xschem.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { cat build/$*.xschem.log; echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

sim-%: all
	signoff sim signoff/iselp.toml $* --corner $(CORNER) --samples 0 -j 1 --out build/sim/$*-$(CORNER)

# The project's own tests: measurement code (known answers) and the logic's Icarus tests.
test: all
	$(PYTHON) -m unittest discover -s tests -t . -v

signoff: all
	@for cfg in $(CONFIGS); do signoff run $$cfg || exit 1; done

clean:
	rm -rf build
