MIDCA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = midca_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(MIDCA_ROOT)/rtl/midca_seq.sv
export SDC_FILE = $(MIDCA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export WORK_HOME = $(MIDCA_ROOT)/build/flow
export NUM_CORES = 2

# SYNTHESIS
# The flow reads the SDC's period (ns) as ps, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 39062
export ABC_AREA = 1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# CLOCK TREE
# At 25.6 MHz the tree needs no clkbuf_16, which the tree builder picks by
# default and which took a third more supply current at tt.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
export CTS_CLUSTER_SIZE = 16

# CORNERS
# The flow repairs both corners that are judged: setup at the slow one,
# hold at the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
