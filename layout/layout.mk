# ISELP filter core layout (included by the project Makefile).
#   make layout        build/layout/iselp_core.gds, drawn by Magic from layout/iselp_core.tcl with
#                      the kit's device generators (their .mag cells land beside it), and
#                      build/iselp_core_lvs.spice, the netlist that LVS compares it with
#   make layout-png    docs/iselp_core_layout.png (committed), from that GDS
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout: build/layout/iselp_core.gds build/iselp_core_lvs.spice
layout-png: docs/iselp_core_layout.png

build/layout/iselp_core.gds: layout/iselp_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/iselp_core.tcl \
	  </dev/null >magic.log 2>&1
	@grep -q 'Error' build/layout/magic.log && { grep -B2 -A2 Error build/layout/magic.log; rm -f $@; exit 1; } || true
	@test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# The LVS netlist: the ota and cmfb cells as xschem writes them, with their **.subckt and **.ends
# lines made real and without the n-well diodes (sky130_fd_pr__model__parasitic__diode_pd2nw:
# the DTMOS and cascode wells' junctions, which the layout draws as wells and Magic does not
# extract as devices), and the core's subcircuits without their estimated wire loads (Cw*).
build/iselp_core_lvs.spice: build/ota.spice build/cmfb.spice spice/iselp_core.spice
	{ sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/parasitic__diode/d' \
	    -e '/^\.end$$/d' build/ota.spice build/cmfb.spice; \
	  grep -v '^Cw' spice/iselp_core.spice; } >$@

docs/iselp_core_layout.png: build/layout/iselp_core.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@
