export DESIGN_NAME = ctrl
export PLATFORM    = sky130hd

CTRL_ROOT := $(abspath $(dir $(DESIGN_CONFIG))../..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# The kit's full and half adders are slow at the slow corner, so the adders are left to ABC.
export ADDER_MAP_FILE :=
# ABC's area script maps the decoder into fewer and simpler gates than its speed script, whose compound
# AND-OR gates are slow at the slow corner.
export ABC_AREA = 1
export SDC_FILE = $(CTRL_ROOT)/flow/ctrl/constraint.sdc

# CORNERS
# The two Liberty views closest to ss_cold and ff_hot, which are also the slowest and fastest of the kit
# at these supplies because the cells run slower cold at 1.6 V and faster hot at 1.95 V.
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
# A dense core keeps the strobe and output nets short.
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.7

# PORTS
# Only the inputs are buffered, so each control bit leaves its flop, or the inverter behind it, directly.
export BUFFER_PORTS_ARGS = -inputs

# CLOCK TREE
# buf_8 gives the strobe tree less latency than the clock buffers do at the slow corner.
export CTS_BUF_LIST = sky130_fd_sc_hd__buf_8

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
