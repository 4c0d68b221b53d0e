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

units microns
load cuna_reset -silent
box values 0 0 0 0
getcell cuna_reset_xmr child 0 0 parent 0 0

# ---- Well tap -----------------------------------------------------------------
box values -0.9 1.02 0.9 1.19
paint mcon
box values -0.93 0.99 0.93 1.22
paint m1

# ---- Ports --------------------------------------------------------------------
set ports {
    node   {-0.51 -0.275 -0.28 0.275}
    vrst   { 0.28 -0.275  0.51 0.275}
    rst_n  {-0.23  0.48   0.23 0.71}
    vdd    {-0.93  0.99   0.93 1.22}
}
set index 1
foreach {name area} $ports {
    box values {*}$area
    label $name c m1
    port make $index
    incr index
}

# ---- Output -------------------------------------------------------------------
file mkdir build/gds
gds write build/gds/cuna_reset.gds
quit -noprompt
