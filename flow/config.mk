# ----------------------------------------------------------------------------
# config.mk -- ORFS settings for revmac_ctrl on ihp-sg13g2
# ----------------------------------------------------------------------------
REVMAC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
REVMAC_ROOT := $(abspath $(REVMAC_FLOW)/..)

# ---------------------------------------------------------------- design
export DESIGN_NAME        = revmac_ctrl
export DESIGN_NICKNAME    = revmac_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(REVMAC_ROOT)/rtl/revmac_ctrl.sv
export SDC_FILE           = $(REVMAC_FLOW)/revmac_ctrl.sdc
export REVMAC_SDC         = $(SDC_FILE)

# The RTL is SystemVerilog, which the stock read_verilog does not take.
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ---------------------------------------------------------------- floorplan
# The kit's power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA           = 0 0 180 180
export CORE_AREA          = 20 20 160 160
export PLACE_DENSITY      = 0.55
export MAKE_TRACKS        = $(REVMAC_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(REVMAC_FLOW)/fastroute.tcl

# ---------------------------------------------------------------- clock tree
# Liberty's fanout limit of 8 binds the tree too. At 8 MHz sg13g2_buf_1 drives
# a cluster of 8 well within its slew limit, so the tree takes no larger buffer.
# The gated branches are not balanced against the ungated flip-flops, because
# delay buffers ahead of the gates would switch on every edge. Hold repair
# covers the skew of about 1 ns instead.
export CTS_BUF_LIST       = sg13g2_buf_1
export CTS_CLUSTER_SIZE   = 8
export CTS_CLUSTER_DIAMETER = 100
export CTS_BUF_DISTANCE   = 100

# Dummy loads on the tree drive nothing and break the cells' minimum capacitance.
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                            -no_insertion_delay -buf_list {$(CTS_BUF_LIST)} \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -sink_clustering_max_diameter $(CTS_CLUSTER_DIAMETER)

# Port budgets follow the built tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(REVMAC_FLOW)/post_cts.tcl

# ---------------------------------------------------------------- finish
# Decap cells break rule M1.b, so the rows are filled with fill cells alone.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL           = 1
