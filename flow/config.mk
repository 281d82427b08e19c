HEALTH_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
HEALTH_ROOT := $(abspath $(HEALTH_FLOW)/..)
SKY130_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = health_test
export DESIGN_NICKNAME = health_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(HEALTH_ROOT)/rtl/health_test.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HEALTH_FLOW)/constraint.sdc
export HEALTH_SDC = $(HEALTH_FLOW)/constraint.sdc

# the SDC's period is in ns, and the flow would hand it to ABC as ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# slow and fast corners, as the sign-off reads them
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# port budgets follow the clock tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HEALTH_FLOW)/post_cts.tcl
