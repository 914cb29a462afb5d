source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

# Parallel res_high_po strips of width w and body length l (um), side by side in the
# order of pattern, inside a p-tap ring. Letter D is a dummy strip with both ends on
# the rail. Every other letter is one resistor made of its strips, given in nets as
# {p NET n NET}. With -join series a letter's strips are chained end to end in pattern
# order from p to n; with -join parallel all of them run from p to n.
#
# With -ring 0 no ring is drawn, so that the array can share the ring of its block.
# The block must then tie the rail rows to that ring. With -rows shared all letters
# share one metal1 row at each end, which needs each letter's strips side by side;
# a port is then a stub over its own strip end and does not run to the array's edge.
#
# Returns a dict with the cell, its outer box, {net {x1 y1 x2 y2}} of a metal1
# stretch of each port and the {y1 y2} of the two rail rows, in internal units.
proc lp::res_array {cell w l pattern nets args} {
    set opt [lp::options {join series rail VSS clearance 0.6 ring 1 rows letter} $args]
    lp::check_cell cell $cell lp_res_
    set width [lp::grid w $w]
    if {$w ni {0.35 0.69 1.41 2.85 5.73}} {
        lp::refuse w $w "res_high_po comes in widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um"
    }
    # l is the model's length. Magic adds 0.08 um at each contact end when it
    # extracts the strip, so the body is drawn that much shorter.
    set body [expr {[lp::grid l $l] - 32}]
    if {$l < 0.5 || $l > 100} {
        lp::refuse l $l "outside 0.5 to 100 um"
    }
    set join [dict get $opt join]
    if {$join ni {series parallel}} {
        lp::refuse join $join "join is series or parallel"
    }
    set rail [lp::check_net rail [dict get $opt rail]]
    set with_ring [dict get $opt ring]
    if {$with_ring ni {0 1}} {
        lp::refuse ring $with_ring "ring is 0 or 1"
    }
    lp::check_pattern $pattern $nets strip {p n}
    set letters [lsearch -all -inline -not [lsort -unique [split $pattern ""]] D]
    set shared [dict get $opt rows]
    if {$shared ni {letter shared}} {
        lp::refuse rows $shared "rows is letter or shared"
    }
    set shared [expr {$shared eq "shared"}]
    if {$shared} {
        foreach letter $letters {
            set first [string first $letter $pattern]
            set last [string last $letter $pattern]
            if {[string range $pattern $first $last] ne [string repeat $letter [expr {$last - $first + 1}]]} {
                lp::refuse pattern $pattern "shared rows need the strips of $letter side by side"
            }
        }
    }
    set base [string range $cell [string length lp_res_] end]

    set spacing 96      ;# 0.48 um between strips
    set head 432        ;# the contact end of a strip
    set pitch [expr {$width + $spacing}]
    set track 60
    set step 120

    # STRIP ENDS
    # places holds the letter of each strip and its count among that letter's strips,
    # and strips the nets of its bottom and top ends.
    set places {}
    set count {}
    foreach letter [split $pattern ""] {
        set k [expr {[dict exists $count $letter] ? [dict get $count $letter] : 0}]
        dict set count $letter [expr {$k + 1}]
        lappend places [list $letter $k]
    }
    set strips {}
    set joints {}
    foreach place $places {
        lassign $place letter k
        if {$letter eq "D"} {
            lappend strips [list $rail $rail]
            continue
        }
        set total [dict get $count $letter]
        set p [dict get $nets $letter p]
        set n [dict get $nets $letter n]
        if {$join eq "parallel"} {
            lappend strips [list $p $n]
            continue
        }
        # Joint j, between strips j and j + 1 of a letter, lies at the top for even j.
        # The first strip's free end is p and the last one's is n.
        set top ""
        set bottom ""
        if {$k < $total - 1} {
            set [expr {$k % 2 ? "bottom" : "top"}] ${letter}_j$k
            lappend joints ${letter}_j$k
        }
        if {$k > 0} {
            set [expr {($k - 1) % 2 ? "bottom" : "top"}] ${letter}_j[expr {$k - 1}]
        }
        if {$bottom eq "" && $k == 0} {
            set bottom $p
        }
        foreach side {bottom top} {
            if {[set $side] eq ""} {
                set $side $n
            }
        }
        lappend strips [list $bottom $top]
    }

    # A joint must not take the name of a port, or the two would be joined.
    dict for {letter roles} $nets {
        dict for {role net} $roles {
            if {$net in $joints || $net eq $rail && $letter in $letters} {
                lp::refuse nets $nets "net $net is also the name of a joint or the rail"
            }
        }
    }

    # TRACK ROWS
    # Each letter has one row of metal1 at each end, for its joints and ports, and the
    # rail has one more. Shared rows put every letter on one row, keyed by the empty name.
    set rows [concat [expr {$shared ? [list {}] : $letters}] [list $rail]]
    set row_of {}
    foreach place $places strip $strips {
        set row [expr {[lindex $place 0] eq "D" ? $rail : ($shared ? "" : [lindex $place 0])}]
        foreach net $strip {
            dict set row_of $net $row
        }
    }
    set index 0
    foreach row $rows {
        dict set low $row [list [expr {-$head - 80 - $step * $index - $track}] [expr {-$head - 80 - $step * $index}]]
        dict set high $row [list [expr {$body + $head + 80 + $step * $index}] [expr {$body + $head + 80 + $step * $index + $track}]]
        incr index
    }
    set x_end [expr {[string length $pattern] * $pitch - $spacing}]

    lp::start_cell $cell

    # STRIPS
    # Each end is 2.16 um of contact, which Magic fills with the slotted contact.
    set spans {}
    set x 0
    foreach strip $strips {
        lassign $strip bottom top
        set x2 [expr {$x + $width}]
        lp::paint_box xhrpoly $x 0 $x2 $body
        lp::paint_box xpc $x -$head $x2 0
        lp::paint_box xpc $x $body $x2 [expr {$body + $head}]
        foreach {net side} [list $bottom low $top high] {
            set row [dict get $row_of $net]
            lassign [dict get [set $side] $row] t1 t2
            set middle [expr {($x + $x2) / 2}]
            if {$side eq "low"} {
                lp::paint_box locali $x $t1 $x2 0
            } else {
                lp::paint_box locali $x $body $x2 $t2
            }
            lp::paint_box mcon [expr {$middle - 17}] [expr {($t1 + $t2) / 2 - 17}] [expr {$middle + 17}] [expr {($t1 + $t2) / 2 + 17}]
            dict lappend spans $side,$net $x $x2
        }
        set x [expr {$x + $pitch}]
    }

    # TRACKS
    # A net's track spans its strips. A port's track runs on to the array's edge, the
    # p end of a chain to the left and the n end to the right.
    set ports {}
    dict for {key xs} $spans {
        lassign [split $key ,] side net
        lassign [dict get [set $side] [dict get $row_of $net]] t1 t2
        set a [tcl::mathfunc::min {*}$xs]
        set b [tcl::mathfunc::max {*}$xs]
        set port [expr {$net ni $joints}]
        if {$shared && $net ne $rail} {
            lp::paint_box m1 $a $t1 $b $t2
            if {$port} {
                dict set ports $net [list $a $t1 $b $t2]
                lp::label_box $net m1 $a $t1 $b $t2
            }
            continue
        }
        if {$net eq $rail || ($port && $join eq "parallel")} {
            set a 0
            set b $x_end
        } elseif {$port && [lp::is_p $nets $net]} {
            set a 0
        } elseif {$port} {
            set b $x_end
        }
        lp::paint_box m1 $a $t1 $b $t2
        if {$port} {
            set stub [expr {[lp::is_p $nets $net] || $net eq $rail ? 0 : $x_end - 100}]
            dict set ports $net [list $stub $t1 [expr {$stub + 100}] $t2]
            lp::label_box $net m1 $stub $t1 [expr {$stub + 100}] $t2
        }
    }

    # RING
    set box [list 0 [lindex [dict get $low $rail] 0] $x_end [lindex [dict get $high $rail] 1]]
    set rails [list [dict get $low $rail] [dict get $high $rail]]
    if {!$with_ring} {
        return [dict create cell $cell outer $box ports $ports rails $rails]
    }
    set ring [lp::ring_around lp_ring_${base} ptap $box [dict get $opt clearance] -net $rail]
    lp::place $cell [dict get $ring cell] 0 0
    load $cell -silent
    foreach side {low high} {
        lp::tie_to_ring $ring [dict get [set $side] $rail] 0 $x_end
    }
    return [dict create cell $cell outer [dict get $ring outer] ports $ports rails $rails]
}

proc lp::is_p {nets net} {
    dict for {letter roles} $nets {
        if {[dict get $roles p] eq $net} {
            return 1
        }
    }
    return 0
}
