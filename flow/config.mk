# OpenROAD flow for the phase logic on sky130hd
BROSCA_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BROSCA_ROOT := $(patsubst %/,%,$(dir $(BROSCA_FLOW)))
BROSCA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = brosca_phases
export DESIGN_NICKNAME = brosca_phases
export PLATFORM = sky130hd

export VERILOG_FILES = $(BROSCA_ROOT)/rtl/brosca_phases.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BROSCA_FLOW)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 312500

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(BROSCA_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BROSCA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# A fixed 60 um square keeps two straps of the met4 and met5 grid over the core.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.3

# The tree is built before timing repair, then the SDC is read again so the port delays
# count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BROSCA_FLOW)/post_cts.tcl
export BROSCA_SDC = $(SDC_FILE)

# Limits
export NUM_CORES = 1
export DETAILED_ROUTE_END_ITERATION = 20

# Clock tree
# The free and the gated clocks need no balancing at 3.2 MHz. Balanced, they got 23 clkbuf_8 with delay
# chains, which would draw more than the logic itself.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -delay_buffer_derate 0 -buf_list sky130_fd_sc_hd__clkbuf_1
