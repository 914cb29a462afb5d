source [file join [file dirname [info script]] device_row.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

# Common-centroid pair in two rows of columns fingers each, ABBA... over BAAB..., with
# a dummy at each end of each row. Each device has columns fingers of w by l (um).
# The sources of both devices share one strap, and the dummies, the bodies and the
# ring sit on the rail.
#
# Nets are given as -nets {inp INP inn INN da DA db DB s S rail VSS}; A has gate inp
# and drain da, B gate inn and drain db.
#
# Returns a dict with the cell, its outer box and {net {x1 y1 x2 y2}} of a metal1
# stretch of each port, in internal units.
proc lp::cc_pair {cell type w l columns args} {
    set opt [lp::options {clearance 0.4 nets {inp INP inn INN da DA db DB s S rail VSS}} $args]
    lp::check_cell cell $cell lp_pair_
    lp::check_type type $type
    set width [lp::check_width w $w]
    lp::check_length l $l
    if {$w > 24} {
        lp::refuse w $w "wider than 24 um"
    }
    set columns [lp::check_count columns $columns 2 200]
    if {$columns % 2} {
        lp::refuse columns $columns "the column count must be even"
    }
    set nets [dict get $opt nets]
    if {[llength $nets] % 2} {
        lp::refuse nets $nets "nets is a dict of inp, inn, da, db, s and rail"
    }
    foreach role {inp inn da db s rail} {
        if {![dict exists $nets $role]} {
            lp::refuse nets $nets "no $role net"
        }
        set $role [lp::check_net "nets.$role" [dict get $nets $role]]
    }
    set base [string range $cell [string length lp_pair_] end]

    # ROWS
    set first ""
    set second ""
    for {set k 0} {$k < $columns} {incr k} {
        append first [string index ABBA [expr {$k % 4}]]
        append second [string index BAAB [expr {$k % 4}]]
    }
    set devices [list A [list g $inp s $s d $da] B [list g $inn s $s d $db]]
    set order [list -below [list $inp $inn $rail] -above [list $s $da $db]]
    set lower [lp::device_row lp_row_${base}_lower $type $w $l D${first}D $devices -rail $rail {*}$order]
    set upper [lp::device_row lp_row_${base}_upper $type $w $l D${second}D $devices -rail $rail {*}$order]

    # A tap bar runs between tall rows, to keep every finger within 15 um of a tap.
    lassign [dict get $lower box] x1 y1 x2 y2
    lassign [dict get $upper box] ux1 uy1 ux2 uy2
    set clearance [lp::grid clearance [dict get $opt clearance]]
    set tap 120
    set bars {}
    if {$width > 1200} {
        set bars [lp::um [expr {$y2 + $clearance}]]
        set upper_y [expr {$y2 + 2 * $clearance + $tap - $uy1}]
    } else {
        set upper_y [expr {$y2 + 120 - $uy1}]
    }

    lp::start_cell $cell
    lp::place $cell [dict get $lower cell] 0 0
    lp::place $cell [dict get $upper cell] 0 $upper_y
    set box [list $x1 $y1 $x2 [expr {$upper_y + $uy2}]]
    set ring [lp::ring_around lp_ring_${base} [expr {$type eq "n" ? "ptap" : "nwell"}] $box \
        [dict get $opt clearance] -net $rail -tap [lp::um $tap] -bars $bars]
    lp::place $cell [dict get $ring cell] 0 0
    load $cell -silent

    # RAIL TO RING
    lp::tie_to_ring $ring [dict get $lower tracks $rail] $x1 $x2
    lp::tie_to_ring $ring [lp::shift [dict get $upper tracks $rail] $upper_y] $x1 $x2

    # ROW LINKS
    # Metal2 columns join each net's tracks of the two rows, 0.6 um apart from the
    # left end.
    set column [expr {$x1 + 60}]
    foreach net [list $s $da $db $inp $inn] {
        lp::link [dict get $lower tracks $net] [lp::shift [dict get $upper tracks $net] $upper_y] $column
        incr column 120
    }

    # PORTS
    set ports {}
    foreach net [list $inp $inn $s $da $db $rail] {
        lassign [dict get $lower tracks $net] t1 t2
        dict set ports $net [list [expr {$x2 - 100}] $t1 $x2 $t2]
        lp::label_box $net m1 [expr {$x2 - 100}] $t1 $x2 $t2
    }
    return [dict create cell $cell outer [dict get $ring outer] ports $ports \
        patterns [list D${first}D D${second}D]]
}
