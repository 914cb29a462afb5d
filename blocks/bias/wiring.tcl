# Every routed shape is kept with its net, so that two nets that come too close on
# one metal are found before Magic writes the cell. A short is clean to DRC.
namespace eval bias {
    variable offsets {}
    variable shapes {}
    variable spacing {m1 28 m2 28 m3 60 m4 60}
}

# Place a row of the array rows so that the lower left corner of its box lands on
# (x, y).
proc bias::put {name x y} {
    variable offsets
    upvar #0 rows rows
    lassign [dict get $rows($name) box] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    lp::place $::top [dict get $rows($name) cell] $dx $dy
    dict set offsets $name [list $dx $dy]
}

proc bias::box {name} {
    variable offsets
    upvar #0 rows rows
    lassign [dict get $offsets $name] dx dy
    return [lp::moved [dict get $rows($name) box] $dx $dy]
}

proc bias::right {name} {return [lindex [bias::box $name] 2]}
proc bias::top {name} {return [lindex [bias::box $name] 3]}
proc bias::width {name} {
    upvar #0 rows rows
    lassign [dict get $rows($name) box] x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}
proc bias::height {name} {
    upvar #0 rows rows
    lassign [dict get $rows($name) box] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# The middle of a row's track for net, with the x span of the track.
proc bias::track {name net} {
    variable offsets
    upvar #0 rows rows
    lassign [dict get $offsets $name] dx dy
    lassign [dict get $rows($name) tracks $net] t1 t2
    lassign [dict get $rows($name) box] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {($t1 + $t2) / 2 + $dy}]]
}

# SHAPES
proc bias::keep {layer net x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc bias::stack {net x y from to} {
    lp::stack $x $y $from $to
    set levels {m1 m2 m3 m4}
    set pads {m1 32 m2 50 m3 50 m4 50}
    for {set k [lsearch $levels $from]} {$k <= [lsearch $levels $to]} {incr k} {
        set layer [lindex $levels $k]
        set half [dict get $pads $layer]
        if {$layer eq "m2" && $from eq "m1" && $to eq "m2"} {
            set half 32
        }
        bias::keep $layer $net [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc bias::wire {layer net x1 y1 x2 y2} {
    lp::wire $layer $x1 $y1 $x2 $y2
    bias::keep $layer $net [expr {min($x1, $x2) - 30}] [expr {min($y1, $y2) - 30}] \
        [expr {max($x1, $x2) + 30}] [expr {max($y1, $y2) + 30}]
}

proc bias::paint {layer net x1 y1 x2 y2} {
    lp::paint_box $layer $x1 $y1 $x2 $y2
    bias::keep $layer $net $x1 $y1 $x2 $y2
}

# A metal4 column at x for net. Each target is row:NAME (a via stack onto the row's
# track of net), via:Y (a via3 onto a metal3 wire at Y), m1:Y (a stack onto metal1 at
# Y) or to:Y (the column only reaches Y).
proc bias::drop {net x targets} {
    set ys {}
    foreach target $targets {
        lassign [split $target :] kind value
        switch -- $kind {
            row {
                lassign [bias::track $value $net] x1 x2 y
                if {$x - 50 < $x1 || $x + 50 > $x2} {
                    error "column of $net at $x misses the track of row $value ($x1 to $x2)"
                }
                bias::stack $net $x $y m1 m4
            }
            via {
                set y $value
                bias::stack $net $x $y m3 m4
            }
            m1 {
                set y $value
                bias::stack $net $x $y m1 m4
            }
            to {
                set y $value
            }
            default {
                error "unknown target $target"
            }
        }
        lappend ys $y
    }
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    if {$high > $low} {
        bias::wire m4 $net $x $low $x $high
    }
    return [list $low $high]
}

# A metal3 wire at y from x1 to x2. The columns at its ends take it with via:Y.
proc bias::bus {net y x1 x2} {
    bias::wire m3 $net $x1 $y $x2 $y
}

# Shapes of two nets on one metal closer than its spacing are a short or an error.
proc bias::check {} {
    variable shapes
    variable spacing
    set count [llength $shapes]
    set faults {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] layer net a1 b1 a2 b2
        set space [dict get $spacing $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other onet c1 d1 c2 d2
            if {$other ne $layer || $onet eq $net} {
                continue
            }
            if {$c1 < $a2 + $space && $a1 < $c2 + $space && $d1 < $b2 + $space && $b1 < $d2 + $space} {
                lappend faults "$layer $net ($a1 $b1 $a2 $b2) against $onet ($c1 $d1 $c2 $d2)"
            }
        }
    }
    if {[llength $faults]} {
        error "wiring too close:\n[join $faults \n]"
    }
}
