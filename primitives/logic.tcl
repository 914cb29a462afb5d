source [file join [file dirname [info script]] lib.tcl]

namespace eval lp {
    variable logic_defaults {
        inv   {p 1.5 n 0.75 l 0.5}
        nand2 {p 1.5 n 1.5 l 0.5}
        nor2  {p 3 n 0.75 l 0.5}
        dffr  {p 1 n 0.5 l 0.5}
    }

    # Row frame, in internal units from the bottom edge. The gate contacts of the
    # gap sit on two metal1 tracks, low and high, between the NMOS and the PMOS.
    variable logic_row {
        height 1409
        side 66
        vss_tap {0 58}
        vss_rail {0 80}
        vdd_tap {1285 1343}
        vdd_rail {1285 1409}
        well 500
        n_top 432
        low 487
        high 567
        p_bottom 631
    }

    variable logic_frame {}
}

# One 3.3 V static CMOS cell of the given function (inv, nand2, nor2, dffr) in the
# shared row, with -p, -n and -l in um. Returns a dict with the cell, its box, the
# pins as {net {x1 y1 x2 y2}} and the rails as boxes, all in internal units (5 nm).
# The row form, -margin 0.15, is for cells that abut in a row and stand in no ring of
# their own. Its diffusion and n-tap keep only half the MV diffusion spacing from the
# side edges, so the n-well must be drawn 0.18 um further out at both ends of the row.
proc lp::logic {cell function args} {
    variable logic_defaults
    variable logic_row
    variable logic_frame

    lp::check_cell cell $cell lp_logic_
    if {![dict exists $logic_defaults $function]} {
        lp::refuse function $function "the function is one of [join [dict keys $logic_defaults] {, }]"
    }
    set opt [lp::options [dict merge [dict get $logic_defaults $function] {margin 0.33}] $args]
    set wp [lp::check_width p [dict get $opt p]]
    set wn [lp::check_width n [dict get $opt n]]
    set length [lp::check_length l [dict get $opt l]]
    set margin [lp::grid margin [dict get $opt margin]]
    if {$margin < 30} {
        lp::refuse margin [dict get $opt margin] "under 0.15 um, half the 0.3 um MV diffusion spacing of two abutted cells"
    }
    lassign [lp::logic_widest $function] most_p most_n
    if {$wp > $most_p} {
        lp::refuse p [dict get $opt p] "wider than [expr {$most_p / 200.0}] um, the widest PMOS a $function cell holds"
    }
    if {$wn > $most_n} {
        lp::refuse n [dict get $opt n] "wider than [expr {$most_n / 200.0}] um, the widest NMOS a $function cell holds"
    }

    set plan [lp::logic_plan $function]
    lp::start_cell $cell
    lp::logic_devices $plan $wp $wn $length $margin
    lp::logic_wire_$function

    set width [dict get $logic_frame width]
    set height [dict get $logic_row height]
    set rails {}
    foreach net {VSS VDD} span [list [dict get $logic_row vss_rail] [dict get $logic_row vdd_rail]] {
        dict set rails $net [list 0 [lindex $span 0] $width [lindex $span 1]]
    }
    return [dict create cell $cell function $function p [dict get $opt p] n [dict get $opt n] \
        l [dict get $opt l] margin [dict get $opt margin] width $width height $height box [list 0 0 $width $height] \
        pins [dict get $logic_frame pins] rails $rails]
}

# Widest PMOS and NMOS (internal units) that the row holds. The flip-flop needs
# three metal1 tracks between the PMOS and the VDD rail for the clock phases and RN,
# and one between the NMOS and the VSS rail for A.
proc lp::logic_widest {function} {
    variable logic_row
    dict with logic_row {}
    set most_p [expr {[lindex $vdd_tap 0] - 54 - $p_bottom}]
    set most_n [expr {$n_top - [lindex $vss_tap 1] - 74}]
    if {$function eq "dffr"} {
        set most_p [expr {[lindex $vdd_rail 0] - 28 - 26 - 224 - $p_bottom}]
        set most_n [expr {$n_top - ([lindex $vss_rail 1] + 28 + 26 + 55)}]
    }
    return [list $most_p $most_n]
}

# PLANS
# A plan lists the source/drain strips and the gates between them, left to right.
# A strip names its PMOS and NMOS net; "-" is an uncontacted series node, and two
# nets are a diffusion break. A gate names one net, or a PMOS and an NMOS net for
# split poly, and the rows of its poly contacts: low and high in the gap, above
# the PMOS and below the NMOS.
proc lp::logic_plan {function} {
    switch $function {
        inv {
            set strips {{p VDD n VSS} {p Y n Y}}
            set gates {{net A at low}}
        }
        nand2 {
            set strips {{p VDD n Y} {p Y n -} {p VDD n VSS}}
            set gates {{net A at low} {net B at low}}
        }
        nor2 {
            set strips {{p VDD n VSS} {p - n Y} {p Y n VSS}}
            set gates {{net A at low} {net B at low}}
        }
        dffr {
            set strips {
                {p CB n CB} {p VDD n VSS} {p {C R} n {C R}} {p VDD n VSS} {p - n -} {p A n A}
                {p - n -} {p VDD n VSS} {p - n B} {p {B VDD} n {VSS Y}} {p Y n -} {p VDD n VSS}
                {p - n -} {p T n T} {p - n -} {p VDD n VSS} {p Q n Q}
            }
            set gates {
                {net CLK at low} {net CB at above} {net RN at above} {net D at high}
                {p C n CB at {p above n below}} {p CB n C at {p above n below}} {net B at high}
                {net A at below} {net R at low} {net T at low} {net RN at above} {net A at below}
                {p CB n C at {p above n below}} {p C n CB at {p above n below}} {net Y at high}
                {net Y at high}
            }
        }
    }
    return [dict create strips $strips gates $gates]
}

# DEVICES
# Diffusion keeps 0.33 um from the side edges, so that the n-well, which runs to the
# edges, encloses the PMOS and the n-tap by the HV margin in a cell standing alone.
proc lp::logic_devices {plan wp wn length {margin ""}} {
    variable logic_row
    variable logic_frame
    dict with logic_row {}
    if {$margin ne ""} {
        set side $margin
    }

    # The thick-oxide marker (HVI) reaches 0.185 um below the NMOS and 0.565 um up
    # from the p-tap. Magic closes gaps in it below 0.69 um and the deck wants 0.7 um,
    # so an NMOS that would leave a gap of 0.695 um is moved down one grid step.
    set n_bottom [expr {$n_top - $wn}]
    if {$n_bottom - 37 - 113 == 139} {
        incr n_top -1
        incr n_bottom -1
    }
    set p_top [expr {$p_bottom + $wp}]
    set rows [dict create low $low high $high \
        below [expr {$n_bottom - 55}] below2 [expr {$n_bottom - 135}] \
        above [expr {$p_top + 64}] above2 [expr {$p_top + 144}] above3 [expr {$p_top + 224}]]

    # COLUMN PLACES
    # A strip is 0.265 um at a row end, 0.29 um between two gates and 0.83 um across a
    # diffusion break, and its 0.17 um contact stands 0.055 um from the gate.
    set strips [dict get $plan strips]
    set gates [dict get $plan gates]
    set last [llength $gates]
    set islands {p {} n {}}
    set start [dict create p $side n $side]
    set contacts {}
    set gate_x {}
    set x $side
    for {set k 0} {$k <= $last} {incr k} {
        set strip [lindex $strips $k]
        set broken [expr {[llength [dict get $strip p]] == 2 || [llength [dict get $strip n]] == 2}]
        foreach type {p n} {
            set nets [dict get $strip $type]
            if {$k == 0} {
                set places [list [expr {$x + 25}]]
            } elseif {$k == $last} {
                set places [list [expr {$x + 28}]]
            } elseif {!$broken} {
                set places [list [expr {$x + 29}]]
            } elseif {[llength $nets] == 2} {
                set places [list [expr {$x + 28}] [expr {$x + 138}]]
                dict lappend islands $type [list [dict get $start $type] [expr {$x + 53}]]
                dict set start $type [expr {$x + 113}]
            } else {
                set places [list [expr {$x + 83}]]
            }
            foreach net $nets place $places {
                if {$net ne "-"} {
                    dict lappend contacts $k,$type [list $place $net]
                }
            }
        }
        if {$k == 0 || $k == $last} {
            incr x 53
        } elseif {$broken} {
            incr x 166
        } else {
            incr x 58
        }
        if {$k < $last} {
            lappend gate_x [list $x [expr {$x + $length}]]
            incr x $length
        }
    }
    foreach type {p n} {
        dict lappend islands $type [list [dict get $start $type] $x]
    }
    set width [expr {$x + $side}]
    set logic_frame [dict create width $width n_bottom $n_bottom n_top $n_top p_top $p_top rows $rows \
        gates [lmap span $gate_x {expr {([lindex $span 0] + [lindex $span 1]) / 2}}] \
        contacts $contacts pins {}]

    # WELL, TAPS AND RAILS
    lp::paint_box nwell 0 $well $width $height
    lassign $vss_tap t1 t2
    lp::paint_box mvpsd 0 $t1 $width $t2
    lp::paint_box locali 0 $t1 $width $t2
    lp::paint_box m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    lp::paint_box mvpsc 24 [expr {$t1 + 12}] [expr {$width - 24}] [expr {$t2 - 12}]
    lp::paint_box mcon 24 [expr {$t1 + 12}] [expr {$width - 24}] [expr {$t2 - 12}]
    lassign $vdd_tap t1 t2
    lp::paint_box mvnsd $side $t1 [expr {$width - $side}] $t2
    lp::paint_box locali 0 $t1 $width $t2
    lp::paint_box m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
    lp::paint_box mvnsc [expr {$side + 24}] [expr {$t1 + 12}] [expr {$width - $side - 24}] [expr {$t2 - 12}]
    lp::paint_box mcon [expr {$side + 24}] [expr {$t1 + 12}] [expr {$width - $side - 24}] [expr {$t2 - 12}]
    lp::label_box VSS m1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
    lp::label_box VDD m1 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]

    # DIFFUSION
    foreach span [dict get $islands n] {
        lp::paint_box mvndiff [lindex $span 0] $n_bottom [lindex $span 1] $n_top
    }
    foreach span [dict get $islands p] {
        lp::paint_box mvpdiff [lindex $span 0] $p_bottom [lindex $span 1] $p_top
    }

    # GATES
    # Split poly breaks in the gap, so its contacts go above the PMOS and below the NMOS.
    foreach gate $gates span $gate_x {
        lassign $span g1 g2
        set cx [expr {($g1 + $g2) / 2}]
        set low_end [expr {$n_bottom - 26}]
        set high_end [expr {$p_top + 26}]
        if {[dict exists $gate net]} {
            set y [dict get $rows [dict get $gate at]]
            set low_end [expr {min($low_end, $y - 27)}]
            set high_end [expr {max($high_end, $y + 27)}]
            lp::paint_box poly $g1 $low_end $g2 $high_end
            lp::logic_poly_contact $cx $y
        } else {
            set y_p [dict get $rows [dict get $gate at p]]
            set y_n [dict get $rows [dict get $gate at n]]
            lp::paint_box poly $g1 [expr {min($low_end, $y_n - 27)}] $g2 [expr {$n_top + 26}]
            lp::paint_box poly $g1 [expr {$p_bottom - 26}] $g2 [expr {max($high_end, $y_p + 27)}]
            lp::logic_poly_contact $cx $y_n
            lp::logic_poly_contact $cx $y_p
        }
    }

    # SOURCE AND DRAIN CONTACTS
    dict for {place found} $contacts {
        lassign [split $place ,] k type
        if {$type eq "n"} {
            lassign [list mvndc $n_bottom $n_top VSS] contact y1 y2 rail
        } else {
            lassign [list mvpdc $p_bottom $p_top VDD] contact y1 y2 rail
        }
        foreach item $found {
            lassign $item cx net
            lp::paint_box locali [expr {$cx - 17}] [expr {$y1 - 4}] [expr {$cx + 17}] [expr {$y2 + 4}]
            if {$net eq $rail && $type eq "n"} {
                lp::paint_box locali [expr {$cx - 17}] [lindex $vss_tap 0] [expr {$cx + 17}] $y2
            } elseif {$net eq $rail} {
                lp::paint_box locali [expr {$cx - 17}] $y1 [expr {$cx + 17}] [lindex $vdd_tap 1]
            }
            lp::paint_box $contact [expr {$cx - 17}] [expr {$y1 + 12}] [expr {$cx + 17}] [expr {$y2 - 12}]
        }
    }

    # A strip with one net on both diffusions at one place is joined straight across the gap.
    for {set k 0} {$k <= $last} {incr k} {
        if {![dict exists $contacts $k,p] || ![dict exists $contacts $k,n]} {
            continue
        }
        foreach up [dict get $contacts $k,p] {
            foreach down [dict get $contacts $k,n] {
                if {$up eq $down && [lindex $up 1] ni {VDD VSS}} {
                    set cx [lindex $up 0]
                    lp::paint_box locali [expr {$cx - 17}] $n_top [expr {$cx + 17}] $p_bottom
                }
            }
        }
    }
}

# A 0.17 um poly contact with a local interconnect pad of 0.17 by 0.34 um, large
# enough for the li.6 minimum area.
proc lp::logic_poly_contact {x y} {
    lp::paint_box locali [expr {$x - 17}] [expr {$y - 34}] [expr {$x + 17}] [expr {$y + 34}]
    lp::paint_box pc [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
}

# WIRING HELPERS

proc lp::logic_y {row} {
    variable logic_frame
    return [dict get $logic_frame rows $row]
}

proc lp::logic_gate {k} {
    variable logic_frame
    return [lindex [dict get $logic_frame gates] $k]
}

# Place of the contact of strip k on the PMOS (p) or NMOS (n) side; which picks the
# left (0) or right (1) one of a break.
proc lp::logic_strip {k type {which 0}} {
    variable logic_frame
    return [lindex [dict get $logic_frame contacts $k,$type] $which 0]
}

proc lp::logic_li {x y1 y2} {
    lp::paint_box locali [expr {$x - 17}] [expr {min($y1, $y2) - 17}] [expr {$x + 17}] [expr {max($y1, $y2) + 17}]
}

# A metal1 track on a row, with mcon at each place in points and via1 at each place
# in vias. Its ends reach 0.06 um past an mcon and 0.085 um past a via cut.
proc lp::logic_track {row points {vias {}}} {
    set y [lp::logic_y $row]
    set ends {}
    foreach x $points {
        lappend ends [expr {$x - 29}] [expr {$x + 29}]
    }
    foreach x $vias {
        lappend ends [expr {$x - 32}] [expr {$x + 32}]
    }
    lp::paint_box m1 [tcl::mathfunc::min {*}$ends] [expr {$y - 26}] [tcl::mathfunc::max {*}$ends] [expr {$y + 26}]
    foreach x $points {
        lp::paint_box mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
    foreach x $vias {
        lp::paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    }
}

# A signal pin: a metal2 stripe from rail to rail at x, labelled. Router columns
# come down onto it from the channels above and below the row.
proc lp::logic_pin {net x} {
    variable logic_row
    variable logic_frame
    set box [list [expr {$x - 26}] 0 [expr {$x + 26}] [dict get $logic_row height]]
    lp::paint_box m2 {*}$box
    lp::label_box $net m2 {*}$box
    dict set logic_frame pins $net $box
}

# WIRING

proc lp::logic_wire_inv {} {
    set a [lp::logic_strip 0 p]
    set y [lp::logic_strip 1 p]
    lp::logic_pin A $a
    lp::logic_pin Y $y
    lp::logic_track low [list [lp::logic_gate 0]] [list $a]
    lp::logic_track high [list $y] [list $y]
}

# The B pin stands 0.25 um left of its gate, which leaves room for the Y stripe on
# the right.
proc lp::logic_two_inputs {} {
    set a [lp::logic_gate 0]
    set b [expr {[lp::logic_gate 1] - 50}]
    lp::logic_pin A $a
    lp::logic_pin B $b
    lp::logic_track low [list $a] [list $a]
    lp::logic_track low [list [lp::logic_gate 1]] [list $b]
}

proc lp::logic_wire_nand2 {} {
    variable logic_frame
    set y [lp::logic_strip 2 p]
    lp::logic_two_inputs
    lp::logic_pin Y $y
    set down [lp::logic_strip 0 n]
    set up [lp::logic_strip 1 p]
    lp::logic_li $down [dict get $logic_frame n_bottom] [lp::logic_y high]
    lp::logic_li $up [lp::logic_y high] [dict get $logic_frame p_top]
    lp::logic_track high [list $down $up] [list $y]
}

proc lp::logic_wire_nor2 {} {
    variable logic_frame
    set y [lp::logic_strip 2 p]
    lp::logic_two_inputs
    lp::logic_pin Y $y
    set down [lp::logic_strip 1 n]
    lp::logic_li $down [dict get $logic_frame n_bottom] [lp::logic_y high]
    lp::logic_li $y [lp::logic_y high] [dict get $logic_frame p_top]
    lp::logic_track high [list $down $y] [list $y]
}

# Gate k of the flip-flop are, in order: CLK, CB, RN, D, master (P C, N CB), master
# keeper (P CB, N C), B, A, R, T, RN, A, slave (P CB, N C), slave keeper (P C, N CB),
# Y, Y.
proc lp::logic_wire_dffr {} {
    variable logic_frame
    set n_bottom [dict get $logic_frame n_bottom]
    set p_top [dict get $logic_frame p_top]
    set g {}
    for {set k 0} {$k < 16} {incr k} {
        lappend g [lp::logic_gate $k]
    }

    # PINS
    set clk [lindex $g 0]
    set rn [lindex $g 2]
    set d [lindex $g 3]
    set q [lp::logic_strip 16 p]
    foreach net {CLK D RN Q} x [list $clk $d $rn $q] {
        lp::logic_pin $net $x
    }
    lp::logic_track low [list $clk] [list $clk]
    lp::logic_track high [list $d] [list $d]
    lp::logic_track low [list $q] [list $q]

    # CLOCK PHASES
    # CB and C run on the two tracks above the PMOS. The NMOS halves of the split gates
    # take their phase from a local interconnect drop over the uncontacted strip beside
    # them, which leaves the room below the NMOS to A.
    set cb [lp::logic_strip 0 p]
    set c [lp::logic_strip 2 p 0]
    lp::logic_li $cb $p_top [lp::logic_y above]
    lp::logic_li $c $p_top [lp::logic_y above2]
    set below [lp::logic_y below]
    set drops {}
    foreach {k strip row} {4 4 above 5 6 above2 12 12 above2 13 14 above} {
        set drop [expr {([lindex $g [expr {$strip - 1}]] + [lindex $g $strip]) / 2}]
        set gate [lindex $g $k]
        lp::logic_li $drop $below [lp::logic_y $row]
        lp::paint_box locali [expr {min($drop, $gate) - 17}] [expr {$below - 17}] \
            [expr {max($drop, $gate) + 17}] [expr {$below + 17}]
        dict set drops $k $drop
    }
    foreach k {4 13} {
        lp::logic_li [lindex $g $k] [lp::logic_y above] [lp::logic_y above2]
    }
    lp::logic_track above [list $cb [lindex $g 1] [dict get $drops 4] [lindex $g 5] [lindex $g 12] \
        [dict get $drops 13]]
    lp::logic_track above2 [list $c [lindex $g 4] [dict get $drops 5] [dict get $drops 12] [lindex $g 13]]

    # MASTER
    set a [lp::logic_strip 5 n]
    lp::logic_li $a $n_bottom $below
    lp::logic_track below [list $a [lindex $g 7] [lindex $g 11]]
    set b_n [lp::logic_strip 8 n]
    set b_p [lp::logic_strip 9 p 0]
    lp::logic_li $b_n $n_bottom [lp::logic_y high]
    lp::logic_li $b_p [lp::logic_y high] $p_top
    lp::logic_track high [list [lindex $g 6] $b_n $b_p]

    # SLAVE
    lp::logic_track low [list [lindex $g 9] [lp::logic_strip 13 p]]
    set y_n [lp::logic_strip 9 n 1]
    set y_p [lp::logic_strip 10 p]
    lp::logic_li $y_n $n_bottom [lp::logic_y high]
    lp::logic_li $y_p [lp::logic_y high] $p_top
    lp::logic_track high [list $y_n $y_p [lindex $g 14] [lindex $g 15]]

    # RESET
    foreach k {2 10} {
        lp::logic_li [lindex $g $k] [lp::logic_y above] [lp::logic_y above3]
    }
    lp::logic_track above3 [list $rn [lindex $g 10]] [list $rn]
    lp::logic_track low [list [lp::logic_strip 2 p 1] [lindex $g 8]]
}
