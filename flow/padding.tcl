# ============================================================================
#  padding.tcl    room beside the tie cell before legalisation
# ============================================================================

# A conb_1 placed against some cells breaks the npc.2 spacing rule, so it
# gets one site on each side at every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
