# The calibration logic through the kit's stock OpenROAD flow (included by the Makefile).
#   make flow        rtl/iselp_cal.sv routed by ORFS (flow/config.mk), then meas/flow.py's own STA
#                    at the slow and fast corners and the locked power at typical: the sign-off
#                    figures, printed; the run in build/flow (SIGNOFF_DIR sets it under signoff)
#   make flow-orfs   the stock flow alone, into FLOW_WORK (meas/flow.py runs this target)
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK ?= $(CURDIR)/build/flow/orfs
FLOW_CORES ?= 2
PYTHON ?= python3

.PHONY: flow flow-orfs
flow:
	$(PYTHON) -m meas.flow

# yosys-abc needs a writable TMPDIR; two cores (the machine is shared)
flow-orfs:
	TMPDIR=/tmp $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	  WORK_HOME=$(FLOW_WORK) ISELP_ROOT=$(CURDIR) NUM_CORES=$(FLOW_CORES) finish
