# kimo_sequencer on sky130hd
export DESIGN_NAME = kimo_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(KIMO_ROOT)/rtl/kimo_sequencer.sv
export SDC_FILE      = $(KIMO_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# At 1.60 V the cells are slower at -40 C than at 100 C, so the cold ss
# Liberty is the slow corner.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
# 30 % gives a die of about 72 um square, room for the port and hold buffers
# and two straps each way of the 27 um met4 and met5 grid.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
