# paths from this folder, so the flow runs from any work folder
FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = dubhe_sequencer
export PLATFORM = ihp-sg13g2

# another RTL file for the netlist script's tests
SEQUENCER_RTL ?= $(PROJECT_DIR)/rtl/dubhe_sequencer.sv
export VERILOG_FILES = $(SEQUENCER_RTL)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's Liberty, not the platform's older copies
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the stock power ring needs a core of about 100 um, 20 um inside the die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.3

# the clock tree's fanout limit of 8 (signoff help closing, ihp-sg13g2)
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# two flip-flops need no clock tree of buf_4, and the switch driver buffers the outputs, so the
# flow adds no port buffers and keeps drive strength 1: each cell left in is sleep current on
# VDDC (design review C2)
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST = sg13g2_buf_1
export DONT_USE_CELLS += sg13g2_nor2_2 sg13g2_or2_2
