# ------------------------------------------------------------------------------
# cuna_cds.tcl  CDS stage layout: OTA, switches, capacitor array
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One row, left to right. Each entry: name, device, finger width, length,
# fingers, nets of the diffusion stripes from the left, nets of the gates.
# The input pair is one eighteen-finger device, a dummy at each end around
# four groups of A B B A (A is XM1, B is XM2), with the tail on the stripes
# between A and B. Both halves of each switch sit at the left end, beside
# the array's exit, the PMOS halves in a well of their own.

set pair_stripes {foldl foldl tail foldr tail foldl tail foldr tail foldl
                  tail foldr tail foldl tail foldr tail foldl foldl}
set pair_gates   {vss vcm sum sum vcm vcm sum sum vcm vcm sum sum vcm vcm sum sum vcm vss}

set nmos_row [list \
    XSCN  nfet_01v8     0.5  0.15 1  {sum fb}              {shr}   \
    XSIN  nfet_01v8_lvt 2    0.35 1  {a in}                {shs}   \
    XMB3  nfet_01v8     0.5  8    1  {vbpc vss}            {vbcas} \
    XMB6  nfet_01v8     0.5  4    1  {vbnc vss}            {vbnc}  \
    XMB1  nfet_01v8     2    2    1  {vbp vss}             {vbota} \
    XMT1  nfet_01v8     2    2    1  {tail vss}            {vbota} \
    XMT2  nfet_01v8     2    2    1  {tail vss}            {vbota} \
    XMT3  nfet_01v8     2    2    1  {tail vss}            {vbota} \
    XM12  nfet_01v8     7    1    18 $pair_stripes         $pair_gates \
    XMT4  nfet_01v8     2    2    1  {tail vss}            {vbota} \
    XMT5  nfet_01v8     2    2    1  {tail vss}            {vbota} \
    XMN3  nfet_01v8     2    0.5  1  {mirr sinkl}          {vbnc}  \
    XMN1  nfet_01v8     6    3    1  {sinkl vss}           {mirr}  \
    XMN2  nfet_01v8     6    3    1  {sinkr vss}           {mirr}  \
    XMN4  nfet_01v8     2    0.5  1  {out sinkr}           {vbnc}  \
]
set pmos_row {
    XMP3  pfet_01v8     4    0.5  2  {foldl mirr foldl}    {vbpc vbpc}
    XMP1  pfet_01v8     5.5  2    3  {foldl vdd foldl vdd} {vbp vbp vbp}
    XMP2  pfet_01v8     5.5  2    3  {foldr vdd foldr vdd} {vbp vbp vbp}
    XMP4  pfet_01v8     4    0.5  2  {foldr out foldr}     {vbpc vbpc}
    XMB2  pfet_01v8     5    2    1  {vbp vdd}             {vbp}
    XMB5  pfet_01v8     5    4    1  {vbnc vdd}            {vbp}
    XMB4  pfet_01v8     0.5  2    1  {vbpc vdd}            {vbpc}
}
set switch_row {
    XSCP  pfet_01v8     0.5  0.15 1  {sum fb}              {shr_n}
    XSIP  pfet_01v8_lvt 1.4  0.5  1  {a in}                {shs_n}
}

# Channel tracks, nearest the row first. A vss track (shield) lies between
# sum and fb.
set gate_tracks  {vcm sum vbota vbnc mirr vbcas vbp vbpc shs shr shs_n shr_n in}
set drain_tracks {tail foldl foldr sinkl sinkr mirr vbnc vbp vbpc out vdd vss a sum shield fb}

# Switch stripes that fall to the gate channel. The clamp's sum risers then
# run beside none of fb's, and the input runs at the far side of the gate
# channel, away from a and sum.
set low_nets {sum in}

set ports {in out fb shr shr_n shs shs_n vcm vbota vbcas vdd vss}

# Side of the 4 pF OTA load
set load_side 44.7

# ---- Generators ---------------------------------------------------------------
source layout/common/cells.tcl

foreach {name device w l nf sd gates} [concat $switch_row $nmos_row $pmos_row] {
    generate cuna_cds_[string tolower $name] $device [list w $w l $l nf $nf]
}
generate cuna_cds_cunit cap_mim_m3_1 {w 22.36 l 22.36}
generate cuna_cds_cload cap_mim_m3_1 [list w $load_side l $load_side]

units microns
load cuna_cds -silent

# ------------------------------------------------------------------------------
# Wiring primitives
# ------------------------------------------------------------------------------

source layout/common/wiring.tcl

# Pins of each net on each channel, as x positions
proc pin {channel net x} {
    global pins
    lappend pins($channel,$net) $x
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Every device sits with its bounding box on y = 0, so all guard rings share
# their lower side, which carries the body rail. Geometry follows the kit's
# generator: fingers at l + 0.29 (0.185 minimum effective length when nf > 1),
# gate contacts 0.275 (nfet) or 0.32 (pfet) beyond the diffusion.

set placed {}
proc place_row {row x} {
    global placed
    foreach {name device w l nf sd gates} $row {
        set half [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
        set pitch [expr {2 * ($half + 0.145)}]
        set contact [expr {[string match p* $device] ? 0.32 : 0.275}]
        set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
        set ring_y [expr {$w / 2.0 + $contact + 0.51}]
        set cx [expr {$x + $ring_x + 0.265}]
        set cy [expr {$ring_y + 0.265}]
        getcell cuna_cds_[string tolower $name] child 0 0 parent $cx $cy
        lappend placed [list $name $device $w $nf $pitch $contact $cx $cy $sd $gates \
            [expr {$cy + $ring_y + 0.265}]]
        set x [expr {$cx + $ring_x + 0.265}]
    }
    return $x
}

set switch_left  0.0
set switch_right [place_row $switch_row $switch_left]
set nmos_left  [expr {$switch_right + 2.5}]
set nmos_right [place_row $nmos_row $nmos_left]
set pmos_left  [expr {$nmos_right + 1.5}]
set pmos_right [place_row $pmos_row $pmos_left]

set row_top 0.0
foreach device $placed {
    set row_top [expr {max($row_top, [lindex $device end])}]
}

# ------------------------------------------------------------------------------
# Device wiring
# ------------------------------------------------------------------------------
# Stripes rise on metal 3 to the drain channel above the row and gates fall to
# the gate channel below it. Single-finger devices under 0.7 um of pitch, or
# with a stripe that falls beside the gate riser, step their stripes outwards
# on metal 2 first, to keep the metal 3 risers apart.
# Dummy gates are strapped on metal 1 to the body rail. The unused upper gate
# contacts get a metal 1 pad, since on short gates the kit's own is under the
# minimum area (met1.6).

foreach device $placed {
    lassign $device name type w nf pitch contact cx cy sd gates
    set falls 0
    foreach net $sd {
        if {$net in $low_nets} {
            set falls 1
        }
    }
    set step [expr {($nf == 1 && ($pitch < 0.7 || $falls)) ? 0.45 : 0.0}]

    set j 0
    foreach net $sd {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        via1 $x $cy
        set riser [expr {$x + ($j == 0 ? -$step : $step)}]
        if {$step > 0} {
            horizontal m2 $cy $x $riser 0.26
        }
        via2 $riser $cy
        set channel [expr {$net in $low_nets ? "gate" : "drain"}]
        vertical m3 $riser $cy [track $channel $net]
        via2 $riser [track $channel $net]
        pin $channel $net $riser
        incr j
    }

    set k 0
    foreach net $gates {
        set x [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
        set y [expr {$cy - $w / 2.0 - $contact}]
        set top [expr {$cy + $w / 2.0 + $contact}]
        rect m1 [expr {$x - 0.18}] [expr {$top - 0.13}] [expr {$x + 0.18}] [expr {$top + 0.13}]
        if {$net eq "vss"} {
            vertical m1 $x 0.15 $y 0.23
        } else {
            via1 $x $y x
            via2 $x $y
            vertical m3 $x $y [track gate $net]
            via2 $x [track gate $net]
            pin gate $net $x
        }
        incr k
    }
}

# ---- Body rails ---------------------------------------------------------------
# The lower sides of the guard rings are joined in li and metal 1. The rails
# reach past the row ends, where they rise to the vss and vdd tracks. The vss
# riser goes on to the shield track.

proc rail {x1 x2} {
    rect li   $x1 0.18 $x2 0.35
    rect mcon [expr {$x1 + 0.1}] 0.18 [expr {$x2 - 0.1}] 0.35
    rect m1   $x1 0.15 $x2 0.38
}

set switch_vdd_x [expr {$switch_left - 1.0}]
set vss_x [expr {$nmos_left - 1.0}]
set vdd_x [expr {$pmos_right + 1.0}]
rail [expr {$switch_vdd_x - 0.3}] [expr {$switch_right - 0.18}]
rail [expr {$vss_x - 0.3}] [expr {$nmos_right - 0.18}]
rail [expr {$pmos_left + 0.18}] [expr {$vdd_x + 0.3}]
foreach {net x} [list vdd $switch_vdd_x vss $vss_x vdd $vdd_x] {
    via1 $x 0.265 x
    via2 $x 0.265
    vertical m3 $x 0.265 [track drain $net]
    via2 $x [track drain $net]
    pin drain $net $x
}
vertical m3 $vss_x [track drain vss] [track drain shield]
via2 $vss_x [track drain shield]
pin drain shield $vss_x

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Three rows of five 1 pF units, C1A C2 C1B in the middle of a ring of twelve
# dummies. A unit has its top plate in metal 4 over the MIM and its bottom
# plate in metal 3, brought up to a metal 4 strip on its right.

set unit_dx 28.22
set unit_dy 28.76
set array_x [expr {$switch_left + 12.11}]
set array_y [expr {[drain_y [llength $drain_tracks]] + 14.0}]

proc unit_at {row column} {
    global unit_dx unit_dy array_x array_y
    list [expr {$array_x + $column * $unit_dx}] [expr {$array_y + $row * $unit_dy}]
}

for {set r 0} {$r < 3} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        lassign [unit_at $r $c] ux uy
        getcell cuna_cds_cunit child 0 0 parent $ux $uy
    }
}

# ---- Dummy ring ---------------------------------------------------------------
# Each dummy has its plates shorted, and joins its neighbours in metal 4
set dummies {}
for {set c 0} {$c < 5} {incr c} { lappend dummies [list 0 $c] [list 2 $c] }
lappend dummies {1 0} {1 4}
foreach unit $dummies {
    lassign [unit_at {*}$unit] ux uy
    rect m4 [expr {$ux + 10.2}] [expr {$uy - 3}] [expr {$ux + 11.7}] [expr {$uy + 3}]
}
foreach r {0 2} {
    for {set c 0} {$c < 4} {incr c} {
        lassign [unit_at $r $c] ux uy
        rect m4 [expr {$ux + 12.0}] [expr {$uy - 3}] [expr {$ux + $unit_dx - 11.6}] [expr {$uy + 3}]
    }
}
foreach c {0 4} {
    foreach r {0 1} {
        lassign [unit_at $r $c] ux uy
        rect m4 [expr {$ux - 3}] [expr {$uy + 10.9}] [expr {$ux + 3}] [expr {$uy + $unit_dy - 10.9}]
    }
}

# ---- Active units -------------------------------------------------------------
# Metal 3 wires run in the gap under the middle row, sum on top, a vss shield,
# then fb and a, each at least 1.34 um from the MIM edges (capm.11)
lassign [unit_at 1 0] left_x middle_y
set sum_y    [expr {$middle_y - 12.9}]
set shield_y [expr {$middle_y - 13.7}]
set fb_y     [expr {$middle_y - 14.5}]
set a_y      [expr {$middle_y - 15.5}]

lassign [unit_at 1 1] c1a_x
lassign [unit_at 1 2] c2_x
lassign [unit_at 1 3] c1b_x
set plate_bottom [expr {$middle_y - 10.9}]

# C1A and C1B: top plate to a, bottom plate to sum
foreach ux [list $c1a_x $c1b_x] {
    vertical m4 [expr {$ux - 6}] $plate_bottom $a_y 1.0
    via3 [expr {$ux - 6}] $a_y
    vertical m3 [expr {$ux + 11.85}] [expr {$middle_y - 11.3}] $sum_y 0.5
}

# C2: top plate to sum, bottom plate strip to fb
vertical m4 [expr {$c2_x - 6}] $plate_bottom $sum_y 1.0
via3 [expr {$c2_x - 6}] $sum_y
vertical m4 [expr {$c2_x + 11.85}] [expr {$middle_y - 11.3}] $fb_y 0.48
via3 [expr {$c2_x + 11.85}] $fb_y

# ---- Array exits --------------------------------------------------------------
# Wires leave past the left edge of the array, beside the switches, and fall
# to their tracks. The lowest wire turns down first so that no riser crosses
# another wire, and the shield falls between the sum and fb risers.
set exit_x [expr {$switch_vdd_x - 0.8}]
set exits [list \
    a      $a_y      [expr {$c1b_x - 6}]     0.4 \
    fb     $fb_y     [expr {$c2_x + 11.85}]  0.4 \
    shield $shield_y [expr {$c2_x + 12.85}]  0.5 \
    sum    $sum_y    [expr {$c1b_x + 11.85}] 0.4]
set k 0
foreach {net y end width} $exits {
    set x [expr {$exit_x - 0.8 * $k}]
    horizontal m3 $y [expr {$x - 0.2}] $end $width
    vertical m3 $x [expr {$y + $width / 2.0}] [track drain $net] $width
    via2 $x [track drain $net]
    pin drain $net $x
    incr k
}
set exits_left [expr {$exit_x - 0.8 * ($k - 1)}]

# Dummy ring to vss, from the strip of the lower right dummy
lassign [unit_at 0 4] corner_x corner_y
set x [expr {max($corner_x + 13.0, $vdd_x + 1.5)}]
horizontal m4 $corner_y [expr {$corner_x + 11.7}] [expr {$x + 0.2}] 1.0
via3 $x $corner_y
vertical m3 $x $corner_y [track drain vss]
via2 $x [track drain vss]
pin drain vss $x

# ------------------------------------------------------------------------------
# OTA load capacitor
# ------------------------------------------------------------------------------
# Left of the channel ends, above the drain channel. Top plate to out, bottom
# plate strip to vss.

set shared [list]
foreach net $gate_tracks {
    if {[info exists pins(gate,$net)] && [info exists pins(drain,$net)]} { lappend shared $net }
}
set link_x [expr {$exits_left - 0.8}]
set port_x [expr {$link_x - 0.8 * [llength $shared] - 0.6}]

set load_half [expr {$load_side / 2.0}]
set load_x [expr {$port_x - 4.0 - $load_half}]
set load_y [expr {[drain_y [llength $drain_tracks]] + 1.0 + $load_half}]
getcell cuna_cds_cload child 0 0 parent $load_x $load_y

set top_x    [expr {$load_x - 2}]
set bottom_x [expr {$load_x + $load_half + 0.67}]
vertical m4 $top_x [expr {$load_y - $load_half + 0.3}] [track drain out] 1.0
via3 $top_x [track drain out]
via2 $top_x [track drain out]
pin drain out $top_x
vertical m4 $bottom_x [expr {$load_y - $load_half}] [track drain vss] 0.48
via3 $bottom_x [track drain vss]
via2 $bottom_x [track drain vss]
pin drain vss $bottom_x

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Nets on both channels are linked at the left end of the row

set k 0
foreach net $shared {
    set x [expr {$link_x - 0.8 * $k}]
    vertical m3 $x [track gate $net] [track drain $net]
    via2 $x [track gate $net]
    via2 $x [track drain $net]
    pin gate $net $x
    pin drain $net $x
    incr k
}

# The shield runs wherever sum and fb do
foreach net {sum fb} {
    pin drain shield [tcl::mathfunc::max {*}$pins(drain,$net)]
}
pin drain shield $port_x

foreach key [array names pins] {
    lassign [split $key ,] channel net
    set xs $pins($key)
    if {$net in $ports} { lappend xs $port_x }
    horizontal m2 [track $channel $net] [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set index 1
foreach net $ports {
    set channel [expr {[lsearch -exact $gate_tracks $net] >= 0 ? "gate" : "drain"}]
    set y [track $channel $net]
    box values $port_x [expr {$y - 0.15}] [expr {$port_x + 0.3}] [expr {$y + 0.15}]
    label $net c m2
    port make $index
    incr index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_views cuna_cds
quit -noprompt
