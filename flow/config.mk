# Flow of the DLL logic on ASAP7

# Design
export PLATFORM    = asap7
export DESIGN_NAME = dll_logic
export DLL_FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
export DLL_PROJECT_FOLDER := $(abspath $(DLL_FLOW_FOLDER)/..)

# Sources in the order of the logic bench
export VERILOG_FILES = $(addprefix $(DLL_PROJECT_FOLDER)/rtl/, \
  dll_synchroniser.sv dll_reset_synchroniser.sv dll_bus_crossing.sv dll_word_decode.sv \
  dll_sequencer.sv dll_registers.sv dll_logic.sv)
export SYNTH_HDL_FRONTEND = slang

# Constraints. The flow clears SDC_FILE before the post-CTS hook, so the hook reads DLL_SDC_FILE.
export SDC_FILE     = $(DLL_FLOW_FOLDER)/dll_logic.sdc
export DLL_SDC_FILE = $(DLL_FLOW_FOLDER)/dll_logic.sdc

# Corners: synthesis at the slow corner, repair at slow and fast
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Timing repair after the tree, with the SDC read again once the tree is built
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DLL_FLOW_FOLDER)/post_cts.tcl

# One thread, so the flow holds one processor slot
export NUM_CORES = 1
