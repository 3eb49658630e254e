# tatsi_vccsel in the kit's stock OpenROAD flow (ORFS, sky130hd). TATSI_ROOT is the project's
# root, set by flow/run.sh.
export DESIGN_NAME     = tatsi_vccsel
export DESIGN_NICKNAME = tatsi_vccsel
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TATSI_ROOT)/rtl/tatsi_vccsel.sv
export SDC_FILE      = $(TATSI_ROOT)/flow/tatsi_vccsel.sdc

# repair and timing at both ends of the kit's range: slow 1.60 V 100 C, fast 1.95 V -40 C
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# hold repaired to 0.1 ns beyond zero, so that the derated fast corner keeps some margin
export HOLD_SLACK_MARGIN = 0.1

# about 40 cells: a fixed 50 x 50 um die keeps the run short
export DIE_AREA      = 0 0 50 50
export CORE_AREA     = 5 5 45 45
export PLACE_DENSITY = 0.5

# one thread, so that two tools at a time fit the shared machine
export NUM_CORES = 1
