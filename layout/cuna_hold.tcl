# ------------------------------------------------------------------------------
# cuna_hold.tcl  Bias sample-and-hold layout: switch and 3 pF MIM
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One row, left to right. Each entry: name, device, finger width, length,
# fingers, nets of the diffusion stripes from the left, nets of the gates.

set nmos_row {
    XMSN  nfet_01v8  0.42 0.15 1  {in out}  {rst}
}
set pmos_row {
    XMSP  pfet_01v8  0.42 0.15 1  {in out}  {rst_n}
}

# Channel tracks, nearest the row first. The switch edges must couple as
# little as possible into the held level, so rst and rst_n run below the
# row, out runs on the top track above it, and the vss track and the vss body
# rail lie between them. The MIM sits above the top track, off every gate
# line. The in stripes fall to the lower channel too. Rising beside the out
# risers they coupled 0.7 fF into the held node, which a 0.44 V step on in
# turned into a 90 uV shift.
set gate_tracks  {rst rst_n in}
set drain_tracks {vdd vss out}

set ports {in out rst rst_n vdd vss}

# Side of the 3 pF hold capacitor
set hold_side 39

# At 0.42 um of finger width a gate via on its pad comes within 0.115 um of
# the stripe via in metal 2, so the gate vias sit this much lower
set gate_drop 0.06

# ---- Generators ---------------------------------------------------------------
source layout/common/cells.tcl

foreach {name device w l nf sd gates} [concat $nmos_row $pmos_row] {
    generate cuna_hold_[string tolower $name] $device [list w $w l $l nf $nf]
}
generate cuna_hold_xch cap_mim_m3_1 [list w $hold_side l $hold_side]

# Device extents, read once the generators have finished, since they need
# the default units
units microns
foreach {name device w l nf sd gates} [concat $nmos_row $pmos_row] {
    load cuna_hold_[string tolower $name] -silent
    select top cell
    set extent($name) [box values]
}

load cuna_hold -silent

# ------------------------------------------------------------------------------
# Wiring primitives
# ------------------------------------------------------------------------------

source layout/common/wiring.tcl

proc pin {channel net x} {
    global pins
    lappend pins($channel,$net) $x
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Both devices sit with their bounding boxes on y = 0, so the lower sides of
# their guard rings carry the body rails. Fingers sit at l + 0.29, gate
# contacts 0.275 (nfet) or 0.32 (pfet) beyond the diffusion.

set placed {}
proc place_row {row x} {
    global placed extent
    foreach {name device w l nf sd gates} $row {
        lassign $extent($name) left bottom right top
        set half [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
        set pitch [expr {2 * ($half + 0.145)}]
        set contact [expr {[string match p* $device] ? 0.32 : 0.275}]
        set cx [expr {$x - $left}]
        set cy [expr {-$bottom}]
        getcell cuna_hold_[string tolower $name] child 0 0 parent $cx $cy
        lappend placed [list $name $device $w $nf $pitch $contact $cx $cy $sd $gates [expr {$cy + $top}]]
        set x [expr {$cx + $right}]
    }
    return $x
}

set nmos_left 0.0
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
# Stripes of out rise on metal 3 to the drain channel above the row. Stripes
# of in and the gates fall to the gate channel below it. Each stripe steps
# outwards on metal 2 first, to keep the metal 3 risers apart.
# The unused upper gate contacts get a metal 1 pad, since on short gates the
# kit's own is under the minimum area (met1.6).

foreach device $placed {
    lassign $device name type w nf pitch contact cx cy sd gates
    set step 0.45

    set j 0
    foreach net $sd {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        via1 $x $cy
        set riser [expr {$x + ($j == 0 ? -$step : $step)}]
        if {$step > 0} {
            horizontal m2 $cy $x $riser 0.26
        }
        via2 $riser $cy
        set channel [expr {$net in $gate_tracks ? "gate" : "drain"}]
        vertical m3 $riser $cy [track $channel $net]
        via2 $riser [track $channel $net]
        pin $channel $net $riser
        incr j
    }

    set k 0
    foreach net $gates {
        set x [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
        set pad [expr {$cy - $w / 2.0 - $contact}]
        set y [expr {$pad - $gate_drop}]
        set top [expr {$cy + $w / 2.0 + $contact}]
        rect m1 [expr {$x - 0.18}] [expr {$top - 0.13}] [expr {$x + 0.18}] [expr {$top + 0.13}]
        via1 $x $y x
        via2 $x $y
        vertical m3 $x $y [track gate $net]
        via2 $x [track gate $net]
        pin gate $net $x
        incr k
    }
}

# ---- Body rails ---------------------------------------------------------------
# The lower sides of the guard rings are joined in li and metal 1. The rails
# reach past the row ends, where they rise to the vss and vdd tracks. vss is
# the only net on the substrate.

proc rail {x1 x2} {
    rect li   $x1 0.18 $x2 0.35
    rect mcon [expr {$x1 + 0.1}] 0.18 [expr {$x2 - 0.1}] 0.35
    rect m1   $x1 0.15 $x2 0.38
}

set vss_x [expr {$nmos_left - 1.0}]
set vdd_x [expr {$pmos_right + 1.0}]
rail [expr {$vss_x - 0.3}] [expr {$nmos_right - 0.18}]
rail [expr {$pmos_left + 0.18}] [expr {$vdd_x + 0.3}]
foreach {net x} [list vss $vss_x vdd $vdd_x] {
    via1 $x 0.265 x
    via2 $x 0.265
    vertical m3 $x 0.265 [track drain $net]
    via2 $x [track drain $net]
    pin drain $net $x
}

# ------------------------------------------------------------------------------
# Hold capacitor
# ------------------------------------------------------------------------------
# Above the drain channel, with its top plate dropping in metal 4 straight
# onto the out track over the switch, which keeps the held node short. The
# bottom plate is vss and lies between the top plate and all wiring below.

set out_x 0.0
foreach x $pins(drain,out) { set out_x [expr {max($out_x, $x)}] }
set hold_half [expr {$hold_side / 2.0}]
set hold_x [expr {$out_x + 2.0}]
set hold_y [expr {[drain_y [llength $drain_tracks]] + 1.0 + $hold_half}]
getcell cuna_hold_xch child 0 0 parent $hold_x $hold_y

set top_x    [expr {$hold_x - 2}]
set bottom_x [expr {$hold_x + $hold_half + 0.67}]
vertical m4 $top_x [expr {$hold_y - $hold_half + 0.3}] [track drain out] 1.0
via3 $top_x [track drain out]
via2 $top_x [track drain out]
vertical m4 $bottom_x [expr {$hold_y - $hold_half}] [track drain vss] 0.48
via3 $bottom_x [track drain vss]
via2 $bottom_x [track drain vss]
pin drain vss $bottom_x

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------
# Every track runs on metal 2 from its pins to the ports left of the row

set port_x [expr {$vss_x - 1.8}]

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

write_views cuna_hold
quit -noprompt
