source [file join [file dirname [info script]] lib.tcl]

# Closed tap ring around the hole (x1, y1)-(x2, y2), given in um in the caller's
# coordinates. A ptap ring ties the substrate; an nwell ring sits in an n-well that
# covers the hole too, so the PMOS inside gets its body from the ring.
# Returns a dict: cell, net, outer box and hole in internal units.
proc lp::guard_ring {cell kind x1 y1 x2 y2 args} {
    set opt [lp::options {tap 0.6 net B bars {}} $args]
    lp::check_cell cell $cell lp_ring_
    if {$kind ni {ptap nwell}} {
        lp::refuse kind $kind "the ring kind is ptap or nwell"
    }
    set net [lp::check_net net [dict get $opt net]]
    set tap [lp::grid tap [dict get $opt tap]]
    if {$tap < 100} {
        lp::refuse tap [dict get $opt tap] "a ring narrower than 0.5 um has no room for its contacts"
    }
    if {$tap > 1000} {
        lp::refuse tap [dict get $opt tap] "wider than 5 um"
    }
    set hx1 [lp::grid x1 $x1]
    set hy1 [lp::grid y1 $y1]
    set hx2 [lp::grid x2 $x2]
    set hy2 [lp::grid y2 $y2]
    if {$hx2 - $hx1 < 200 || $hy2 - $hy1 < 200} {
        lp::refuse x2 "$x2 $y2" "the hole must be at least 1 um on each side"
    }
    set bars {}
    foreach bar [dict get $opt bars] {
        set y [lp::grid bars $bar]
        if {$y - $hy1 < 200 || $hy2 - $y - $tap < 200} {
            lp::refuse bars $bar "a bar must leave at least 1 um of hole on each side"
        }
        lappend bars $y
    }

    if {$kind eq "ptap"} {
        set diffusion mvpsd
        set contact mvpsc
    } else {
        set diffusion mvnsd
        set contact mvnsc
    }

    lp::start_cell $cell
    set ox1 [expr {$hx1 - $tap}]
    set oy1 [expr {$hy1 - $tap}]
    set ox2 [expr {$hx2 + $tap}]
    set oy2 [expr {$hy2 + $tap}]

    # WELL
    # HV n-well must reach 0.33 um past the tap.
    if {$kind eq "nwell"} {
        lp::paint_box nwell [expr {$ox1 - 66}] [expr {$oy1 - 66}] [expr {$ox2 + 66}] [expr {$oy2 + 66}]
    }

    # TAP, CONTACTS AND STRAPS
    set inset 24
    foreach {layer grow} [list $diffusion 0 locali 0 m1 0 $contact -$inset mcon -$inset] {
        lp::annulus $layer [expr {$ox1 - $grow}] [expr {$oy1 - $grow}] [expr {$ox2 + $grow}] [expr {$oy2 + $grow}] \
            [expr {$tap + 2 * $grow}]
    }

    # BARS
    # A bar splits the hole, so that no device lies more than 15 um from a tap.
    foreach y $bars {
        foreach {layer grow} [list $diffusion 0 locali 0 m1 0] {
            lp::paint_box $layer $hx1 $y $hx2 [expr {$y + $tap}]
        }
        foreach layer [list $contact mcon] {
            lp::paint_box $layer $hx1 [expr {$y + $inset}] $hx2 [expr {$y + $tap - $inset}]
        }
    }

    lp::label_box $net m1 $ox1 $oy1 [expr {$ox1 + $tap}] [expr {$oy1 + $tap}]
    return [dict create cell $cell net $net kind $kind tap $tap bars $bars \
        outer [list $ox1 $oy1 $ox2 $oy2] hole [list $hx1 $hy1 $hx2 $hy2]]
}

# Four boxes of one layer forming a closed ring of the given width inside (x1, y1)-(x2, y2).
proc lp::annulus {layer x1 y1 x2 y2 width} {
    lp::paint_box $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    lp::paint_box $layer $x1 [expr {$y2 - $width}] $x2 $y2
    lp::paint_box $layer $x1 $y1 [expr {$x1 + $width}] $y2
    lp::paint_box $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Ring around a box given in internal units, with clearance (um) between the box
# and the hole.
proc lp::ring_around {cell kind box clearance args} {
    set gap [lp::grid clearance $clearance]
    lassign $box x1 y1 x2 y2
    return [lp::guard_ring $cell $kind [lp::um [expr {$x1 - $gap}]] [lp::um [expr {$y1 - $gap}]] \
        [lp::um [expr {$x2 + $gap}]] [lp::um [expr {$y2 + $gap}]] {*}$args]
}

# Join a metal1 track that spans x1 to x2 at height span {y1 y2} to the left, the right
# or both sides of the ring, in the cell being edited.
proc lp::tie_to_ring {ring span x1 x2 {sides both}} {
    lassign [dict get $ring hole] hx1 hy1 hx2 hy2
    lassign $span y1 y2
    if {$sides in {both left}} {
        lp::paint_box m1 $hx1 $y1 $x1 $y2
    }
    if {$sides in {both right}} {
        lp::paint_box m1 $x2 $y1 $hx2 $y2
    }
}
