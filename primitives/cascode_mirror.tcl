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
# With -rows 2 the mirror row is folded into two rows, the second the first with A and
# B swapped (reversed for a ratio other than 1), so both devices are centred on the
# array in x and y. The cascode row is folded the same way beside them (side, which
# auto takes) or kept whole above them (stack). -tap 1 puts the rails of the rows on
# the tap below them instead of a track, and -share 1 lets each cascode row use the
# end dummy of the mirror row beside it. Both also serve a single row, which is then
# drawn as one line of the folded layout.
#
# Returns a dict with the cell, its outer box and {net {x1 y1 x2 y2}} of a metal1
# stretch of each port, in internal units.
proc lp::cascode_mirror {cell type w l fingers cw cl args} {
    set opt [lp::options {ratio 1 cfingers 1 pattern "" cpattern "" diode 0 clearance 0.4 \
        arrange auto nets {g G vc VC in IN out OUT rail VSS} rows 1 tap 0 share 0} $args]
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
    # Magic's full rules keep MV n-diffusion 0.37 um from a p-tap (diff/tap.15b).
    if {$type eq "n" && [lp::grid clearance [dict get $opt clearance]] < 74} {
        lp::refuse clearance [dict get $opt clearance] "NMOS rows keep 0.37 um from their p-tap ring"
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
    set rows [lp::check_count rows [dict get $opt rows] 1 2]
    foreach name {tap share} {
        set value [dict get $opt $name]
        if {$value ni {0 1}} {
            lp::refuse $name $value "$name is 0 or 1"
        }
    }
    if {$rows == 2 || [dict get $opt tap] || [dict get $opt share]} {
        return [lp::folded_mirror $cell $type $w $l $fingers $cw $cl $rows $opt]
    }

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
    set ports [lp::mirror_ports $tracks mirror \
        [list $g mirror $rail mirror $vc cascode $in cascode $out cascode] \
        $arrange $mirror_x $mirror_end $cascode_end]
    return [dict create cell $cell outer [dict get $ring outer] ports $ports arrange $arrange \
        mirror_pattern $pattern cascode_pattern $cpattern]
}

# Labels each net at the end of its track that faces away from the other row, and
# returns the port boxes. A net named twice keeps its first track.
proc lp::mirror_ports {tracks mirror_row nets arrange side_x mirror_end cascode_end} {
    set ports {}
    foreach {net row} $nets {
        if {[dict exists $ports $net]} {
            continue
        }
        lassign [dict get $tracks $row $net] t1 t2
        if {$row eq $mirror_row && $arrange eq "side"} {
            set x1 $side_x
        } elseif {$row eq $mirror_row} {
            set x1 [expr {$mirror_end - 100}]
        } else {
            set x1 [expr {$cascode_end - 100}]
        }
        dict set ports $net [list $x1 $t1 [expr {$x1 + 100}] $t2]
        lp::label_box $net m1 $x1 $t1 [expr {$x1 + 100}] $t2
    }
    return $ports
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

# The second row of a folded pattern.
proc lp::second_row {pattern ratio} {
    if {$ratio == 1} {
        return [string map {A B B A} $pattern]
    }
    return [string reverse $pattern]
}

# One or two mirror rows and their cascodes in one ring, for lp::cascode_mirror -rows 2
# or a single row on the tap or with a shared dummy. Rows in one line have their
# diffusion tops level, and a tap bar runs between lines.
proc lp::folded_mirror {cell type w l fingers cw cl rows opt} {
    set ratio [dict get $opt ratio]
    set cascode_fingers [dict get $opt cfingers]
    set diode [dict get $opt diode]
    set tap [dict get $opt tap]
    set share [dict get $opt share]
    set nets [dict get $opt nets]
    foreach role {g vc in out rail} {
        set $role [dict get $nets $role]
    }
    set base [string range $cell [string length lp_mirror_] end]
    if {$fingers % $rows} {
        lp::refuse fingers $fingers "two rows need an even finger count"
    }
    set arrange [dict get $opt arrange]
    if {$arrange ni {auto stack side}} {
        lp::refuse arrange $arrange "arrange is auto, stack or side"
    }
    if {$arrange eq "auto"} {
        set arrange side
    }
    if {$arrange eq "side" && $cascode_fingers % $rows} {
        lp::refuse cfingers $cascode_fingers "cascodes beside two rows need an even finger count"
    }
    if {$share && $arrange ne "side"} {
        lp::refuse share $share "only cascode rows beside the mirror rows can share a dummy"
    }
    if {$share && $diode} {
        lp::refuse share $share "a shared dummy leaves no gap for the diode link"
    }

    # PATTERNS
    set per_row [expr {$fingers / $rows}]
    set half [string trim [dict get $opt pattern] D]
    if {$half eq ""} {
        set half [lp::mirror_pattern $per_row [expr {$per_row * $ratio}]]
    }
    set counts [lp::letter_counts $half]
    if {[dict get $counts A] != $per_row || [dict get $counts B] != $per_row * $ratio} {
        lp::refuse pattern $half "the first mirror row must hold $per_row A and [expr {$per_row * $ratio}] B fingers"
    }
    set patterns [list D${half}D]
    if {$rows == 2} {
        lappend patterns D[lp::second_row $half $ratio]D
    }
    set chalf [string trim [dict get $opt cpattern] D]
    if {$arrange eq "side"} {
        set cascode_per_row [expr {$cascode_fingers / $rows}]
        if {$chalf eq ""} {
            set chalf [lp::mirror_pattern $cascode_per_row [expr {$cascode_per_row * $ratio}]]
        }
        set cpatterns [list $chalf]
        if {$rows == 2} {
            lappend cpatterns [lp::second_row $chalf $ratio]
        }
    } else {
        if {$chalf eq ""} {
            set chalf [lp::mirror_pattern $cascode_fingers [expr {$cascode_fingers * $ratio}]]
        }
        set cpatterns [list $chalf]
    }
    set counts [lp::letter_counts [join $cpatterns ""]]
    if {[dict get $counts A] * $ratio != [dict get $counts B] || [dict get $counts A] != $cascode_fingers} {
        lp::refuse cpattern $chalf "the cascode rows must hold $cascode_fingers A and [expr {$cascode_fingers * $ratio}] B fingers"
    }

    # ROWS
    # Beside a wider mirror row the cascode drains go below, so the line grows no
    # taller. Where they would reach below the mirror's tap, the cascode row goes on
    # the tap too, and whichever row stands higher reaches down to the other's tap.
    set xa x_${in}
    set xb x_${out}
    set offset [expr {[lp::grid w $w] - [lp::grid cw $cw]}]
    set mirror_order [list -below [list $g $rail] -above [list $xa $xb]]
    set cascode_order [list -below [list $vc $rail] -above [list $xa $xb $in $out]]
    if {$tap} {
        set mirror_order [list -below [list $g] -above [list $xa $xb] -tap 1]
    }
    if {$arrange eq "side" && $cw < $w} {
        set cascode_order [list -below [list $vc $rail $in $out] -above [list $xa $xb]]
    }
    set cascode_low [expr {$offset + [lp::tap_edge 4] + 35}]   ;# lowest drain track
    if {$tap && ($arrange eq "stack" || $cascode_low < [lp::tap_edge 1])} {
        set cascode_order [list -below [list $vc] -above [list $xa $xb $in $out] -tap 1]
        if {$arrange eq "side"} {
            lappend mirror_order -drop [lp::um [expr {max(-$offset, 0)}]]
            lappend cascode_order -drop [lp::um [expr {max($offset, 0)}]]
        }
    }
    set devices [list A [list g $g s $rail d $xa] B [list g $g s $rail d $xb]]
    set mirrors {}
    set k 1
    foreach pattern $patterns {
        lappend mirrors [lp::device_row lp_row_${base}_mirror$k $type $w $l $pattern $devices -rail $rail {*}$mirror_order]
        incr k
    }
    set devices [list A [list g $vc s $xa d $in] B [list g $vc s $xb d $out]]
    set cascodes {}
    set k 1
    foreach pattern $cpatterns {
        set open {}
        if {$share} {
            set open [list -open left]
            append pattern D
        } else {
            set pattern D${pattern}D
        }
        lappend cascodes [lp::device_row lp_row_${base}_cascode$k $type $cw $cl $pattern $devices -rail $rail {*}$cascode_order {*}$open]
        incr k
    }

    # LINES
    # Each line is a list of {row x y}, with y the row's offset within the line.
    set clearance [lp::grid clearance [dict get $opt clearance]]
    set bar 120
    set mirror_width [lindex [dict get [lindex $mirrors 0] box] 2]
    set cascode_width [lindex [dict get [lindex $cascodes 0] box] 2]
    if {$arrange eq "side"} {
        set gap [expr {$share ? 60 : 200}]
        set cascode_x [expr {$mirror_width + $gap}]
        set width [expr {$cascode_x + $cascode_width}]
        set lines {}
        foreach mirror $mirrors cascode $cascodes {
            set offset [expr {[lindex [dict get $mirror diffusion] 3] - [lindex [dict get $cascode diffusion] 3]}]
            lappend lines [list [list $mirror 0 0] [list $cascode $cascode_x $offset]]
        }
    } else {
        set width [expr {max($mirror_width, $cascode_width)}]
        set mirror_x [expr {($width - $mirror_width) / 2}]
        set cascode_x [expr {($width - $cascode_width) / 2}]
        set lines {}
        foreach mirror $mirrors {
            lappend lines [list [list $mirror $mirror_x 0]]
        }
        lappend lines [list [list [lindex $cascodes 0] $cascode_x 0]]
    }

    # A line on the tap sits with its bottom on the ring or on the bar below it.
    set y 0
    set bars {}
    set placed {}
    set previous ""
    foreach line $lines {
        set bottom ""
        set top ""
        foreach item $line {
            lassign $item row x offset
            lassign [dict get $row box] x1 y1 x2 y2
            set low [expr {$y1 + $offset}]
            set high [expr {$y2 + $offset}]
            set bottom [expr {$bottom eq "" ? $low : min($bottom, $low)}]
            set top [expr {$top eq "" ? $high : max($top, $high)}]
        }
        if {$tap} {
            set edge [expr {[dict get [lindex $line 0 0] tap_edge] + [lindex $line 0 2]}]
            if {$bottom < $edge} {
                lp::refuse tap $tap "the cascode row reaches below the tap of the mirror row beside it"
            }
        }
        set space [expr {$tap ? 0 : $clearance}]
        if {$previous eq ""} {
            set y [expr {-$bottom}]
        } else {
            lappend bars [expr {$previous + $clearance}]
            set y [expr {$previous + $clearance + $bar + $space - $bottom}]
        }
        foreach item $line {
            lassign $item row x offset
            lappend placed [list $row $x [expr {$y + $offset}]]
        }
        set previous [expr {$y + $top}]
    }
    set hole [list [expr {-$clearance}] [expr {$tap ? 0 : -$clearance}] [expr {$width + $clearance}] \
        [expr {$previous + $clearance}]]

    lp::start_cell $cell
    foreach item $placed {
        lassign $item row x y
        lp::place $cell [dict get $row cell] $x $y
    }
    set ring [lp::guard_ring lp_ring_${base} [expr {$type eq "n" ? "ptap" : "nwell"}] \
        {*}[lmap value $hole {lp::um $value}] -net $rail -tap [lp::um $bar] \
        -bars [lmap value $bars {lp::um $value}]]
    lp::place $cell [dict get $ring cell] 0 0
    load $cell -silent

    # Tracks of each placed row by role: mirror1, mirror2, cascode1 and so on.
    set tracks {}
    set spans {}
    foreach item $placed {
        lassign $item row x y
        regexp {_(mirror[12]|cascode[12])$} [dict get $row cell] -> role
        dict for {net span} [dict get $row tracks] {
            dict set tracks $role $net [lp::shift $span $y]
        }
        dict set spans $role [list $x [expr {$x + [lindex [dict get $row box] 2]}]]
    }

    # RAIL TO RING
    foreach role [dict keys $tracks] {
        if {![dict exists $tracks $role $rail]} {
            continue
        }
        lassign [dict get $spans $role] x1 x2
        set sides both
        if {$arrange eq "side"} {
            set sides [expr {[string match mirror* $role] ? "left" : "right"}]
        }
        lp::tie_to_ring $ring [dict get $tracks $role $rail] $x1 $x2 $sides
    }

    # LINKS
    # Metal2 columns 0.6 um apart join the rows' tracks of each net, over the left end
    # of the mirror rows and, beside, over the right end of the cascode rows.
    lassign [dict get $spans cascode1] cascode_left cascode_end
    lassign [dict get $spans mirror1] mirror_left mirror_end
    if {$arrange eq "side"} {
        for {set k 1} {$k <= $rows} {incr k} {
            foreach net [list $xa $xb] {
                lassign [dict get $tracks mirror$k $net] y1 y2
                lp::paint_box m1 $mirror_end $y1 $cascode_left $y2
            }
        }
        if {$rows == 2} {
            set column [expr {$mirror_left + 60}]
            foreach net [list $g $xa $xb] {
                lp::link [dict get $tracks mirror1 $net] [dict get $tracks mirror2 $net] $column
                incr column 120
            }
            set column [expr {$cascode_end - 60}]
            foreach net [list $vc $in $out] {
                lp::link [dict get $tracks cascode1 $net] [dict get $tracks cascode2 $net] $column
                incr column -120
            }
        }
        if {$diode} {
            set column [expr {$mirror_end + $gap / 2}]
            lassign [dict get $tracks mirror1 $g] y1 y2
            lp::paint_box m1 $mirror_end $y1 [expr {$column + 32}] $y2
            lassign [dict get $tracks cascode1 $in] y1 y2
            lp::paint_box m1 [expr {$column - 32}] $y1 $cascode_left $y2
            lp::link [dict get $tracks mirror1 $g] [dict get $tracks cascode1 $in] $column
        }
    } else {
        set column [expr {max($mirror_left, $cascode_left) + 60}]
        if {$rows == 2} {
            lp::link [dict get $tracks mirror1 $g] [dict get $tracks mirror2 $g] $column
        }
        incr column 120
        foreach net [list $xa $xb] {
            if {$rows == 2} {
                lp::link [dict get $tracks mirror1 $net] [dict get $tracks mirror2 $net] $column
            }
            lp::link [dict get $tracks mirror$rows $net] [dict get $tracks cascode1 $net] $column
            incr column 120
        }
        if {$diode} {
            lp::link [dict get $tracks mirror1 $g] [dict get $tracks cascode1 $in] $column
        }
    }

    # PORTS
    set ports [lp::mirror_ports $tracks mirror1 \
        [list $g mirror1 $vc cascode1 $in cascode1 $out cascode1] \
        $arrange $mirror_left $mirror_end $cascode_end]
    if {[dict exists $tracks mirror1 $rail]} {
        lassign [dict get $tracks mirror1 $rail] t1 t2
        set box [list $mirror_left $t1 [expr {$mirror_left + 100}] $t2]
        if {$arrange ne "side"} {
            set box [list [expr {$mirror_end - 100}] $t1 $mirror_end $t2]
        }
    } elseif {[dict exists $tracks cascode1 $rail]} {
        lassign [dict get $tracks cascode1 $rail] t1 t2
        set box [list [expr {$cascode_end - 100}] $t1 $cascode_end $t2]
    } else {
        lassign [dict get $ring outer] x1 y1
        set box [list $x1 $y1 [expr {$x1 + $bar}] [expr {$y1 + $bar}]]
    }
    dict set ports $rail $box
    lp::label_box $rail m1 {*}$box
    return [dict create cell $cell outer [dict get $ring outer] ports $ports arrange $arrange \
        mirror_pattern $patterns cascode_pattern $cpatterns]
}
