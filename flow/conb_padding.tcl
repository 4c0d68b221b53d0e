# ------------------------------------------------------------------------------
# conb_padding.tcl  One site either side of each tie cell
# ------------------------------------------------------------------------------

# A conb_1 beside some cells breaks npc.2, so it is padded before each
# legalisation. The stage's global padding does not override a master's.
set seq_conb [get_lib_cells -quiet */sky130_fd_sc_hd__conb_1]
if {[llength $seq_conb]} {
    set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
}
