source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. .. primitives device_row.tcl]
source [file join [file dirname [info script]] .. .. primitives guard_ring.tcl]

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
