# phomap_ctrl on sky130hd

export DESIGN_NAME = phomap_ctrl
export PLATFORM = sky130hd

PHOMAP_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export PHOMAP_RTL ?= $(abspath $(PHOMAP_FLOW)/../rtl/phomap_ctrl.sv)

# Sources and constraints
export VERILOG_FILES = $(PHOMAP_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PHOMAP_FLOW)/constraint.sdc

# The flow would read the SDC's period of 100 ns as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Slow and fast corners, both repaired
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# A margin of 4 um keeps the met3 pins clear of the via stacks under a power stripe at the
# core's edge. With the default 1 um they stayed 13 spacing violations through every router pass.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 4

# Timing repair
# The clock tree stage repairs in post_cts.tcl instead, with a larger buffer allowance.
export HOLD_SLACK_MARGIN = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PHOMAP_FLOW)/post_cts.tcl

# Routing
export OR_SEED = 1
export DETAILED_ROUTE_END_ITERATION = 64
