issel_flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
issel_root := $(patsubst %/,%,$(dir $(issel_flow_dir)))
hd_lib_dir := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = issel_ctrl
export DESIGN_NICKNAME = issel_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(issel_root)/rtl/issel_ctrl.sv
export SDC_FILE = $(issel_flow_dir)/issel_ctrl.sdc

# SDC_FILE is erased after synthesis, so the post-cts hook in run.sh reads
# the constraints from ISSEL_SDC
export ISSEL_SDC = $(SDC_FILE)

# synthesis
export ABC_AREA = 1
# ABC takes the period in ps, and the value parsed from the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 30517578

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(hd_lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(hd_lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
# A fixed area is used because 40 % utilization gives a 30 um die, which is
# too narrow for the met4 straps of the platform power grid (PDN-0185).
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# timing repair
export HOLD_SLACK_MARGIN = 0.1

# the stock cts repair runs on ideal clocks, so the post-cts hook repairs instead
export SKIP_CTS_REPAIR_TIMING = 1
