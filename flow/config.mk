# ------------------------------------------------------------------------------------------------
# config.mk  powcal_ctrl through the stock OpenROAD flow, ihp-sg13g2, slow and fast corners
# ------------------------------------------------------------------------------------------------
export DESIGN_NAME     = powcal_ctrl
export DESIGN_NICKNAME = powcal_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(POWCAL_ROOT)/rtl/powcal_ctrl.sv
export SDC_FILE           = $(POWCAL_ROOT)/flow/powcal_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# floorplan: about 1,500 cells; the platform's power ring wants a core of 100 um or more
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# clock trees: Liberty's fanout limit of 8 binds the leaves
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing and fill: no decap cells among the fill
export USE_FILL = 1
export OR_SEED  = 1

# tracks on the cells' grid and spare room in global routing: the detailed router ends sooner
export MAKE_TRACKS   = $(POWCAL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(POWCAL_ROOT)/flow/fastroute.tcl
