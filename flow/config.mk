# The wake-up sequencer through the stock OpenROAD flow (ORFS), IHP SG13G2. flow/run.sh runs it
# with WORK_HOME under build/flow; paths here count from the project's root (SEQ_FLOW_DIR).
export DESIGN_NAME     = empas_seq
export DESIGN_NICKNAME = empas_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQ_FLOW_DIR)/../rtl/empas_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc

# Repair at both corners that the slack is judged at, with a margin on hold
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# A handful of registers: the smallest core whose width takes the platform's TopMetal1 straps
# (75.6 um pitch, 13.6 um offset), inside its 17.5 um ring margin
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.5

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid, and a lighter layer adjustment in global routing
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Fill with filler cells only: no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
