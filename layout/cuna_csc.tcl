# ------------------------------------------------------------------------------
# cuna_csc.tcl  CSC amplifier layout: input, cascode, loads, clamp
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Transistors as finger width, length and fingers. XRD and XRG are snakes,
# whose legs are set so that Magic extracts about the schematic's 73.75 and 350 um,
# because it counts each bend shorter than drawn.

set input_w         8.75
set input_l         1
set input_nf        8
set cascode_w       10
set cascode_l       1
set cascode_nf      8
set load_w          7.5
set load_l          1
set load_nf         8
set switch_w        4
set switch_l        0.15
set switch_nf       2
set clamp_w         4
set clamp_l         0.5
set clamp_nf        8

set source_res_l    30
set drain_res_leg   19.86
set drain_res_legs  4
set poly_load_leg   11.68
set poly_load_legs  30
set load_cap        16

# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

source layout/common/cells.tcl

generate cuna_csc_xm1 pfet_01v8_lvt [list w $input_w l $input_l nf $input_nf botc 0]
generate cuna_csc_xm2 pfet_01v8_lvt [list w $cascode_w l $cascode_l nf $cascode_nf botc 0]
generate cuna_csc_xms pfet_01v8     [list w $switch_w l $switch_l nf $switch_nf]
generate cuna_csc_xmc pfet_01v8_lvt [list w $clamp_w l $clamp_l nf $clamp_nf botc 0]
generate cuna_csc_xm3 nfet_01v8_lvt [list w $load_w l $load_l nf $load_nf topc 0]
generate cuna_csc_xrs res_high_po_5p73 [list w 5.73 l $source_res_l n_guard 1]
generate cuna_csc_xrd res_high_po_2p85 [list w 2.85 l $drain_res_leg nx $drain_res_legs snake 1]
generate cuna_csc_xrg res_high_po_0p35 [list w 0.35 l $poly_load_leg nx $poly_load_legs snake 1]
generate cuna_csc_xcl cap_mim_m3_1 [list w $load_cap l $load_cap]

units microns

# ------------------------------------------------------------------------------
# Wiring primitives
# ------------------------------------------------------------------------------

source layout/common/wiring.tcl

# Tap on a guard ring side (li, 0.17 wide), up to metal 1
proc tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Guard ring side joined in li and metal 1, as a rail
proc rail {x1 x2 y} {
    rect li   $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect m1   $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# ------------------------------------------------------------------------------
# Kit generator geometry
# ------------------------------------------------------------------------------
# Fingers sit at l + 0.29 (0.19 minimum effective length when nf > 1). With
# gate contacts on one side, the diffusion moves 0.18 (pfet) or 0.155 (nfet)
# away from them, and the contacts are 0.32 or 0.275 beyond it. The box is
# the well or pwell outline, 0.265 outside the guard ring's centre line.

proc mos {name device w l nf contacts left edge align} {
    global mos
    set pmos [string match p* $device]
    set length [expr {($nf > 1 && $l < 0.19) ? 0.19 : $l}]
    set pitch [expr {$length + 0.29}]
    set gap [expr {$pmos ? 0.32 : 0.275}]
    set half_x [expr {$nf * $pitch / 2.0 + 0.835}]
    switch $contacts {
        top    { set shift [expr {$pmos ? -0.18 : -0.155}] }
        bottom { set shift [expr {$pmos ?  0.18 :  0.155}] }
        both   { set shift 0.0 }
    }
    if {$contacts eq "both"} {
        set half_y [expr {$w / 2.0 + $gap + 0.775}]
    } else {
        set half_y [expr {$w / 2.0 + 0.74 + abs($shift)}]
    }
    set cx [expr {$left + $half_x}]
    set cy [expr {$align eq "bottom" ? $edge + $half_y : $edge - $half_y}]
    getcell cuna_csc_$name child 0 0 parent $cx $cy

    set stripes {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend stripes [expr {$cx + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
    }
    set bottom [expr {$cy + $shift - $w / 2.0}]
    set top    [expr {$cy + $shift + $w / 2.0}]
    set mos($name) [dict create cx $cx cy $cy l $l pitch $pitch stripes $stripes gates $gates \
        bottom $bottom top $top gate_top [expr {$top + $gap}] gate_bottom [expr {$bottom - $gap}] \
        left [expr {$cx - $half_x}] right [expr {$cx + $half_x}] \
        ring_bottom [expr {$cy - $half_y + 0.265}] ring_top [expr {$cy + $half_y - 0.265}] \
        ring_left [expr {$cx - $half_x + 0.265}] ring_right [expr {$cx + $half_x - 0.265}]]
    return [expr {$cx + $half_x}]
}

proc get {name key} {
    global mos
    dict get $mos($name) $key
}

proc stripe {name j} { lindex [get $name stripes] $j }

# Gate contacts of all fingers joined by a metal 1 bar across their pads
proc gate_bar {name side} {
    set gates [get $name gates]
    set half [expr {[get $name l] / 2.0 - 0.02}]
    set y [get $name gate_$side]
    rect m1 [expr {[lindex $gates 0] - $half}] [expr {$y - 0.115}] \
        [expr {[lindex $gates end] + $half}] [expr {$y + 0.115}]
    return $y
}

# ------------------------------------------------------------------------------
# Snake resistor contacts
# ------------------------------------------------------------------------------

lassign [snake_ends cuna_csc_xrd 2.85 $drain_res_leg $drain_res_legs 2.17] xrd_end xrd_half_y xrd_half_x
lassign [snake_ends cuna_csc_xrg 0.35 $poly_load_leg $poly_load_legs 0.83] xrg_end xrg_half_y xrg_half_x

load cuna_csc -silent

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Three rows. The load row (M3, XRD, XRG, on the substrate) has its tops on
# one line, under the output channel. XRS lies across the middle in its own
# vdd well, with its s1 end under M1. The PMOS row (M1, M2, XMS, XMC) has its
# well boxes on one line. Wells of other nets stand 1.3 um apart (nwell.2a).

set spacing 1.3

# Stripe pitch that fits a tap and its via between two M1 stripes
set tap_pitch_min 1.0

# ---- Load row -----------------------------------------------------------------
set load_top [expr {max(2 * $xrd_half_y, 2 * $xrg_half_y)}]
set x [mos xm3 nfet_01v8_lvt $load_w $load_l $load_nf bottom 0.0 $load_top top]

set xrd_x [expr {$x + $spacing + $xrd_half_x}]
set xrd_y [expr {$load_top - $xrd_half_y}]
getcell cuna_csc_xrd 180 child 0 0 parent $xrd_x $xrd_y
set xrg_x [expr {$xrd_x + $xrd_half_x + $spacing + $xrg_half_x}]
set xrg_y [expr {$load_top - $xrg_half_y}]
getcell cuna_csc_xrg 180 child 0 0 parent $xrg_x $xrg_y
set load_right [expr {$xrg_x + $xrg_half_x}]

# Turned by 180 degrees, the snake ends are at the top
set end_y [expr {$load_top - 1.91}]

# ---- Output channel -------------------------------------------------------------
set vss_y  [expr {$load_top - 0.265}]
set s3_y   [expr {$load_top + 0.9}]
set out_y  [expr {$load_top + 1.7}]

# ---- Source resistor ----------------------------------------------------------
# Turned by 90 degrees, ends at +-(l/2 + 1) along x
set xrs_half_x [expr {$source_res_l / 2.0 + 2.955}]
set xrs_half_y [expr {5.73 / 2.0 + 0.875}]
set xrs_end    [expr {$source_res_l / 2.0 + 1.0}]
set xrs_bottom [expr {$out_y + 0.9}]
set xrs_y      [expr {$xrs_bottom + $xrs_half_y}]

# ---- PMOS row -----------------------------------------------------------------
set row_bottom [expr {$xrs_y + $xrs_half_y + $spacing}]
set x [mos xm1 pfet_01v8_lvt $input_w $input_l $input_nf top 0.0 $row_bottom bottom]
set x [mos xm2 pfet_01v8_lvt $cascode_w $cascode_l $cascode_nf top [expr {$x + $spacing}] $row_bottom bottom]
set x [mos xms pfet_01v8 $switch_w $switch_l $switch_nf both [expr {$x + $spacing}] $row_bottom bottom]
set x [mos xmc pfet_01v8_lvt $clamp_w $clamp_l $clamp_nf top [expr {$x + $spacing}] $row_bottom bottom]

set xrs_x [expr {[get xm1 cx] + $xrs_end}]
getcell cuna_csc_xrs 90 child 0 0 parent $xrs_x $xrs_y

# ------------------------------------------------------------------------------
# Input and cascode
# ------------------------------------------------------------------------------
# Only M1's own gate contacts and the bar across them carry in, so the node
# sees no other wire. Outer stripes of M1 and M2 are sources.

set in_y [gate_bar xm1 top]
set vcasp_y [gate_bar xm2 top]

# ---- s1 -----------------------------------------------------------------------
# M1's ring is its body, on the rail with the source stripes, which drops
# straight onto the left end of XRS
set s1_rail [get xm1 ring_bottom]
rail [expr {[get xm1 ring_left] - 0.085}] [expr {[get xm1 ring_right] + 0.085}] $s1_rail
for {set j 0} {$j <= $input_nf} {incr j 2} {
    vertical m1 [stripe xm1 $j] $s1_rail [get xm1 bottom] 0.23
}
vertical m1 [get xm1 cx] $s1_rail $xrs_y 0.5

# ---- d1 -----------------------------------------------------------------------
set d1_y [expr {$row_bottom + 6.0}]
for {set j 1} {$j < $input_nf} {incr j 2} {
    via1 [stripe xm1 $j] $d1_y
}
for {set j 0} {$j <= $cascode_nf} {incr j 2} {
    via1 [stripe xm2 $j] $d1_y
}
horizontal m2 $d1_y [stripe xm1 1] [stripe xm2 $cascode_nf]

# ------------------------------------------------------------------------------
# Clamp
# ------------------------------------------------------------------------------
# XMS has its gate contacts on alternate sides. A poly strap beside the top
# contact joins the other finger, and both pads are widened to met1.6.

set low_y  [expr {$row_bottom + 2.0}]
set high_y [expr {$row_bottom + 3.3}]

set left_gate  [lindex [get xms gates] 0]
set right_gate [lindex [get xms gates] end]
set shr_y [get xms gate_top]
rect poly [expr {$left_gate - $switch_l / 2.0}] [get xms top] \
    [expr {$left_gate + $switch_l / 2.0}] [expr {$shr_y + 0.165}]
rect poly [expr {$left_gate - $switch_l / 2.0}] [expr {$shr_y - 0.165}] \
    [expr {$right_gate + 0.165}] [expr {$shr_y + 0.165}]
rect m1 [expr {$right_gate - 0.18}] [expr {$shr_y - 0.13}] [expr {$right_gate + 0.18}] [expr {$shr_y + 0.13}]
set pad_y [get xms gate_bottom]
rect m1 [expr {$left_gate - 0.18}] [expr {$pad_y - 0.13}] [expr {$left_gate + 0.18}] [expr {$pad_y + 0.13}]

set vclp_y [gate_bar xmc top]

# ---- cl -----------------------------------------------------------------------
via1 [stripe xms 0] $low_y
via1 [stripe xms 2] $low_y
for {set j 0} {$j <= $clamp_nf} {incr j 2} {
    via1 [stripe xmc $j] $low_y
}
horizontal m2 $low_y [stripe xms 0] [stripe xmc $clamp_nf]

# ---- Clamp drain to vss ---------------------------------------------------------
set vss_riser [expr {[get xmc right] + 0.5}]
for {set j 1} {$j < $clamp_nf} {incr j 2} {
    via1 [stripe xmc $j] $high_y
}
horizontal m2 $high_y [stripe xmc 1] $vss_riser
via2 $vss_riser $high_y
vertical m3 $vss_riser $high_y $vss_y
via2 $vss_riser $vss_y

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# M2's drains and XMS's middle stripe share a bar, which drops in metal 3
# between M2 and XMS to the output track over the load row

set out_riser [expr {([get xm2 right] + [get xms left]) / 2.0}]
for {set j 1} {$j < $cascode_nf} {incr j 2} {
    via1 [stripe xm2 $j] $high_y
}
via1 [stripe xms 1] $high_y
horizontal m2 $high_y [stripe xm2 1] [stripe xms 1]
via2 $out_riser $high_y
vertical m3 $out_riser $high_y $out_y
via2 $out_riser $out_y

# ------------------------------------------------------------------------------
# Load row
# ------------------------------------------------------------------------------
# M3's stripes rise to their tracks over the ring. Sources are the outer
# stripes. Its gate contacts are below.

set vbn_y [gate_bar xm3 bottom]
for {set j 0} {$j <= $load_nf} {incr j} {
    set y [expr {$j % 2 ? $out_y : $s3_y}]
    vertical m1 [stripe xm3 $j] [get xm3 top] $y 0.23
    via1 [stripe xm3 $j] $y
}

# XRD from s3 to vss, XRG from out to vss
set xrd_left  [expr {$xrd_x - $xrd_end}]
set xrd_right [expr {$xrd_x + $xrd_end}]
set xrg_left  [expr {$xrg_x - $xrg_end}]
set xrg_right [expr {$xrg_x + $xrg_end}]
vertical m1 $xrd_left $end_y $s3_y 0.5
via1 $xrd_left $s3_y
vertical m1 $xrg_left $end_y $out_y 0.31
via1 $xrg_left $out_y
foreach x [list $xrd_right $xrg_right] {
    vertical m1 $x $end_y $vss_y 0.31
    via1 $x $vss_y
}

horizontal m2 $s3_y  [stripe xm3 0] $xrd_left
horizontal m2 $out_y [stripe xm3 1] $xrg_left

# ---- vss ----------------------------------------------------------------------
# Taps on the top sides of the three rings, between the crossing stripes
# A tap goes between two stripes only where they leave it room, which a
# short load does not.
set taps {}
for {set j 0} {$j < $load_nf} {incr j} {
    set left  [stripe xm3 $j]
    set right [stripe xm3 [expr {$j + 1}]]
    if {$right - $left >= $tap_pitch_min} {
        lappend taps [expr {($left + $right) / 2.0}]
    }
}
lappend taps $xrd_x $xrg_x
foreach x $taps {
    tap $x $vss_y
    via1 $x $vss_y x
}
horizontal m2 $vss_y [lindex $taps 0] $xrg_right

# ---- Output load --------------------------------------------------------------
# The MIM lies over XRD and XRG, clear of the metal 3 risers above the row.
# Its top plate rises in metal 4 to the output track and its bottom plate
# strip to the vss track.
set xcl_x [expr {$xrd_x + 2.0}]
set xcl_y [expr {$load_top / 2.0}]
getcell cuna_csc_xcl child 0 0 parent $xcl_x $xcl_y
set xcl_top_x    [expr {$xcl_x - $load_cap / 2.0 + 3.0}]
set xcl_bottom_x [expr {$xcl_x + $load_cap / 2.0 + 0.67}]
vertical m4 $xcl_top_x $xcl_y $out_y 1.0
via3 $xcl_top_x $out_y
via2 $xcl_top_x $out_y
vertical m4 $xcl_bottom_x $xcl_y $vss_y 0.48
via3 $xcl_bottom_x $vss_y
via2 $xcl_bottom_x $vss_y

# ------------------------------------------------------------------------------
# vdd
# ------------------------------------------------------------------------------
# Rail on the lower ring sides of M2, XMS and XMC, carried on to the right end
# of XRS, which also taps its ring there

set vdd_rail [get xm2 ring_bottom]
set xrs_right [expr {$xrs_x + $xrs_end}]
rail [expr {[get xm2 ring_left] - 0.085}] [expr {[get xmc ring_right] + 0.085}] $vdd_rail
horizontal m1 $vdd_rail [get xmc ring_right] [expr {$xrs_right + 0.25}] 0.23
vertical m1 $xrs_right $vdd_rail $xrs_y 0.5
tap $xrs_right [expr {$xrs_y + $xrs_half_y - 0.265}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set ports [list \
    in    m1 [get xm1 cx]                  $in_y \
    out   m2 [expr {[stripe xm3 1] + 1.0}] $out_y \
    vcasp m1 [get xm2 cx]                  $vcasp_y \
    vbn   m1 [get xm3 cx]                  $vbn_y \
    vclp  m1 [get xmc cx]                  $vclp_y \
    shr_n m1 $right_gate                   $shr_y \
    vdd   m1 [get xm2 cx]                  $vdd_rail \
    vss   m2 [expr {$xrg_x + 2.0}]         $vss_y]
set index 1
foreach {name layer x y} $ports {
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c $layer
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_views cuna_csc
quit -noprompt
