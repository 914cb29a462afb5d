source [file join [file dirname [info script]] .. lib.tcl]

# Placement and routing helpers of the OTA. Every shape of the block's own metal is
# kept in a list by net, so a route that would touch another net's metal3 or metal4
# stops the build with the two nets named, before LVS has to find the short.

namespace eval ota {
    variable shapes {}
    variable space {m2 28 m3 60 m4 60}
}

# PLACEMENT

# Child placed with its origin at (x, y), turned a quarter clockwise when turn is 1.
proc ota::place {parent child x y {turn 0}} {
    load $parent -silent
    snap internal
    box values $x $y $x $y
    if {$turn} {
        getcell $child 90 child 0 0
    } else {
        getcell $child child 0 0
    }
}

# A box of a child turned a quarter clockwise about its origin and placed at (x, y).
proc ota::turned {box x y} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x + $y1}] [expr {$y - $x2}] [expr {$x + $y2}] [expr {$y - $x1}]]
}

# Device rows side by side from x, their lowest tracks (the rails) level at y, with
# gap between them. Returns {cell {x y}} of each row and the box they fill.
proc ota::row_places {rows x y gap} {
    set places {}
    set x1 $x
    set y2 $y
    foreach row $rows {
        lassign [dict get $row box] bx1 by1 bx2 by2
        set x [expr {$x + [ota::extension [dict get $row cell]]}]
        dict set places [dict get $row cell] [list $x [expr {$y - $by1}]]
        set y2 [expr {max($y2, $y - $by1 + $by2)}]
        set x [expr {$x + $bx2 + $gap}]
    }
    return [dict create places $places box [list $x1 $y [expr {$x - $gap}] $y2]]
}

# A row named here has its tracks drawn on to the left by this much, into a gap
# left for it, so that a short row has room for the via stacks of all its nets.
proc ota::extension {cell} {
    variable extensions
    if {[info exists extensions] && [dict exists $extensions $cell]} {
        return [dict get $extensions $cell]
    }
    return 0
}

proc ota::extend_tracks {row places} {
    set cell [dict get $row cell]
    set reach [ota::extension $cell]
    lassign [dict get $places $cell] x y
    dict for {net span} [dict get $row tracks] {
        lassign $span t1 t2
        lp::paint_box m1 [expr {$x - $reach}] [expr {$y + $t1}] $x [expr {$y + $t2}]
    }
}

# Each row's rail is its lowest track. Metal1 fills the space below it down to the
# ring, so the rail joins the ring along the row's whole length.
proc ota::rails_to_ring {rows places ring rail} {
    set floor [lindex [dict get $ring hole] 1]
    foreach row $rows {
        lassign [dict get $places [dict get $row cell]] x y
        lassign [dict get $row tracks $rail] t1 t2
        lp::paint_box m1 $x [expr {$floor - 20}] [expr {$x + [lindex [dict get $row box] 2]}] [expr {$y + $t2}]
    }
}

# A row's track as a pin stretch in the parent, from fraction a to b of its length.
proc ota::track {row places net {a 0} {b 1}} {
    lassign [dict get $places [dict get $row cell]] x y
    lassign [dict get $row tracks $net] t1 t2
    set reach [ota::extension [dict get $row cell]]
    set length [expr {[lindex [dict get $row box] 2] + $reach}]
    set x [expr {$x - $reach}]
    set middle [expr {$y + ($t1 + $t2) / 2}]
    return [list [expr {$x + round($length * $a)}] $middle [expr {$x + round($length * $b)}] $middle]
}

# CHECKED METAL

proc ota::meets {net layer x1 y1 x2 y2} {
    variable shapes
    variable space
    set gap [dict get $space $layer]
    foreach shape $shapes {
        lassign $shape other level a1 b1 a2 b2
        if {$other eq $net || $level ne $layer} {
            continue
        }
        if {$x1 < $a2 + $gap && $a1 < $x2 + $gap && $y1 < $b2 + $gap && $b1 < $y2 + $gap} {
            return [list $other $a1 $b1 $a2 $b2]
        }
    }
    return {}
}

proc ota::claim {net layer x1 y1 x2 y2} {
    variable shapes
    set other [ota::meets $net $layer $x1 $y1 $x2 $y2]
    if {[llength $other]} {
        error "$net on $layer at ($x1 $y1 $x2 $y2) meets [lindex $other 0] at ([lrange $other 1 end])"
    }
    lappend shapes [list $net $layer $x1 $y1 $x2 $y2]
}

# Metal that a primitive drew on a layer the routes use, claimed for its net.
proc ota::keep {net layer box} {
    ota::claim $net $layer {*}$box
}

proc ota::pad {net layer x y half} {
    ota::claim $net $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack at (x, y) from a metal1 or metal2 pin up to metal4.
proc ota::drop {net x y {from m1} {to m4}} {
    ota::pad $net m2 $x $y 50
    ota::pad $net m3 $x $y 50
    if {$to eq "m4"} {
        ota::pad $net m4 $x $y 50
    }
    lp::stack $x $y $from $to
}

proc ota::hwire {net y x1 x2} {
    ota::claim $net m3 [expr {min($x1, $x2) - 30}] [expr {$y - 30}] [expr {max($x1, $x2) + 30}] [expr {$y + 30}]
    lp::wire m3 $x1 $y $x2 $y
}

proc ota::vwire {net x y1 y2} {
    ota::claim $net m4 [expr {$x - 30}] [expr {min($y1, $y2) - 30}] [expr {$x + 30}] [expr {max($y1, $y2) + 30}]
    lp::wire m4 $x $y1 $x $y2
}

# Whether a pin at (x, y) with a riser to the trunk at ty clears every other net.
proc ota::clear {net x y ty from} {
    set checks [list m3 [list [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]] \
        m3 [list [expr {$x - 50}] [expr {$ty - 50}] [expr {$x + 50}] [expr {$ty + 50}]]]
    if {$y != $ty} {
        lappend checks m4 [list [expr {$x - 50}] [expr {min($y, $ty) - 50}] [expr {$x + 50}] [expr {max($y, $ty) + 50}]]
    }
    lappend checks m2 [list [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]]
    foreach {layer box} $checks {
        if {[llength [ota::meets $net $layer {*}$box]]} {
            return 0
        }
    }
    return 1
}

# A net on one metal3 trunk at y. Each pin is {x1 y1 x2 y2 [m1|m2] [offset]}, a
# stretch of its track, level or upright. The pin takes the free place nearest the
# middle of the stretch (moved by offset), on a 0.4 um step, and rises on metal4 to
# the trunk. Returns the places.
proc ota::net {net y pins} {
    set xs {}
    foreach pin $pins {
        lassign $pin x1 y1 x2 y2 from offset
        if {$from eq ""} {
            set from m1
        }
        if {$offset eq ""} {
            set offset 0
        }
        set level [expr {$x2 - $x1 >= $y2 - $y1}]
        set mx [expr {($x1 + $x2) / 2 + $offset}]
        set my [expr {($y1 + $y2) / 2}]
        if {!$level && $y - 50 >= $y1 && $y + 50 <= $y2} {
            set my $y
        }
        set found ""
        for {set k 0} {$k < 400 && $found eq ""} {incr k} {
            foreach step [list [expr {80 * $k}] [expr {-80 * $k}]] {
                if {$level} {
                    set x [expr {$mx + $step}]
                    set py $my
                    set fits [expr {$x - 50 >= $x1 && $x + 50 <= $x2}]
                } else {
                    set x $mx
                    set py [expr {$my + $step}]
                    set fits [expr {$py - 50 >= $y1 && $py + 50 <= $y2}]
                }
                if {$fits && [ota::clear $net $x $py $y $from]} {
                    set found [list $x $py]
                    break
                }
            }
        }
        if {$found eq ""} {
            error "$net: no free place on its pin ($x1 $y1 $x2 $y2) for a trunk at $y"
        }
        lassign $found x py
        ota::drop $net $x $py $from [expr {$py == $y ? "m3" : "m4"}]
        if {$py != $y} {
            ota::vwire $net $x $py $y
            ota::pad $net m3 $x $y 50
            ota::pad $net m4 $x $y 50
            lp::via3 $x $y
        }
        lappend xs $x
    }
    if {[llength $xs] > 1} {
        ota::hwire $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    return $xs
}

# A metal4 link at x between two trunks of one net, at y1 and y2.
proc ota::link {net x y1 y2} {
    ota::vwire $net $x $y1 $y2
    foreach y [list $y1 $y2] {
        ota::pad $net m3 $x $y 50
        ota::pad $net m4 $x $y 50
        lp::via3 $x $y
    }
}
