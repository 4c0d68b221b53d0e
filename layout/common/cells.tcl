# ------------------------------------------------------------------------------
# cells.tcl  Device generation, row tracks and output for layouts
# ------------------------------------------------------------------------------

# ---- Kit device -----------------------------------------------------------------
proc generate {cell device params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw \
        [dict merge [sky130::sky130_fd_pr__${device}_defaults] $params]
}

# ---- Channel tracks of a device row ---------------------------------------------
# A script that draws one row sets gate_tracks, drain_tracks and row_top
proc gate_y {k}  { expr {-1.0 - 0.8 * $k} }
proc drain_y {k} { global row_top; expr {$row_top + 1.0 + 0.8 * $k} }
proc track {channel net} {
    set k [lsearch -exact [set ::${channel}_tracks] $net]
    if {$k < 0} { error "no $channel track for $net" }
    return [${channel}_y $k]
}

# ---- Output ---------------------------------------------------------------------
# The GDS, then the abstract with every layer but the pins obstructed
proc write_views {cell} {
    file mkdir build/gds
    gds write build/gds/$cell.gds
    file mkdir build/lef
    lef write build/lef/$cell.lef -hide
}
