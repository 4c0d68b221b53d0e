# ------------------------------------------------------------------------------
# cuna_bias.tcl  Replica bias generator layout with its follower
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each row lists its devices left to right. A transistor is
#   name device finger_w l nf drain gate source body
# with even stripes on the source. Split devices (suffixes a and b) are
# parallel halves, and dummies sit on their rail. Only pairs whose halves
# share no gate with an unsplit device are split, because a narrower finger
# shifts the threshold against the other copies.

set rows {}

# ---- Reference mirrors from iref ----------------------------------------------
# Every copy keeps its schematic finger and sits in one sequence about the
# reference XMN0, XMN1 and XMN3 beside it, between dummies. Halves of a
# narrower finger took vcasp 29 mV lower, through the narrow-width shift
# against the unsplit XMN3.
lappend rows mos {
    DN1   nfet_01v8  2     4   1  vss        vss        vss     vss
    N4    nfet_01v8  1     16  1  vclp       iref       vss     vss
    N10   nfet_01v8  2     4   1  vrst_out   iref       vss     vss
    N1    nfet_01v8  2     4   1  vbp        iref       vss     vss
    N0    nfet_01v8  2     4   1  iref       iref       vss     vss
    N3    nfet_01v8  0.53  4   1  vcasp_raw  iref       vss     vss
    N9    nfet_01v8  0.5   4   1  tail       iref       vss     vss
    DN2   nfet_01v8  2     4   1  vss        vss        vss     vss
}

# ---- Constant-gm mirror, start-up and diodes ---------------------------------
# XMG3 and XMG4 side by side between dummies, XMN3C beside its reference.
# Halves of XMG4 moved XMN3C's share of vcasp by 17 mV.
lappend rows mos {
    DN3   nfet_01v8      2     4     1  vss        vss        vss         vss
    G3    nfet_01v8      2     4     1  gmp        gmn        vss         vss
    G4    nfet_01v8      2     4     1  gmn        gmn        vss         vss
    N3C   nfet_01v8      0.42  4     1  vcasp_raw  gmn        vss         vss
    DN4   nfet_01v8      2     4     1  vss        vss        vss         vss
    K2    nfet_01v8      1     1     1  kick       gmn        vss         vss
    K3    nfet_01v8      1     1     1  gmp        kick       gmn         vss
    N2    nfet_01v8_lvt  4     1     1  vbn        vbn        sbn         vss
    N6    nfet_01v8      2     2     1  vbota      vbota      vss         vss
    N7    nfet_01v8      0.5   4     1  vbcas      vbcas      vss         vss
    N8    nfet_01v8      3     4     1  vbsf       vbsf       vss         vss
    MI2   nfet_01v8      0.5   0.15  1  fast_n     fast       vss         vss
    BFC   nfet_01v8_lvt  1     0.15  1  vcasp_raw  fast       vcasp_line  vss
}

# ---- Constant-gm PMOS -----------------------------------------------------------
# XMG1 beside XMP1, and XMP2 between XMG6 and XMG5, one finger each between
# dummies. XMG1's finger must stay as wide as XMG2's, because the beta
# multiplier's current rests on that ratio, and halves lowered it by a
# fifth. XMG2 has its own well on gmr.
lappend rows mos {
    DP3   pfet_01v8_lvt  4.67  1  1  vdd   vdd         vdd  vdd
    G1    pfet_01v8_lvt  4.67  1  1  gma   gmp         vdd  vdd
    P1    pfet_01v8_lvt  4.67  1  1  vbc   gmp         vdd  vdd
    DP4   pfet_01v8_lvt  4.67  1  1  vdd   vdd         vdd  vdd
    DP5   pfet_01v8_lvt  5.33  1  1  vdd   vdd         vdd  vdd
    G6    pfet_01v8_lvt  5.33  1  1  gmp   vcasp_line  gma  vdd
    P2    pfet_01v8_lvt  5.33  1  1  vbn   vcasp_line  vbc  vdd
    G5    pfet_01v8_lvt  5.33  1  1  gmn   vcasp_line  gmc  vdd
    DP6   pfet_01v8_lvt  5.33  1  1  vdd   vdd         vdd  vdd
    G2    pfet_01v8_lvt  4.67   1  4  gmc   gmp         gmr  gmr
}

# ---- Cascode diode, clamp gate copy, bypass switches ----------------------
lappend rows mos {
    MC    pfet_01v8_lvt  3     1     1  vcasp_raw   vcasp_raw  vcs         vdd
    MCD   pfet_01v8_lvt  4     0.5   8  vclp        vclp       vtop        vdd
    MI1   pfet_01v8      1     0.15  1  fast_n      fast       vdd         vdd
    BFCP  pfet_01v8_lvt  1     0.35  1  vcasp_raw   fast_n     vcasp_line  vdd
}

# ---- PMOS mirrors from vbp --------------------------------------------------
# One sequence about the reference XMP0, XMP4 and XMP5 (the level shifts'
# sources) on either side of it, between dummies. Each copy keeps its
# schematic finger, because halves moved vbcas by 34 mV.
lappend rows mos {
    DP1   pfet_01v8  4     4   1  vdd    vdd  vdd  vdd
    B1    pfet_01v8  20    4   1  nb     vbp  vdd  vdd
    P9    pfet_01v8  10    4   1  vbsf   vbp  vdd  vdd
    P7    pfet_01v8  10    4   1  vbota  vbp  vdd  vdd
    P4    pfet_01v8  2     16  1  xs     vbp  vdd  vdd
    P0    pfet_01v8  4     4   1  vbp    vbp  vdd  vdd
    P5    pfet_01v8  2     16  1  rs     vbp  vdd  vdd
    P8    pfet_01v8  10    4   1  vbcas  vbp  vdd  vdd
    K1    pfet_01v8  1     16  1  kick   vbp  vdd  vdd
    DP2   pfet_01v8  4     4   1  vdd    vdd  vdd  vdd
}

# ---- Error amplifier, follower, replica load and natives -------------------
# The whole amplifier in one row: XML1 and XML2 side by side between dummies,
# XMA1 and XMA2 common-centroid (ABBA) between dummies, XMA3 and XMA4 the
# same, and so the follower's pair and mirror. XM3R is the CSC's M3 at half the
# fingers, drawn the same way up. The row lies under the replica's, and the
# devices on x come first, because the wire on x sets the replica loop's
# second pole.
lappend rows mos {
    M3R   nfet_01v8_lvt  7.5   1     4  x          vbn        s3r         vss
    MB2   nfet_03v3_nvt  1     0.9   1  nb         x          g           vss
    MF    nfet_03v3_nvt  4     0.6   1  vdd        g          vrst_out    vss
    DP9   pfet_01v8_lvt  2     1     1  vdd        vdd        vdd         vdd
    L1    pfet_01v8_lvt  2     1     1  vss        x          xs          vdd
    L2    pfet_01v8_lvt  2     1     1  vss        vref0      rs          vdd
    DP10  pfet_01v8_lvt  2     1     1  vdd        vdd        vdd         vdd
    DN5   nfet_01v8      1     2     1  vss        vss        vss         vss
    A1a   nfet_01v8      1     2     1  na         xs         tail        vss
    A2a   nfet_01v8      1     2     1  g          rs         tail        vss
    A2b   nfet_01v8      1     2     1  g          rs         tail        vss
    A1b   nfet_01v8      1     2     1  na         xs         tail        vss
    DN6   nfet_01v8      1     2     1  vss        vss        vss         vss
    DP7   pfet_01v8_lvt  0.75  2     1  vdd        vdd        vdd         vdd
    A3a   pfet_01v8_lvt  0.75  2     1  na         na         vdd         vdd
    A4a   pfet_01v8_lvt  0.75  2     1  g          na         vdd         vdd
    A4b   pfet_01v8_lvt  0.75  2     1  g          na         vdd         vdd
    A3b   pfet_01v8_lvt  0.75  2     1  na         na         vdd         vdd
    DP8   pfet_01v8_lvt  0.75  2     1  vdd        vdd        vdd         vdd
    DN7   nfet_01v8_lvt  4     2     1  vss        vss        vss         vss
    F1a   nfet_01v8_lvt  4     2     1  mirr       vcasp_line ftail       vss
    F2a   nfet_01v8_lvt  4     2     1  vcasp      vcasp      ftail       vss
    F2b   nfet_01v8_lvt  4     2     1  vcasp      vcasp      ftail       vss
    F1b   nfet_01v8_lvt  4     2     1  mirr       vcasp_line ftail       vss
    DN8   nfet_01v8_lvt  4     2     1  vss        vss        vss         vss
    FT    nfet_01v8      1     2     1  ftail      vbota      vss         vss
    DP11  pfet_01v8_lvt  4     2     1  vdd        vdd        vdd         vdd
    F3    pfet_01v8_lvt  4     2     1  mirr       mirr       vdd         vdd
    F4    pfet_01v8_lvt  4     2     1  vcasp      mirr       vdd         vdd
    DP12  pfet_01v8_lvt  4     2     1  vdd        vdd        vdd         vdd
}

# ---- Replica, its loads and the level shifts --------------------------------
# Same fingers and the same way up as M1, M2, RS, RD and RG in the CSC, which
# has RS turned by 90 degrees and the snakes by 180. M1R and M2R have their
# gate contacts below, where the CSC has them above, which leaves the current
# flowing the same way. Two units in series give twice each resistance.
# M2R and RGR1 lead the row, next to the trunk of x.
lappend rows mos {
    M2R   pfet_01v8_lvt  10    1  4  x    vcasp_line  d1r    vdd
    RGR1  rload  x    xm
    RGR2  rload  xm   vss
    M1R   pfet_01v8_lvt  8.75  1  4  d1r  vrst        s1r    s1r
    RSR2  rsource  s1r  s1m
    RSR1  rsource  s1m  vdd
    RDR1  rdrain   s3r  s3m
    RDR2  rdrain   s3m  vss
}

# ---- Poly resistors and capacitors ----------------------------------------------
# The reference string is one array of 12 equal legs, 4:1:2:5 from vdd, so
# vcm, the clamp tap and vref0 sit at 8/12, 7/12 and 5/12 of vdd. Units of a
# tap share the array's centroid, with a dummy leg at each end. The other
# resistors are legs in series, as few as the row's height allows, because
# each leg adds its contact resistance. The capacitors close the row, as
# far from both pairs as the block allows.
set string_w     1.05
set string_l     123.75
set string_order {D B T B A T C B T A B T B D}
set string_nodes {vdd t1 t2 t3 vcm vtop a1 vref0 b1 b2 b3 b4 vss}

lappend rows res {
    STR   string
    RCS   0p35  0.35  82     4  vdd        vcs
    RFC   0p35  0.35  75     4  vcasp_raw  vcasp_line
    RBM   0p35  0.35  34.5   2  vdd        gmr
    RZ    0p35  0.35  2      2  gz         vss
    RDB   0p69  0.69  66.875 4  sbn        vss
    CR    mim    22   vrst_out    vss
    CFC   mim    32   vcasp_line  vss
    CL    mim    16   vcasp       vss
    CG    mim    120  g           gz
}

# CSC snakes, as drawn in cuna_csc
set drain_res_leg   19.86
set drain_res_legs  4
set poly_load_leg   11.68
set poly_load_legs  30
set source_res_l    30

# ------------------------------------------------------------------------------
# Generators
# ------------------------------------------------------------------------------

source layout/common/cells.tcl

# One cell per size, gate contacts below the channel
set cells {}
foreach {kind list} $rows {
    if {$kind ne "mos"} continue
    foreach item [split [string trim $list] "\n"] {
        lassign [string trim $item] name device w l nf d g s b
        if {![string match *fet* $device]} continue
        set cell cuna_bias_[string map {. p} ${device}_${w}_${l}_${nf}]
        if {$cell in $cells} continue
        lappend cells $cell
        generate $cell $device [list w $w l $l nf $nf topc 0 botc 1]
    }
}

generate cuna_bias_string res_high_po_1p41 [list w $string_w l $string_l nx [llength $string_order]]
foreach item [split [string trim [lindex $rows end]] "\n"] {
    lassign [string trim $item] name width w l nx
    if {$width ni {0p35 0p69}} continue
    generate cuna_bias_[string tolower $name] res_high_po_$width [list w $w l $l nx $nx]
}
generate cuna_bias_rsource res_high_po_5p73 [list w 5.73 l $source_res_l n_guard 1]
generate cuna_bias_rdrain  res_high_po_2p85 [list w 2.85 l $drain_res_leg nx $drain_res_legs snake 1]
generate cuna_bias_rload   res_high_po_0p35 [list w 0.35 l $poly_load_leg nx $poly_load_legs snake 1]
foreach item [split [string trim [lindex $rows end]] "\n"] {
    lassign [string trim $item] name type size
    if {$type eq "mim"} {
        generate cuna_bias_c$size cap_mim_m3_1 [list w $size l $size]
    }
}

units microns
source layout/common/wiring.tcl

lassign [snake_ends cuna_bias_rdrain 2.85 $drain_res_leg $drain_res_legs 2.17] rdrain_end rdrain_half_y rdrain_half_x
lassign [snake_ends cuna_bias_rload 0.35 $poly_load_leg $poly_load_legs 0.83] rload_end rload_half_y rload_half_x

load cuna_bias -silent

# ------------------------------------------------------------------------------
# Placement and terminals
# ------------------------------------------------------------------------------
# Every terminal rises from its device to its net's metal 2 track in the
# channel above its row, in metal 1 (metal 4 from a capacitor). A net used
# in more than one channel joins its tracks on a metal 3 trunk left of the
# rows.

set pins {}
proc pin {net x y layer width} {
    global pins row_index
    lappend pins [list $row_index $net $x $y $layer $width]
}

proc tap {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# ---- Transistor -----------------------------------------------------------------
# Kit generator geometry: stripes at l + 0.29, diffusion moved 0.18 (pfet) or
# 0.155 (nfet) away from the gate contacts, which lie 0.32 or 0.275 below it.
# Ring 0.265 inside the box (0.325 for the 3.3 V native).
proc mos_size {device w l nf} {
    set hv [string match *03v3* $device]
    set pmos [string match p* $device]
    set length [expr {($nf > 1 && $l < 0.19) ? 0.19 : $l}]
    set pitch [expr {$length + 0.29}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set half_x [expr {$nf * $pitch / 2.0 + ($hv ? 0.995 : 0.835)}]
    set half_y [expr {$w / 2.0 + ($hv ? 0.98 : 0.74) + $shift}]
    return [list $half_x $half_y]
}

proc mos_place {device w l nf d g s b left bottom} {
    set hv [string match *03v3* $device]
    set pmos [string match p* $device]
    set length [expr {($nf > 1 && $l < 0.19) ? 0.19 : $l}]
    set pitch [expr {$length + 0.29}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set gap [expr {$pmos ? 0.32 : 0.275}]
    set ring [expr {$hv ? 0.325 : 0.265}]
    lassign [mos_size $device $w $l $nf] half_x half_y
    set cx [expr {$left + $half_x}]
    set cy [expr {$bottom + $half_y}]
    getcell cuna_bias_[string map {. p} ${device}_${w}_${l}_${nf}] child 0 0 parent $cx $cy

    set top [expr {$cy + $shift + $w / 2.0}]
    set gate_y [expr {$cy + $shift - $w / 2.0 - $gap}]
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        pin [expr {$j % 2 ? $d : $s}] $x [expr {$top - 0.1}] m1 0.23
    }

    # Gate bar out to the left of the first stripe
    set first [expr {$cx - $nf / 2.0 * $pitch}]
    set escape [expr {$first - 0.5}]
    set last_gate [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
    rect m1 [expr {$escape - 0.1}] [expr {$gate_y - 0.115}] \
        [expr {$last_gate + max(0.1, $l / 2.0 - 0.02)}] [expr {$gate_y + 0.115}]
    pin $g $escape [expr {$gate_y - 0.115}] m1 0.2

    # Ring at its top right corner
    set ring_x [expr {$cx + $half_x - $ring}]
    set ring_y [expr {$cy + $half_y - $ring}]
    tap $ring_x $ring_y
    pin $b $ring_x $ring_y m1 0.23
    return [list [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

# ---- Resistor legs in series --------------------------------------------------
# Legs at w + 0.48, end contacts 1.0 beyond each end of the body. An even
# number of legs brings both ends to the top.
proc legs_place {cell w l nx a b left bottom} {
    set pitch [expr {$w + 0.48}]
    set half_x [expr {($nx - 1) / 2.0 * $pitch + $w / 2.0 + 0.83}]
    set half_y [expr {$l / 2.0 + 2.91}]
    set cx [expr {$left + $half_x}]
    set cy [expr {$bottom + $half_y}]
    getcell $cell child 0 0 parent $cx $cy
    set pad [expr {$w / 2.0 - 0.05}]
    for {set k 0} {$k < $nx - 1} {incr k} {
        set x1 [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}]
        set x2 [expr {$x1 + $pitch}]
        set y [expr {$k % 2 ? $cy + $l / 2.0 + 1.0 : $cy - $l / 2.0 - 1.0}]
        rect m1 [expr {$x1 - $pad}] [expr {$y - 0.3}] [expr {$x2 + $pad}] [expr {$y + 0.3}]
    }
    set top [expr {$cy + $l / 2.0 + 2.0}]
    pin $a [expr {$cx - ($nx - 1) / 2.0 * $pitch}] $top m1 0.23
    pin $b [expr {$cx + ($nx - 1) / 2.0 * $pitch}] $top m1 0.23
    resistor_ring $cx $cy $half_x $half_y vss
    return [list [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

proc resistor_ring {cx cy half_x half_y net} {
    set x [expr {$cx - $half_x + 0.265}]
    set y [expr {$cy + $half_y - 0.265}]
    tap $x $y
    pin $net $x $y m1 0.23
}

# ---- Reference string ---------------------------------------------------------
# Each leg's lower end rises in the gap on its right
proc string_place {left bottom} {
    global string_w string_l string_order string_nodes
    set nx [llength $string_order]
    set pitch [expr {$string_w + 0.48}]
    set half_x [expr {($nx - 1) / 2.0 * $pitch + $string_w / 2.0 + 0.83}]
    set half_y [expr {$string_l / 2.0 + 2.91}]
    set cx [expr {$left + $half_x}]
    set cy [expr {$bottom + $half_y}]
    getcell cuna_bias_string child 0 0 parent $cx $cy

    # Units of each tap in chain order, from vdd down
    set next {T 0 C 4 A 5 B 7}
    set top [expr {$cy + $string_l / 2.0 + 2.0}]
    set low [expr {$cy - $string_l / 2.0 - 1.0}]
    set pad [expr {$string_w / 2.0 - 0.05}]
    for {set k 0} {$k < $nx} {incr k} {
        set kind [lindex $string_order $k]
        if {$kind eq "D"} {
            set upper vss
            set lower vss
        } else {
            set unit [dict get $next $kind]
            dict set next $kind [expr {$unit + 1}]
            set upper [lindex $string_nodes $unit]
            set lower [lindex $string_nodes [expr {$unit + 1}]]
        }
        set x [expr {$cx + ($k - ($nx - 1) / 2.0) * $pitch}]
        set riser [expr {$x + $pitch / 2.0}]
        pin $upper $x $top m1 0.23
        rect m1 [expr {$x - $pad}] [expr {$low - 0.2}] [expr {$riser + 0.1}] [expr {$low + 0.2}]
        pin $lower $riser $low m1 0.2
    }
    resistor_ring $cx $cy $half_x $half_y vss
    return [list [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

# ---- CSC resistors --------------------------------------------------------------
# The source resistor turned by 90 degrees, ends at +-(l/2 + 1) along x, in
# its own vdd well. The snakes turned by 180 degrees, ends at the top.
proc source_place {a b left bottom} {
    global source_res_l
    set half_x [expr {$source_res_l / 2.0 + 2.955}]
    set half_y [expr {5.73 / 2.0 + 0.875}]
    set cx [expr {$left + $half_x}]
    set cy [expr {$bottom + $half_y}]
    getcell cuna_bias_rsource 90 child 0 0 parent $cx $cy
    set end [expr {$source_res_l / 2.0 + 1.0}]
    pin $a [expr {$cx - $end}] [expr {$cy + 2.7}] m1 0.5
    pin $b [expr {$cx + $end}] [expr {$cy + 2.7}] m1 0.5
    resistor_ring $cx $cy $half_x $half_y vdd
    return [list [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

proc snake_place {cell end half_x half_y a b left bottom} {
    set cx [expr {$left + $half_x}]
    set cy [expr {$bottom + $half_y}]
    getcell $cell 180 child 0 0 parent $cx $cy
    set y [expr {$cy + $half_y - 1.91}]
    pin $a [expr {$cx - $end}] $y m1 0.3
    pin $b [expr {$cx + $end}] $y m1 0.3
    resistor_ring $cx $cy $half_x $half_y vss
    return [list [expr {$cx + $half_x}] [expr {$cy + $half_y}]]
}

# ---- Capacitor ------------------------------------------------------------------
# Top plate reached in metal 4 over it, bottom plate by the generator's strip
# on its right
proc mim_place {size top bottom left base} {
    set cx [expr {$left + $size / 2.0 + 1.0}]
    set cy [expr {$base + $size / 2.0 + 0.2}]
    getcell cuna_bias_c$size child 0 0 parent $cx $cy
    pin $top    [expr {$cx - $size / 2.0 + 3.0}]  $cy m4 1.0
    pin $bottom [expr {$cx + $size / 2.0 + 0.67}] $cy m4 0.48
    return [list [expr {$cx + $size / 2.0 + 1.7}] [expr {$cy + $size / 2.0 + 0.2}]]
}

# ---- Rows -------------------------------------------------------------------------
# Wells of other nets and the 3.3 V natives stand 1.4 um apart
set track_pitch 0.7
set base 0.0
set row_index 0
foreach {kind list} $rows {
    set x 0.0
    set row_top $base
    set previous ""
    set wells {}
    if {$kind eq "mos"} {
        foreach item [split [string trim $list] "\n"] {
            lassign [string trim $item] name device w l nf d g s b
            if {[string match *fet* $device]} {
                set class [expr {[string match *03v3* $device] ? "hv" : ([string match p* $device] ? "p$b" : "n")}]
            } else {
                set class "well"
            }
            if {$previous ne ""} {
                set same [expr {$class eq $previous && $class ni {hv well}}]
                set x [expr {$x + ($same ? 0.6 : 1.4)}]
            }
            if {[string match *fet* $device]} {
                lassign [mos_place $device $w $l $nf $d $g $s $b $x $base] right top
            } elseif {$device eq "rsource"} {
                lassign [source_place $w $l $x $base] right top
            } else {
                lassign [snake_place cuna_bias_$device [set ${device}_end] [set ${device}_half_x] \
                    [set ${device}_half_y] $w $l $x $base] right top
            }
            lappend wells [expr {[string match pfet* $device] ? $class : ""}] $x $right $top
            set previous $class
            set x $right
            set row_top [expr {max($row_top, $top)}]
        }
    } else {
        foreach item [split [string trim $list] "\n"] {
            set item [string trim $item]
            set name [lindex $item 0]
            set type [lindex $item 1]
            if {$x > 0} { set x [expr {$x + ($type eq "mim" ? 3.0 : 0.6)}] }
            switch $type {
                string { lassign [string_place $x $base] right top }
                mim    { lassign [mim_place {*}[lrange $item 2 4] $x $base] right top }
                default {
                    lassign $item name type w l nx a b
                    lassign [legs_place cuna_bias_[string tolower $name] $w $l $nx $a $b $x $base] right top
                }
            }
            set x $right
            set row_top [expr {max($row_top, $top)}]
        }
    }

    # One well over each run of PMOS of the same body, a grid step wider than
    # the boxes, which the generator rounds outwards
    set run_class end
    foreach {class left right top} [concat $wells {end 0 0 0}] {
        if {$class ne $run_class} {
            if {$run_class ni {"" end}} {
                rect nwell [expr {$run_left - 0.01}] [expr {$base - 0.01}] \
                    [expr {$run_right + 0.01}] [expr {$run_top + 0.01}]
            }
            lassign [list $class $left $right $top] run_class run_left run_right run_top
        } else {
            set run_right $right
            set run_top [expr {max($run_top, $top)}]
        }
    }

    # Channel above the row, one track per net. The bypass controls take the
    # top tracks, behind a supply track, because fast falling next to the
    # filtered cascode line left the first frame's held cascode bias 1.8 mV
    # low.
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] == $row_index && [lindex $p 1] ni $nets} {
            lappend nets [lindex $p 1]
        }
    }
    set controls {}
    foreach net {fast fast_n} {
        if {$net in $nets} { lappend controls $net }
    }
    if {[llength $controls]} {
        set shield ""
        foreach net {vdd vss} {
            if {$shield eq "" && $net in $nets} { set shield $net }
        }
        set quiet {}
        foreach net $nets {
            if {$net ni $controls && $net ne $shield} { lappend quiet $net }
        }
        set nets [concat $quiet $shield $controls]
    }
    set first [expr {$row_top + 2.0}]
    set index 0
    foreach net $nets {
        dict set track $row_index $net [expr {$first + $index * $track_pitch}]
        incr index
    }
    set base [expr {$first + ($index - 1) * $track_pitch + 1.5}]
    incr row_index
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

# ---- Risers ---------------------------------------------------------------------
foreach p $pins {
    lassign $p row net x y layer width
    set track_y [dict get $track $row $net]
    vertical $layer $x $y $track_y $width
    if {$layer eq "m4"} {
        via3 $x $track_y
        via2 $x $track_y
    } else {
        via1 $x $track_y
    }
    dict lappend span $row,$net $x
}

# ---- Trunks -------------------------------------------------------------------
set trunk_nets {}
dict for {row tracks} $track {
    dict for {net y} $tracks {
        dict lappend rows_of $net $row
    }
}
dict for {net used} $rows_of {
    if {[llength $used] > 1} { lappend trunk_nets $net }
}
# High-impedance nets of the replica loop nearest the rows, for the shortest
# tracks
set near {x vref0 xs rs na g tail nb s3r d1r}
set ordered {}
foreach net $near {
    if {$net in $trunk_nets} { lappend ordered $net }
}
foreach net [lsort $trunk_nets] {
    if {$net ni $near} { lappend ordered $net }
}
set trunk_nets $ordered

set trunk {}
set index 0
foreach net $trunk_nets {
    set x [expr {-2.0 - $index * 0.8}]
    dict set trunk $net $x
    set ys {}
    foreach row [dict get $rows_of $net] {
        set y [dict get $track $row $net]
        lappend ys $y
        via2 $x $y
    }
    vertical m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
    incr index
}

# ---- Tracks -----------------------------------------------------------------------
dict for {row tracks} $track {
    dict for {net y} $tracks {
        set xs [dict get $span $row,$net]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]
        if {[dict exists $trunk $net]} {
            set left [expr {[dict get $trunk $net] - 0.15}]
        }
        horizontal m2 $y $left $right 0.3
        dict set label_at $net [list [expr {($left + $right) / 2.0}] $y]
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach name {iref fast vrst vrst_out vbn vcasp vcm vclp vbota vbcas vbsf vdd vss} {
    lassign [dict get $label_at $name] x y
    box values [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name c m2
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_views cuna_bias
quit -noprompt
