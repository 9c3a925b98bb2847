# rail_ctrl on the stock ORFS flow

export DESIGN_NAME     = rail_ctrl
export DESIGN_NICKNAME = rail_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RAIL_ROOT)/rtl/rail_ctrl.sv
export SDC_FILE           = $(RAIL_ROOT)/flow/rail_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export CORE_MARGIN      = 4
export PDN_TCL          = $(RAIL_ROOT)/flow/pdn.tcl

# Leave the ports unbuffered
# rail_ls drives every input through its own inverter next to the block.
export DONT_BUFFER_PORTS = 1

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Tracks on the cell grid
export MAKE_TRACKS   = $(RAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(RAIL_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Buffer only the qualification clock
# A tree on clk would add buffers switching every cycle, while clk reaches just five pins.
export CTS_ARGS = -clk_nets qual_clk -sink_clustering_size 8 -delay_buffer_derate 0 \
  -no_insertion_delay -dont_use_dummy_load -repair_clock_nets
