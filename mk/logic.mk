# keep the including makefile's own default goal
logic_default_goal := $(.DEFAULT_GOAL)

PYTHON ?= python3
YOSYS ?= yosys

HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

ISSEL_CTRL_PINS := CLK RST_N S1 S2 EN0 EN1 EN2

.PHONY: logic
logic: build/issel_ctrl.v build/issel_ctrl.spice

build/issel_ctrl.v build/issel_ctrl.json &: rtl/issel_ctrl.sv synth/issel_ctrl.tcl
	@mkdir -p build
	TMPDIR=/tmp LIBERTY=$(HD_LIBERTY) $(YOSYS) -q -l build/issel_ctrl.yosys.log -c synth/issel_ctrl.tcl

build/issel_ctrl.spice: build/issel_ctrl.json synth/netlist_spice.py
	$(PYTHON) synth/netlist_spice.py build/issel_ctrl.json $(HD_SPICE) $@ \
		--top issel_ctrl --pins "$(ISSEL_CTRL_PINS)" --source rtl/issel_ctrl.sv

.DEFAULT_GOAL := $(logic_default_goal)
