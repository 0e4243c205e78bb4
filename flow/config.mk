# guash_seq through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME) on sky130hd, synthesis to final GDS.
# Read by the flow's own Makefile; flow/run.sh sets GUASH_ROOT (the project's root) and WORK_HOME (under build/).
export DESIGN_NAME     = guash_seq
export DESIGN_NICKNAME = guash_seq
export PLATFORM        = sky130hd

# The sequencer is SystemVerilog (enum type, sized casts): read it with slang, built into Yosys.
export VERILOG_FILES      = $(GUASH_ROOT)/rtl/guash_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GUASH_ROOT)/flow/constraint.sdc
# The CTS step no longer has SDC_FILE: flow/post_cts.tcl reads the constraints again under this name.
export GUASH_SDC          = $(GUASH_ROOT)/flow/constraint.sdc

# Timing at two corners of the kit's Liberty; the flow repairs setup and hold at both. The kit has no view
# at 1.62 V, 1.98 V or 125 C: the nearest outside the range on the slow side, the fastest it has on the other.
# Slow: ss, 1.60 V, -40 C. At 1.60 V the cold view is the slower one (at low supply the higher threshold
#   when cold outweighs the higher mobility): on the first routed layout, setup slack 5.03 ns against
#   5.73 ns with ss, 1.60 V, 100 C (one OpenSTA session outside the flow, same SDC and SPEF).
# Fast: ff, 1.95 V, -40 C: the least hold slack of the kit's ff views at 1.95 V (0.163 ns against 0.175 ns
#   at 100 C, same session).
# Synthesis maps with the platform's typical library (LIB_FILES); placement, CTS, repair and the reports
# time at these two.
HD_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan: about 60 logic cells; 30 % utilisation leaves the met4/met5 power straps (27 um pitch) room to
# cross the core and the router free tracks; the pins go where the placer puts them.
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Repair: 0.1 ns of setup and hold margin beyond the constraints' uncertainty; the repair after CTS moved
# to flow/post_cts.tcl, after the constraints are read again with the tree built.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(GUASH_ROOT)/flow/post_cts.tcl

# The tie cell (conb_1) gets one site of room on each side at every legalisation: beside some cells it
# breaks the kit's npc.2 rule.
export PRE_DETAIL_PLACE_TCL   = $(GUASH_ROOT)/flow/pad_tie.tcl
export PRE_CTS_TCL            = $(GUASH_ROOT)/flow/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(GUASH_ROOT)/flow/pad_tie.tcl

# After the final report (routed, extracted parasitics): worst setup and hold slack at each corner, written
# to the reports folder for scripts/flow_figures.py.
export POST_FINAL_REPORT_TCL  = $(GUASH_ROOT)/flow/corner_slack.tcl
