# Calibration controller through the stock flow on ihp-sg13g2

export MEISA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export MEISA_ROOT := $(abspath $(MEISA_FLOW)/..)

export DESIGN_NAME = meisa_ctrl
export DESIGN_NICKNAME = meisa_ctrl
export PLATFORM = ihp-sg13g2

# The kit's clock gate cell stands in for the latch and AND of rtl/meisa_clock_gate.sv
export VERILOG_FILES = $(MEISA_ROOT)/rtl/meisa_column_search.sv \
                       $(MEISA_ROOT)/rtl/meisa_ctrl.sv \
                       $(MEISA_FLOW)/clock_gate.v
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# SDC_FILE is gone by the time POST_CTS_TCL runs
export SDC_FILE = $(MEISA_FLOW)/constraint.sdc
export MEISA_SDC = $(SDC_FILE)

export NUM_CORES = 2

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(MEISA_FLOW)/tracks.tcl

# clock tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(MEISA_FLOW)/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# route, and fill without decap cells
export FASTROUTE_TCL = $(MEISA_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# No figure uses the flow's own IR drop analysis, so it is left out
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# The figures come from flow/measure.tcl, so the per-stage metrics are left out
export SKIP_REPORT_METRICS = 1
