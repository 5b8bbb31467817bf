# -----------------------------------------------------------------------------
# conb_padding.tcl    Keep tie cells one site from their neighbours
# -----------------------------------------------------------------------------

# conb_1 abutting some cells breaks the kit's npc.2 spacing rule, which the
# flow's own checks do not cover. The padding is set before each legalisation
# because no step keeps it for the next.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
