# ------------------------------------------------------------------------------
# tie_padding.tcl  A free site either side of each tie cell
# ------------------------------------------------------------------------------
# conb_1 beside some cells breaks the kit's npc.2 rule. The padding is lost
# when an OpenROAD step ends, so every step that legalises sources this first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
