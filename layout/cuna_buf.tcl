# ------------------------------------------------------------------------------
# cuna_buf.tcl  Column buffer layout: native follower, select, sink
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One row, left to right. Each entry: name, device, finger width, length,
# fingers, nets of the diffusion stripes from the left, nets of the gates.
# XMF is 10 fingers of 18 um in one array with a dummy finger at each end.
# Its threshold mismatch adds straight to every channel's dark level, so the
# end fingers must see the same neighbours as the middle ones. The dummies
# have gate and both stripes on src, so they carry no current. Each drawn
# finger is a device of its own in the extracted netlist, and 36 fingers of
# 5 um made the 32-lane column bench outrun its time limit at ss_n40C_1v70.
# The finger count must stay even, so that both ends are src.

set follower_nf 10
set follower_w  18
set follower_stripes {src src}
for {set j 1} {$j < $follower_nf} {incr j} {
    lappend follower_stripes [expr {$j % 2 ? "vdd" : "src"}]
}
lappend follower_stripes src src
set follower_gates [concat src [lrepeat $follower_nf in] src]

set nmos_row [list \
    XMF   nfet_03v3_nvt  $follower_w   0.5  [expr {$follower_nf + 2}] $follower_stripes $follower_gates \
    XMK   nfet_01v8      3    4    3  {src ks src ks}  {vbsf vbsf vbsf} \
    XMKE  nfet_01v8      4    0.15 1  {ks vss}         {sel} \
    XMSN  nfet_01v8_lvt  4    0.15 1  {src col}        {sel} \
]
set pmos_row {
    XMSP  pfet_01v8_lvt  4    0.35 1  {src col}        {sel_n}
}

# Channel tracks, nearest the row first
set gate_tracks  {in src sel sel_n vbsf}
set drain_tracks {src vdd col ks vss}

set ports {in col sel sel_n vbsf vdd vss}

# The kit's generator gives the native device its thick-oxide, implant and
# native marker layers. Its thick-oxide area keeps this much room from the
# thin devices beside it.
set native_gap 1.5

# ---- Generators ---------------------------------------------------------------
source layout/common/cells.tcl

foreach {name device w l nf sd gates} [concat $nmos_row $pmos_row] {
    generate cuna_buf_[string tolower $name] $device [list w $w l $l nf $nf]
}

# Device extents, read once the generators have finished, since they need
# the default units
units microns
foreach {name device w l nf sd gates} [concat $nmos_row $pmos_row] {
    load cuna_buf_[string tolower $name] -silent
    select top cell
    set extent($name) [box values]
}

load cuna_buf -silent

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
# Every device sits with its bounding box on y = 0. The thin devices then
# share the lower side of their guard rings, which carries the body rail, and
# the native ring's lower side overlaps that rail. Fingers sit at l + 0.29
# (0.185 minimum effective length when nf > 1), gate contacts 0.275 (nfet)
# or 0.32 (pfet) beyond the diffusion.

set placed {}
proc place_row {row x} {
    global placed extent native_gap
    foreach {name device w l nf sd gates} $row {
        lassign $extent($name) left bottom right top
        set half [expr {($nf > 1 && $l < 0.185) ? 0.0925 : $l / 2.0}]
        set pitch [expr {2 * ($half + 0.145)}]
        set contact [expr {[string match p* $device] ? 0.32 : 0.275}]
        set cx [expr {$x - $left}]
        set cy [expr {-$bottom}]
        getcell cuna_buf_[string tolower $name] child 0 0 parent $cx $cy
        lappend placed [list $name $device $w $nf $pitch $contact $cx $cy $sd $gates [expr {$cy + $top}]]
        set x [expr {$cx + $right}]
        if {[string match *nvt $device]} {
            set x [expr {$x + $native_gap}]
        }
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
# Stripes rise on metal 3 to the drain channel above the row and gates fall to
# the gate channel below it. Single-finger devices under 0.7 um of pitch step
# their stripes outwards on metal 2 first, to keep the metal 3 risers apart.
# The unused upper gate contacts get a metal 1 pad, since on short gates the
# kit's own is under the minimum area (met1.6).

foreach device $placed {
    lassign $device name type w nf pitch contact cx cy sd gates
    set step [expr {($nf == 1 && $pitch < 0.7) ? 0.45 : 0.0}]

    set j 0
    foreach net $sd {
        set x [expr {$cx + ($j - $nf / 2.0) * $pitch}]
        via1 $x $cy
        set riser [expr {$x + ($j == 0 ? -$step : $step)}]
        if {$step > 0} {
            horizontal m2 $cy $x $riser 0.26
        }
        via2 $riser $cy
        vertical m3 $riser $cy [track drain $net]
        via2 $riser [track drain $net]
        pin drain $net $riser
        incr j
    }

    set k 0
    foreach net $gates {
        set x [expr {$cx + ($k - ($nf - 1) / 2.0) * $pitch}]
        set y [expr {$cy - $w / 2.0 - $contact}]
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
# Channels
# ------------------------------------------------------------------------------
# Nets on both channels are linked left of the row, and the ports sit further
# left on the metal 2 tracks

set shared [list]
foreach net $gate_tracks {
    if {[info exists pins(gate,$net)] && [info exists pins(drain,$net)]} { lappend shared $net }
}
set link_x [expr {$vss_x - 1.2}]
set port_x [expr {$link_x - 0.8 * [llength $shared] - 0.6}]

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

write_views cuna_buf
quit -noprompt
