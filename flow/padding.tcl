# ------------------------------------------------------------------------------
# padding.tcl  tie cell spacing before each legalisation
# ------------------------------------------------------------------------------

# conb_1 beside some cells breaks the kit's npc.2 rule, so the tie cell is
# kept one site clear on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
