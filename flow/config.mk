# ---------------------------------------------------------------------------
# config.mk  ORFS configuration of mostrim_cal on sky130hd
# ---------------------------------------------------------------------------
MOSTRIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
MOSTRIM_ROOT := $(abspath $(MOSTRIM_FLOW)/..)
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design
export PLATFORM           = sky130hd
export DESIGN_NAME        = mostrim_cal
export VERILOG_FILES      = $(MOSTRIM_ROOT)/rtl/mostrim_cal.sv
export SDC_FILE           = $(MOSTRIM_FLOW)/constraint.sdc

# ---- Synthesis
# Pass the ROM table by its absolute path: Yosys runs in the work folder. The
# braces keep the quotes of the string parameter.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = DECODE_MEM {"$(MOSTRIM_ROOT)/rtl/mostrim_decode.mem"}
export SYNTH_ARGS         = -noabc

# ---- Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement
# Keep the core 4 um inside the die: at the stock margin the router left met3
# shorts and spacing errors between the pins and the grid's via stacks.
export CORE_UTILIZATION   = 35
export CORE_MARGIN        = 4
export PLACE_DENSITY      = 0.60

# ---- Timing repair
# Repair after the tree in post_cts.tcl, with the SDC read again: the port
# budgets count from the built tree. SDC_FILE is unset by then, so
# MOSTRIM_SDC names the file.
export HOLD_SLACK_MARGIN      = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MOSTRIM_FLOW)/post_cts.tcl
export MOSTRIM_SDC            = $(MOSTRIM_FLOW)/constraint.sdc
