# Calibration logic (included by the Makefile).
#   make logic        build/iselp_cal_cosim.vvp: iselp_cal in its bench wrapper, compiled by
#                     Icarus for ngspice's d_cosim (spice/iselp_cal_cosim.spice loads it)
#   make logic-test   the logic's self-checking Icarus benches (tests/logic, tests/test_logic.py)
#   make rtl-test     the logic around the real-number model: its sign-off bench and the reset
#                     tests (benches/rtl, meas/rtl.py, tests/test_rtl.py)
# The kit's clock gate (sky130_fd_sc_hd__dlclkp_1) comes from the kit's functional Verilog
# model, read as a library so that only the cells used are elaborated.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_VERILOG_LIBS := -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v
IVERILOG ?= iverilog
IVFLAGS := -g2012 -DFUNCTIONAL -DUNIT_DELAY=

.PHONY: logic logic-test rtl-test
logic: build/iselp_cal_cosim.vvp

build/iselp_cal_cosim.vvp: benches/cosim/iselp_cal_cosim.sv rtl/iselp_cal.sv
	@mkdir -p build
	$(IVERILOG) $(IVFLAGS) -s iselp_cal_cosim -o $@ $^ $(KIT_VERILOG_LIBS)

logic-test:
	$(PYTHON) -m unittest tests.test_logic -v

rtl-test:
	$(PYTHON) -m unittest tests.test_rtl -v

# For the recorded run of the design review's DR-7 (docs/records.md): the search with its settle
# window doubled (64 clocks, 4 us), run by main through ISELP_LOGIC.
build/iselp_cal_cosim_settle2x.vvp: benches/cosim/iselp_cal_cosim.sv rtl/iselp_cal.sv
	@mkdir -p build
	$(IVERILOG) $(IVFLAGS) -D'ISELP_CAL_PARAMS=.SETTLE_CLKS(64)' -s iselp_cal_cosim -o $@ $^ $(KIT_VERILOG_LIBS)
