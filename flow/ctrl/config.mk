# ctrl on sky130hd, stock OpenROAD flow

# repository paths, whatever folder make starts in
REPOSITORY := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = ctrl

export VERILOG_FILES = $(REPOSITORY)/rtl/ctrl.sv
export SDC_FILE = $(REPOSITORY)/flow/ctrl/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export WORK_HOME = $(REPOSITORY)/build/flow

# Set the period here: the flow would otherwise pass the word after the SDC's first -period, a Tcl
# variable there, to ABC as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# floorplan
# The stock grid lays three met4 and three met5 stripes, both nets on each layer, over a core
# of 18 rows of 108 sites.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Name the port buffer: buffer_ports otherwise takes the delay cell clkdlybuf4s15_1, which the
# resizer counts as an equivalent buffer.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# detailed route
export OR_SEED = 1
