source [file join [file dirname [info script]] device_row.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

# Cascode mirror of two devices, A and B, with fingers of w by l (um) and a ratio set
# by their finger counts. The cascode row, fingers of cw by cl, is drawn above the
# mirror row or beside it (-arrange stack or side; auto takes the smaller ring). The
# rail is the sources, the dummies and the ring: a p-tap ring for NMOS, an n-well ring
# for PMOS.
#
# Nets are given as -nets {g G vc VC in IN out OUT rail VSS}. With -diode 1 the
# mirror gate is joined to IN, the A cascode's drain.
#
# Returns a dict with the cell, its outer box and {net {x1 y1 x2 y2}} of a metal1
# stretch of each port, in internal units.
proc lp::cascode_mirror {cell type w l fingers cw cl args} {
    set opt [lp::options {ratio 1 cfingers 1 pattern "" cpattern "" diode 0 clearance 0.4 \
        arrange auto nets {g G vc VC in IN out OUT rail VSS}} $args]
    lp::check_cell cell $cell lp_mirror_
    lp::check_type type $type
    lp::check_width w $w
    lp::check_length l $l
    lp::check_width cw $cw
    # A wider finger would leave the middle of its row more than 15 um from a tap.
    foreach {name value} [list w $w cw $cw] {
        if {$value > 24} {
            lp::refuse $name $value "wider than 24 um"
        }
    }
    set cascode_length [lp::check_length cl $cl]
    if {$cascode_length < 800} {
        lp::refuse cl $cl "a cascode shorter than 4 um carries too much substrate current"
    }
    set fingers [lp::check_count fingers $fingers 1 200]
    set ratio [lp::check_count ratio [dict get $opt ratio] 1 16]
    set cascode_fingers [lp::check_count cfingers [dict get $opt cfingers] 1 50]
    set diode [dict get $opt diode]
    if {$diode ni {0 1}} {
        lp::refuse diode $diode "diode is 0 or 1"
    }
    set nets [dict get $opt nets]
    if {[llength $nets] % 2} {
        lp::refuse nets $nets "nets is a dict of g, vc, in, out and rail"
    }
    foreach role {g vc in out rail} {
        if {![dict exists $nets $role]} {
            lp::refuse nets $nets "no $role net"
        }
        set $role [lp::check_net "nets.$role" [dict get $nets $role]]
    }
    set base [string range $cell [string length lp_mirror_] end]

    # PATTERNS
    # A has fingers, B has ratio times as many. Equal counts divisible by 4 give
    # AABBBBAA groups, whose outer strips are all on the rail.
    set pattern [dict get $opt pattern]
    if {$pattern eq ""} {
        set pattern [lp::mirror_pattern $fingers [expr {$fingers * $ratio}]]
    }
    set cpattern [dict get $opt cpattern]
    if {$cpattern eq ""} {
        set cpattern D[lp::mirror_pattern $cascode_fingers [expr {$cascode_fingers * $ratio}]]D
    }
    if {[string first D $pattern] != 0} {
        set pattern D${pattern}D
    }
    set counts [lp::letter_counts $pattern]
    if {[dict get $counts A] != $fingers || [dict get $counts B] != $fingers * $ratio} {
        lp::refuse pattern $pattern "the mirror row must hold $fingers A and [expr {$fingers * $ratio}] B fingers"
    }
    set counts [lp::letter_counts $cpattern]
    if {[dict get $counts A] * $ratio != [dict get $counts B]} {
        lp::refuse cpattern $cpattern "the cascode row must hold B and A fingers in the ratio $ratio"
    }

    # ROWS
    set xa x_${in}
    set xb x_${out}
    set mirror [lp::device_row lp_row_${base}_mirror $type $w $l $pattern \
        [list A [list g $g s $rail d $xa] B [list g $g s $rail d $xb]] -rail $rail -below [list $g $rail]]
    set cascode [lp::device_row lp_row_${base}_cascode $type $cw $cl $cpattern \
        [list A [list g $vc s $xa d $in] B [list g $vc s $xb d $out]] -rail $rail \
        -below [list $vc $rail] -above [list $xa $xb $in $out]]

    lassign [dict get $mirror box] mx1 my1 mx2 my2
    lassign [dict get $cascode box] cx1 cy1 cx2 cy2
    set mirror_width [expr {$mx2 - $mx1}]
    set cascode_width [expr {$cx2 - $cx1}]
    set clearance [lp::grid clearance [dict get $opt clearance]]
    set tap 120
    set gap 200

    # ARRANGEMENT
    # Stacked, the cascode row sits above a tap bar over the mirror row. Side by side,
    # the two rows have their diffusion tops level, so that the cascode source tracks
    # of both rows line up and join straight across the gap.
    set top_offset [expr {[lindex [dict get $mirror diffusion] 3] - [lindex [dict get $cascode diffusion] 3]}]
    set stacked_area [expr {max($mirror_width, $cascode_width) * \
        ($my2 - $my1 + $cy2 - $cy1 + $tap + 2 * $clearance)}]
    set side_area [expr {($mirror_width + $gap + $cascode_width) * \
        (max($my2, $cy2 + $top_offset) - min($my1, $cy1 + $top_offset))}]
    set arrange [dict get $opt arrange]
    if {$arrange ni {auto stack side}} {
        lp::refuse arrange $arrange "arrange is auto, stack or side"
    }
    if {$arrange eq "auto"} {
        set arrange [expr {$side_area < $stacked_area ? "side" : "stack"}]
    }
    set bars {}
    if {$arrange eq "stack"} {
        set width [expr {max($mirror_width, $cascode_width)}]
        set mirror_x [expr {($width - $mirror_width) / 2}]
        set cascode_x [expr {($width - $cascode_width) / 2}]
        set bar_y [expr {$my2 + $clearance}]
        set cascode_y [expr {$bar_y + $tap + $clearance - $cy1}]
        set bars [lp::um $bar_y]
        set box [list 0 $my1 $width [expr {$cascode_y + $cy2}]]
    } else {
        set mirror_x 0
        set cascode_x [expr {$mirror_width + $gap}]
        set cascode_y $top_offset
        set box [list 0 [expr {min($my1, $cy1 + $cascode_y)}] [expr {$cascode_x + $cascode_width}] \
            [expr {max($my2, $cy2 + $cascode_y)}]]
    }

    lp::start_cell $cell
    lp::place $cell [dict get $mirror cell] $mirror_x 0
    lp::place $cell [dict get $cascode cell] $cascode_x $cascode_y
    set ring [lp::ring_around lp_ring_${base} [expr {$type eq "n" ? "ptap" : "nwell"}] $box \
        [dict get $opt clearance] -net $rail -tap [lp::um $tap] -bars $bars]
    lp::place $cell [dict get $ring cell] 0 0
    load $cell -silent

    set mirror_end [expr {$mirror_x + $mirror_width}]
    set cascode_end [expr {$cascode_x + $cascode_width}]
    set tracks {}
    dict for {net span} [dict get $mirror tracks] {
        dict set tracks mirror $net $span
    }
    dict for {net span} [dict get $cascode tracks] {
        dict set tracks cascode $net [lp::shift $span $cascode_y]
    }

    # RAIL TO RING
    # Side by side, each row reaches the ring on its outer side only.
    if {$arrange eq "stack"} {
        lp::tie_to_ring $ring [dict get $tracks mirror $rail] $mirror_x $mirror_end
        lp::tie_to_ring $ring [dict get $tracks cascode $rail] $cascode_x $cascode_end
    } else {
        lp::tie_to_ring $ring [dict get $tracks mirror $rail] $mirror_x $mirror_end left
        lp::tie_to_ring $ring [dict get $tracks cascode $rail] $cascode_x $cascode_end right
    }

    # CASCODE SOURCES AND DIODE
    if {$arrange eq "stack"} {
        # Metal2 columns sit over the left end of the narrower row, 0.6 um apart.
        set column [expr {max($mirror_x, $cascode_x) + 60}]
        set links [list $xa $xa $xb $xb]
        if {$diode} {
            lappend links $g $in
        }
        foreach {low high} $links {
            lp::link [dict get $tracks mirror $low] [dict get $tracks cascode $high] $column
            incr column 120
        }
    } else {
        foreach net [list $xa $xb] {
            lassign [dict get $tracks mirror $net] y1 y2
            lp::paint_box m1 $mirror_end $y1 $cascode_x $y2
        }
        if {$diode} {
            # The gate track and the IN track each reach into the gap, where a metal2
            # column joins them.
            set column [expr {$mirror_end + $gap / 2}]
            lassign [dict get $tracks mirror $g] y1 y2
            lp::paint_box m1 $mirror_end $y1 [expr {$column + 32}] $y2
            lassign [dict get $tracks cascode $in] y1 y2
            lp::paint_box m1 [expr {$column - 32}] $y1 $cascode_x $y2
            lp::link [dict get $tracks mirror $g] [dict get $tracks cascode $in] $column
        }
    }

    # PORTS
    # Each port is labelled at the end of its track that faces away from the other row.
    set ports {}
    foreach {net row} [list $g mirror $rail mirror $vc cascode $in cascode $out cascode] {
        if {[dict exists $ports $net]} {
            continue
        }
        lassign [dict get $tracks $row $net] t1 t2
        if {$row eq "mirror" && $arrange eq "side"} {
            set x1 $mirror_x
        } elseif {$row eq "mirror"} {
            set x1 [expr {$mirror_end - 100}]
        } else {
            set x1 [expr {$cascode_end - 100}]
        }
        dict set ports $net [list $x1 $t1 [expr {$x1 + 100}] $t2]
        lp::label_box $net m1 $x1 $t1 [expr {$x1 + 100}] $t2
    }
    return [dict create cell $cell outer [dict get $ring outer] ports $ports arrange $arrange \
        mirror_pattern $pattern cascode_pattern $cpattern]
}

proc lp::letter_counts {pattern} {
    set counts {A 0 B 0}
    foreach letter [split $pattern ""] {
        dict incr counts $letter
    }
    return $counts
}

# Interleave a A fingers and b B fingers as evenly as possible.
proc lp::mirror_pattern {a b} {
    if {$a == $b && $a % 4 == 0} {
        return [string repeat AABBBBAA [expr {$a / 4}]]
    }
    if {$a == $b && $a % 2 == 0} {
        return [string repeat ABBA [expr {$a / 2}]]
    }
    set pattern ""
    set placed_a 0
    set placed_b 0
    while {$placed_a + $placed_b < $a + $b} {
        if {$placed_a < $a && ($placed_b >= $b || $placed_a * $b <= $placed_b * $a)} {
            append pattern A
            incr placed_a
        } else {
            append pattern B
            incr placed_b
        }
    }
    return $pattern
}
