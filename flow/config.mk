export DESIGN_NAME = distamp_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/distamp_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/distamp_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners bound the supply (1.71 to 1.89 V) and temperature (-20 to 85 C)
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# the kit's clkdlybuf4s cells fail Magic's licon.8a inside the cell, and the flow took
# clkdlybuf4s15_1 for every output buffer
export DONT_USE_CELLS = sky130_fd_sc_hd__clkdlybuf4s*

# the clock gate is held through the floorplan's buffer removal and every later repair, and released
# only while the power grid connects the supply pins
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/flow/keep_gate.tcl
export PRE_PDN_TCL       = $(PROJECT_ROOT)/flow/release_gate.tcl
export POST_PDN_TCL      = $(PROJECT_ROOT)/flow/keep_gate.tcl
