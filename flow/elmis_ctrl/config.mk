export DESIGN_NAME = elmis_ctrl
export PLATFORM = sky130hd

# VERILOG_FILES comes from the project's RTL_SOURCES, passed by flow/orfs.tcl
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export ELMIS_SDC = $(DESIGN_DIR)/constraint.sdc

# slow and fast library corners bracket the core supply of 1.62 to 1.98 V
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
export ABC_AREA = 1

# floorplan
# A sparse floorplan takes detailed routing through fewer passes.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# routing
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The tree moves the port budgets, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
