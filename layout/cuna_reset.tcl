# ------------------------------------------------------------------------------
# cuna_reset.tcl  Integration node reset switch layout
# ------------------------------------------------------------------------------

# ---- Device -------------------------------------------------------------------
# Drain on the left stripe is the integration node. Only its own contact and
# stripe are drawn on it, to keep its junction and wire capacitance small.
load cuna_reset_xmr -silent
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge \
    [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.55 l 0.5 nf 1}]

# Charge-injection dummy, source and drain both on the node
load cuna_reset_xmd -silent
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_lvt_draw [dict merge \
    [sky130::sky130_fd_pr__pfet_01v8_lvt_defaults] {w 0.42 l 0.35 nf 1}]

units microns
load cuna_reset -silent
box values 0 0 0 0
getcell cuna_reset_xmr child 0 0 parent 0 0
getcell cuna_reset_xmd child 0 0 parent -2.4 0

# One well under both devices
box values -3.555 -1.37 1.23 1.37
paint nwell

# ---- Node ---------------------------------------------------------------------
# One bar joins both dummy stripes to the switch's node stripe
box values -2.835 -0.1 -0.28 0.1
paint m1

# The dummy's gate pads, widened to the minimum metal area
box values -2.6 0.415 -2.2 0.645
paint m1
box values -2.6 -0.645 -2.2 -0.415
paint m1

# ---- Well taps ----------------------------------------------------------------
box values -0.9 1.02 0.9 1.19
paint mcon
box values -0.93 0.99 0.93 1.22
paint m1
box values -3.2 0.955 -1.6 1.125
paint mcon
box values -3.23 0.925 -0.93 1.155
paint m1

# ---- Substrate tap -------------------------------------------------------------
# The cell's own tie of the substrate to vss, below the well
box values -3.2 -2.13 0.9 -1.83
paint psubstratepdiff
box values -3.05 -2.065 0.75 -1.895
paint psubstratepcontact
box values -3.1 -2.065 0.8 -1.895
paint li
foreach x {-2.9 -2.4 -1.9 -1.4 -0.9 -0.4 0.1 0.6} {
    box values [expr {$x - 0.085}] -2.065 [expr {$x + 0.085}] -1.895
    paint mcon
}
box values -3.1 -2.125 0.8 -1.835
paint m1

# ---- Ports --------------------------------------------------------------------
set ports {
    node   {-0.51 -0.275 -0.28 0.275}
    vrst   { 0.28 -0.275  0.51 0.275}
    rst_n  {-0.23  0.48   0.23 0.71}
    rst    {-2.6   0.415 -2.2  0.645}
    vdd    {-0.93  0.99   0.93 1.22}
    vss    {-3.1  -2.125  0.8 -1.835}
}
set index 1
foreach {name area} $ports {
    box values {*}$area
    label $name c m1
    port make $index
    incr index
}

source layout/common/cells.tcl

# ---- Output -------------------------------------------------------------------
write_views cuna_reset
quit -noprompt
