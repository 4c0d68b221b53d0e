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

# ---- Snake resistor contacts ---------------------------------------------------
# The generator leaves the snake's end contacts at li. Each gets metal 1 over
# mcon here, in the device cell. Ends lie 1.91 inside the box, whose half
# height exceeds half a leg by 2.17 (2.85 um wide) or 0.83 (0.35 um wide).
proc snake_ends {cell w leg legs over} {
    set half_y [expr {$leg / 2.0 + $over}]
    set x [expr {($legs - 1) / 2.0 * ($w + 0.48)}]
    set y [expr {-$half_y + 1.91}]
    load $cell -silent
    foreach end [list -$x $x] {
        rect mcon [expr {$end - $w / 2.0 + 0.08}] [expr {$y - 0.995}] \
            [expr {$end + $w / 2.0 - 0.08}] [expr {$y + 0.995}]
        rect m1   [expr {$end - $w / 2.0 + 0.02}] [expr {$y - 1.055}] \
            [expr {$end + $w / 2.0 - 0.02}] [expr {$y + 1.055}]
    }
    return [list $x $half_y [expr {$x + $w / 2.0 + 0.83}]]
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
