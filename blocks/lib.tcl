source [file join [file dirname [info script]] .. primitives lib.tcl]
source [file join [file dirname [info script]] .. primitives device_row.tcl]
source [file join [file dirname [info script]] .. primitives guard_ring.tcl]

# Block wiring. A primitive leaves its nets on metal1 and metal2, so blocks route on
# metal3 (horizontal) and metal4 (vertical) and drop to a port with a via stack. All
# coordinates are internal units (5 nm) of the cell being edited.

namespace eval lp {
    variable wire_width {m1 60 m2 60 m3 60 m4 60}
}

# Pads are 0.5 um squares, which meet the metal3 and metal4 minimum area on their own.
proc lp::via2 {x y} {
    lp::paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    lp::paint_box m2 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    lp::paint_box m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

proc lp::via3 {x y} {
    lp::paint_box via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    lp::paint_box m3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    lp::paint_box m4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
}

# Vias stacked at (x, y) from one metal to a higher one, e.g. m1 m4.
proc lp::stack {x y from to} {
    set levels {m1 m2 m3 m4}
    set low [lsearch $levels $from]
    set high [lsearch $levels $to]
    if {$low < 0 || $high < 0 || $high <= $low} {
        error "no via stack from $from to $to"
    }
    for {set level $low} {$level < $high} {incr level} {
        switch -- $level {
            0 {lp::via1 $x $y}
            1 {lp::via2 $x $y}
            2 {lp::via3 $x $y}
        }
    }
}

# A straight wire along the line from (x1, y1) to (x2, y2), which must be horizontal
# or vertical, of the layer's width and reaching half a width past both ends.
proc lp::wire {layer x1 y1 x2 y2 {width ""}} {
    variable wire_width
    if {$width eq ""} {
        set width [dict get $wire_width $layer]
    }
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    set half [expr {$width / 2}]
    lp::paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# A route through the points {x y x y ...}, alternating metal3 (horizontal legs) and
# metal4 (vertical legs) with a via3 at each bend. The ends stay on the metal of
# their legs; lp::stack takes them down to a port.
proc lp::route {points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "route needs two or more points: $points"
    }
    set count [expr {[llength $points] / 2}]
    for {set k 1} {$k < $count} {incr k} {
        lassign [lrange $points [expr {2 * $k - 2}] [expr {2 * $k + 1}]] x1 y1 x2 y2
        if {$y1 == $y2} {
            lp::wire m3 $x1 $y1 $x2 $y2
        } elseif {$x1 == $x2} {
            lp::wire m4 $x1 $y1 $x2 $y2
        } else {
            error "route leg from ($x1, $y1) to ($x2, $y2) is not straight"
        }
        if {$k > 1} {
            lp::via3 $x1 $y1
        }
    }
}

# A port box that a primitive returned, moved by the offset its cell was placed at.
proc lp::moved {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc lp::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Placed device rows of a block, kept by name as {row dict, x, y of its origin}. All
# coordinates are internal units of the block cell.
namespace eval lp {
    variable placed {}
}

proc lp::u {microns} {
    return [expr {round($microns * 200)}]
}

# Draw a row and place it in parent with the bottom-left corner of its box at (x, y).
proc lp::row_at {parent name row x y} {
    variable placed
    lassign [dict get $row box] x1 y1
    set ox [expr {$x - $x1}]
    set oy [expr {$y - $y1}]
    lp::place $parent [dict get $row cell] $ox $oy
    dict set placed $name [list $row $ox $oy]
    return $name
}

proc lp::row_box {name} {
    variable placed
    lassign [dict get $placed $name] row ox oy
    return [lp::moved [dict get $row box] $ox $oy]
}

proc lp::row_top {name} {
    return [lindex [lp::row_box $name] 3]
}

proc lp::track_span {name net} {
    variable placed
    lassign [dict get $placed $name] row ox oy
    return [lp::shift [dict get $row tracks $net] $oy]
}

proc lp::track_y {name net} {
    lassign [lp::track_span $name $net] y1 y2
    return [expr {($y1 + $y2) / 2}]
}

# Middle of the diffusion, where metal3 can cross the row clear of its via stacks.
proc lp::lane_y {name} {
    variable placed
    lassign [dict get $placed $name] row ox oy
    lassign [dict get $row diffusion] x1 y1 x2 y2
    return [expr {$oy + ($y1 + $y2) / 2}]
}

# Tie a row's rail track to the ring on the given sides.
proc lp::tie_row {ring name net {sides both}} {
    lassign [lp::row_box $name] x1 y1 x2 y2
    lp::tie_to_ring $ring [lp::track_span $name $net] $x1 $x2 $sides
}

# A metal4 column at x joining the tracks of net in the named rows, each through a
# stack from metal1, and reaching every y of extra as well.
proc lp::column {x net names {extra {}}} {
    set ys $extra
    foreach name $names {
        set y [lp::track_y $name $net]
        lp::stack $x $y m1 m4
        lappend ys $y
    }
    set ys [lsort -integer $ys]
    lp::wire m4 $x [lindex $ys 0] $x [lindex $ys end]
}
