# ORFS configuration of sar_cal on ihp-sg13g2 (run by flow/flow.sh, which sets DESIGN_CONFIG to this
# file and WORK_HOME to build/flow, so that the flow writes nothing into $FLOW_HOME).
PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = sar_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_cal.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/sar_cal.sdc

# yosys' own SystemVerilog reader (SYNTH_HDL_FRONTEND left empty), for the latch copy of the
# synchroniser (five latches, each cleared while EN is low). It infers four of them as latches with an
# active-low clear; the platform's latch map (cells_latch.v) has no latch with a reset pin and leaves
# them, and the flow's next step, dfflibmap, puts them on the library's sg13g2_dlhrq_1 and
# sg13g2_dllrq_1 with EN on RESET_B. The fifth, en_m1 (its data is the constant 1), it infers without
# a clear: sg13g2_dllrq_1 with RESET_B tied high, GATE_N = EN and CLK, D = EN, which still clears it
# while EN is low. read_slang infers all five without a clear (EN in their gate and data logic).

# Setup at the slow corner and hold at the fast one, both repaired by the flow.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# About 100 cells: a small core at low utilisation; the platform's margin fits its power ring.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 sinks at most, and buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fillers only: the platform's list adds decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2


# Routing keeps the platform's tracks and layer adjustment: with tracks on the cells' grid (0.48 um in
# x, 0.42 um in y, Metal1 to Metal5) the detailed router spent 2.5 minutes on two Metal3 spacing
# violations, against about 40 s here (design notes, "OpenROAD flow of sar_cal").
