source [file join [file dirname [info script]] lib.tcl]

# One row of g5v0d10v5 fingers, all of width w and length l (um), in the order of
# pattern. Letter D is a dummy finger, whose gate, source and drain are all on the
# rail net; every other letter names a device in nets, as {g GATE s SOURCE d DRAIN}.
# Gates are contacted below the diffusion. Each net gets one horizontal metal1 track
# across the whole row: gate nets below, the rest above unless listed in -below.
# Neighbouring fingers that share no net get a break in the diffusion.
#
# With -ends bare a pattern may start and end on a device, for fingers that match
# nothing. A net listed in -inner joins two neighbouring fingers in the diffusion alone,
# as inside a series stack, and gets no contact or track. A net given a level in -levels,
# as {net level ...}, gets its track on that level above the row (0 nearest the
# diffusion) and only from its first strip to its last, so that nets which do not
# overlap can share a level. The other tracks above lie on the levels over these.
#
# Returns a dict with the cell, its box, the diffusion box, {net {y1 y2}} of the
# tracks and {net {x1 x2}} of their spans, all in internal units (5 nm).
#
# With -tap 1 the rail has no track. Its strips and dummy gates run down in local
# interconnect to a tap strip that the caller draws with its top edge at tap_edge, the
# bottom of the returned box. With -open left the pattern has no dummy of its own at
# its left end, because the row is placed one diffusion break to the right of another
# row whose end dummy it shares. -drop lowers the tap by that many um below the row's
# own, for a row that shares its tap with a taller neighbour.
proc lp::device_row {cell type w l pattern nets args} {
    set opt [lp::options {rail "" below {} above {} ends dummy inner {} levels {} tap 0 open none drop 0} $args]
    lp::check_cell cell $cell lp_row_
    lp::check_type type $type
    set width [lp::check_width w $w]
    set length [lp::check_length l $l]
    set rail [dict get $opt rail]
    set tap [dict get $opt tap]
    if {$tap ni {0 1}} {
        lp::refuse tap $tap "tap is 0 or 1"
    }
    set open [dict get $opt open]
    if {$open ni {none left}} {
        lp::refuse open $open "open is none or left"
    }
    set drop [lp::grid drop [dict get $opt drop]]
    if {$drop < 0} {
        lp::refuse drop [dict get $opt drop] "the tap cannot rise into the row"
    }
    if {$drop && !$tap} {
        lp::refuse drop [dict get $opt drop] "drop needs -tap 1"
    }

    # PATTERN
    set outer [dict get $opt ends]
    if {$outer ni {dummy bare}} {
        lp::refuse ends $outer "ends is dummy or bare"
    }
    if {$open eq "left"} {
        if {[string index $pattern 0] eq "D"} {
            lp::refuse pattern $pattern "a row open at its left starts with a device"
        }
        lp::check_pattern D$pattern $nets finger {g s d} $outer
    } else {
        lp::check_pattern $pattern $nets finger {g s d} $outer
    }
    if {[string first D $pattern] >= 0 && $rail eq ""} {
        lp::refuse rail $rail "dummy fingers need a rail net"
    }
    if {$rail ne ""} {
        lp::check_net rail $rail
    }

    # TERMINALS
    # Each finger is placed source-left or drain-left, choosing the order that
    # needs the fewest diffusion breaks.
    set ends {}
    set gates {}
    foreach letter [split $pattern ""] {
        if {$letter eq "D"} {
            lappend ends [list [list $rail $rail]]
            lappend gates $rail
        } else {
            set device [dict get $nets $letter]
            set s [dict get $device s]
            set d [dict get $device d]
            lappend ends [list [list $s $d] [list $d $s]]
            lappend gates [dict get $device g]
        }
    }
    set chosen [lp::fewest_breaks $ends]

    # TRACKS
    set below [dict get $opt below]
    set above [dict get $opt above]
    set skip {}
    if {$tap} {
        if {$rail in $above} {
            lp::refuse above $above "the rail goes to the tap below the row"
        }
        set below [lsearch -all -inline -not -exact $below $rail]
        set skip [list $rail]
    }
    set inner [dict get $opt inner]
    foreach net $inner {
        if {$net in $gates || $net in $below || $net in $above} {
            lp::refuse inner $inner "net $net needs a track"
        }
    }
    foreach net $gates {
        if {$net ni $below && $net ni $above && $net ni $skip} {
            lappend below $net
        }
    }
    foreach pair $chosen {
        foreach net $pair {
            if {$net ni $below && $net ni $above && $net ni $skip && $net ni $inner} {
                lappend above $net
            }
        }
    }
    foreach net $gates {
        if {$net in $above} {
            lp::refuse above $above "gate net $net is contacted below the row"
        }
    }
    foreach net $below {
        if {$net in $above} {
            lp::refuse below $below "net $net is both below and above"
        }
    }
    set levels [dict get $opt levels]
    if {[llength $levels] % 2} {
        lp::refuse levels $levels "levels is a dict of net and level"
    }
    set first_free 0
    dict for {net level} $levels {
        if {$net ni $above} {
            lp::refuse levels $levels "net $net has no track above the row"
        }
        lp::check_count levels $level 0 100
        set first_free [expr {max($first_free, $level + 1)}]
    }

    set sd 58           ;# source/drain strip: 0.17 um contact and 0.06 um to each gate
    set gap 60          ;# diffusion break
    set endcap 26
    set track 60
    set pitch 120
    set y_below [expr {-143}]
    set y_above [expr {$width + 66}]
    set tracks {}
    set k 0
    foreach net $below {
        set top [expr {$y_below - $pitch * $k}]
        dict set tracks $net [list [expr {$top - $track}] $top]
        incr k
    }
    set k $first_free
    foreach net $above {
        if {[dict exists $levels $net]} {
            set bottom [expr {$y_above + $pitch * [dict get $levels $net]}]
        } else {
            set bottom [expr {$y_above + $pitch * $k}]
            incr k
        }
        dict set tracks $net [list $bottom [expr {$bottom + $track}]]
    }

    # The tap keeps 0.175 um from the lowest track, which clears metal1 and local
    # interconnect, and the rail reaches 0.3 um into it.
    set tap_edge [expr {[lp::tap_edge [llength $below]] - $drop}]
    set tap_reach [expr {$tap_edge - 60}]

    # FINGER PLACES
    # strips holds {x net} of every source/drain strip; islands holds diffusion spans.
    set strips {}
    set islands {}
    set fingers {}
    set x 0
    set start 0
    set previous ""
    set shared {}
    foreach pair $chosen gate $gates {
        lassign $pair left right
        if {$previous ne "" && $previous ne $left} {
            lappend strips [list $x $previous]
            lappend islands [list $start [expr {$x + $sd}]]
            set x [expr {$x + $sd + $gap}]
            set start $x
        }
        if {$previous eq $left} {
            lappend shared $left
        }
        lappend strips [list $x $left]
        set x [expr {$x + $sd}]
        lappend fingers [list $x $gate]
        set x [expr {$x + $length}]
        set previous $right
    }
    lappend strips [list $x $previous]
    set x_end [expr {$x + $sd}]
    lappend islands [list $start $x_end]
    foreach net $inner {
        if {[llength [lsearch -all -index 1 $strips $net]] != 1 || $net ni $shared} {
            lp::refuse inner $inner "net $net is not one strip shared by two fingers"
        }
    }

    # TRACK SPANS
    # Tracks on one level keep the 0.14 um metal1 spacing.
    set spans {}
    dict for {net span} $tracks {
        dict set spans $net [list 0 $x_end]
    }
    dict for {net level} $levels {
        set xs [lmap strip [lsearch -all -inline -exact -index 1 $strips $net] {lindex $strip 0}]
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [expr {[tcl::mathfunc::max {*}$xs] + $sd}]]
    }
    dict for {net level} $levels {
        lassign [dict get $spans $net] a1 a2
        dict for {other other_level} $levels {
            lassign [dict get $spans $other] b1 b2
            if {$other ne $net && $other_level == $level && $a1 < $b2 + 28 && $b1 < $a2 + 28} {
                lp::refuse levels $levels "nets $net and $other overlap on level $level"
            }
        }
    }

    if {$type eq "n"} {
        set diffusion mvndiff
        set contact mvndc
    } else {
        set diffusion mvpdiff
        set contact mvpdc
    }

    lp::start_cell $cell

    # DIFFUSION AND GATES
    foreach island $islands {
        lassign $island a b
        lp::paint_box $diffusion $a 0 $b $width
    }
    foreach finger $fingers {
        lassign $finger gx net
        lp::paint_box poly $gx -103 [expr {$gx + $length}] [expr {$width + $endcap}]
        set cx [expr {$gx + $length / 2}]
        lp::paint_box pc [expr {$cx - 17}] -87 [expr {$cx + 17}] -53
        if {$net in $skip} {
            lp::paint_box locali [expr {$cx - 17}] $tap_reach [expr {$cx + 17}] -37
            continue
        }
        lassign [dict get $tracks $net] t1 t2
        lp::paint_box locali [expr {$cx - 17}] $t1 [expr {$cx + 17}] -37
        lp::paint_box mcon [expr {$cx - 17}] [expr {($t1 + $t2) / 2 - 17}] [expr {$cx + 17}] [expr {($t1 + $t2) / 2 + 17}]
    }

    # SOURCE AND DRAIN STRIPS
    foreach strip $strips {
        lassign $strip sx net
        if {$net in $inner} {
            continue
        }
        set cx [expr {$sx + $sd / 2}]
        lp::paint_box $contact [expr {$cx - 17}] 12 [expr {$cx + 17}] [expr {$width - 12}]
        if {$net in $skip} {
            lp::paint_box locali [expr {$cx - 17}] $tap_reach [expr {$cx + 17}] [expr {$width + 4}]
            continue
        }
        lassign [dict get $tracks $net] t1 t2
        if {$net in $above} {
            lp::paint_box locali [expr {$cx - 17}] -4 [expr {$cx + 17}] $t2
        } else {
            lp::paint_box locali [expr {$cx - 17}] $t1 [expr {$cx + 17}] [expr {$width + 4}]
        }
        lp::paint_box mcon [expr {$cx - 17}] [expr {($t1 + $t2) / 2 - 17}] [expr {$cx + 17}] [expr {($t1 + $t2) / 2 + 17}]
    }

    # TRACKS
    dict for {net span} $tracks {
        lassign $span t1 t2
        lassign [dict get $spans $net] s1 s2
        lp::paint_box m1 $s1 $t1 $s2 $t2
        lp::label_box $net m1 $s1 $t1 $s2 $t2
    }

    if {$tap} {
        set y_low $tap_edge
    } else {
        set y_low [lindex [dict get $tracks [lindex $below end]] 0]
    }
    set y_high [expr {$width + $endcap}]
    foreach net $above {
        set y_high [expr {max($y_high, [lindex [dict get $tracks $net] 1])}]
    }
    set found [dict create cell $cell type $type box [list 0 $y_low $x_end $y_high] \
        diffusion [list 0 0 $x_end $width] tracks $tracks spans $spans below $below above $above \
        fingers [llength $fingers] breaks [expr {[llength $islands] - 1}]]
    if {$tap} {
        dict set found tap_edge $tap_edge
    }
    return $found
}

# The top of the tap below a row on the tap with count tracks below it, in internal
# units from the bottom of the diffusion.
proc lp::tap_edge {count} {
    return [expr {-143 - 120 * max($count - 1, 0) - 60 - 35}]
}

# ends holds, for each finger, its choices of {left right} nets. Returns the choice
# for each finger that leaves the fewest places where neighbours differ.
proc lp::fewest_breaks {ends} {
    set cost {}
    set back {}
    set previous {}
    foreach choices $ends {
        set here {}
        set from {}
        foreach choice $choices {
            set best 0
            set best_k -1
            for {set k 0} {$k < [llength $previous]} {incr k} {
                set total [expr {[lindex $cost $k] + ([lindex $previous $k 1] ne [lindex $choice 0])}]
                if {$best_k < 0 || $total < $best} {
                    set best $total
                    set best_k $k
                }
            }
            lappend here $best
            lappend from $best_k
        }
        lappend back $from
        set cost $here
        set previous $choices
    }
    set k 0
    for {set i 1} {$i < [llength $cost]} {incr i} {
        if {[lindex $cost $i] < [lindex $cost $k]} {
            set k $i
        }
    }
    set picked {}
    for {set i [expr {[llength $ends] - 1}]} {$i >= 0} {incr i -1} {
        set picked [linsert $picked 0 [lindex $ends $i $k]]
        set k [lindex $back $i $k]
    }
    return $picked
}
