# One site of padding on each side of the tie cell (sky130_fd_sc_hd__conb_1) for the next legalisation:
# beside some cells it breaks npc.2. Sourced by the flow before detailed placement, CTS and global routing,
# and by flow/post_cts.tcl; a master's padding takes precedence over the flow's global padding.
set_placement_padding -masters [list sky130_fd_sc_hd__conb_1] -left 1 -right 1
