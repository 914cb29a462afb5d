source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. .. primitives device_row.tcl]
source [file join [file dirname [info script]] .. .. primitives guard_ring.tcl]

# Place child upside down, its origin at (x, y), so that its tracks face down.
proc lp::place_flipped {parent child x y} {
    load $parent -silent
    snap internal
    box values $x $y $x $y
    getcell $child v child 0 0
    return $child
}

# The span of a row's track once the row is placed dy up, flipped or not.
proc track {row net dy {flip 0}} {
    lassign [dict get $row tracks $net] y1 y2
    if {$flip} {
        return [list [expr {$dy - $y2}] [expr {$dy - $y1}]]
    }
    return [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
}

proc middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
}

# MIRROR SEGMENTS
# Each mirror device is six 10/20 um segments in series, one letter each. Segment k
# of A and of B sit side by side in one row, so no segment pair has a y offset. A
# stands left of B for segments 1, 4 and 5 and right for 2, 3 and 6, and the pairs
# are spread so that both chains share one centre in x too.
set letters {A1 A A2 B A3 C A4 E A5 F A6 G B1 H B2 I B3 J B4 K B5 L B6 M}
set segments {}
foreach chain {A B} {
    set inner [string tolower s$chain]
    for {set k 1} {$k <= 6} {incr k} {
        set source [expr {$k == 1 ? "VDD" : "$inner[expr {$k - 1}]"}]
        set drain [expr {$k == 6 ? "X$chain" : "$inner$k"}]
        dict set segments [dict get $letters $chain$k] [list g IN s $source d $drain]
    }
}
proc row_pattern {order} {
    set pattern D
    foreach segment $order {
        append pattern [dict get $::letters $segment]
    }
    return ${pattern}D
}

# CHANNEL LEVELS
# Both rows face one channel of five track levels, counted up from the lower row. The
# source and drain strips of the two rows stand 0.3 um apart in x, so a lower-row net
# must lie below the upper-row net of each neighbouring strip, or their local
# interconnect would meet. sa3 and sb3 have a strip in each row and are joined along
# their level. XA and XB leave their strips for metal3.
set lower_levels {sa1 0 sa2 0 sb1 1 sb2 1 sb3 1 sa3 2}
set upper_levels {XB 1 sb3 1 sb5 2 sa3 2 sa5 3 sa4 3 XA 3 sb4 4}
set top_level 4
set lower [lp::device_row lp_row_retmirror_lower p 10 20 [row_pattern {A1 B1 B2 A2 B3 A3}] $segments \
    -rail VDD -below {IN VDD} -levels $lower_levels]
set upper [lp::device_row lp_row_retmirror_upper p 10 20 [row_pattern {B6 A6 A5 B5 A4 B4}] $segments \
    -rail VDD -below {IN VDD} -levels [dict map {net level} $upper_levels {expr {$top_level - $level}}]]

# CASCODES AND BIAS DEVICES
set cascode [lp::device_row lp_row_retmirror_cascode p 8 4 DABD \
    {A {g VCR s XA d IN} B {g VCR s XB d OUT}} -rail VDD -below {VCR VDD} -above {XA XB IN OUT}]
set diode [lp::device_row lp_row_retmirror_diode p 1 16 P {P {g VCR s VDD d VCR}} \
    -ends bare -below {VCR VDD}]
set sink [lp::device_row lp_row_retmirror_sink n 4 4 DNSD \
    {N {g IB s VSS d IB} S {g IB s VSS d VCR}} -rail VSS -below {IB VSS} -above {VCR}]

# PLACES
# The upper row is flipped, so the tracks of both rows meet in one channel and the
# gate tracks face the ring. The sb3 levels of both rows lie on one another.
set upper_width [lindex [dict get $upper box] 2]
set lower_x [expr {($upper_width - [lindex [dict get $lower box] 2]) / 2}]
set upper_y [expr {[lindex [dict get $lower tracks sb3] 0] + [lindex [dict get $upper tracks sb3] 1]}]

lp::start_cell return_mirror
lp::place return_mirror lp_row_retmirror_lower $lower_x 0
lp::place_flipped return_mirror lp_row_retmirror_upper 0 $upper_y

# MIRROR RING
# inset is the step from a row's box to the outer edge of its ring. PMOS diffusion
# may come within 0.27 um of the n-tap, NMOS diffusion within 0.37 um of the p-tap.
set clearance 0.3
set inset [expr {[lp::grid clearance $clearance] + 120}]
set sink_clearance 0.4
set sink_inset [expr {[lp::grid clearance $sink_clearance] + 120}]
set mirror_box [list 0 [lindex [dict get $lower box] 1] $upper_width \
    [expr {$upper_y - [lindex [dict get $upper box] 1]}]]
set mirror_ring [lp::ring_around lp_ring_retmirror_mirror nwell $mirror_box $clearance -net VDD -tap 0.6]
lp::place return_mirror lp_ring_retmirror_mirror 0 0
lassign [dict get $mirror_ring outer] outer_x1 outer_y1 outer_x2 outer_y2

# CASCODE RING
# The cascode ring stands 0.3 um right of the mirror ring, in the same n-well. Magic
# refuses the two rings' contacts where they would partly overlap, so the rings do not
# share a side. The cascode row stands low enough that the IN pin's metal3, level with
# the upper row's IN track, passes 0.3 um over the via pad of the OUT pin. The diode
# row hangs flipped under the cascode row, whose rail track it shares.
set ring_gap 60
set in_y [middle [track $upper IN $upper_y 1]]
lassign [dict get $cascode box] cx1 cy1 cx2 cy2
set cascode_x [expr {$outer_x2 + $ring_gap + $inset}]
set cascode_y [expr {$in_y - 30 - 60 - 50 - [middle [dict get $cascode tracks OUT]]}]
set diode_y [expr {$cascode_y + [lindex [dict get $cascode tracks VDD] 0] + [lindex [dict get $diode tracks VDD] 1]}]
lp::place return_mirror lp_row_retmirror_cascode $cascode_x $cascode_y
lp::place_flipped return_mirror lp_row_retmirror_diode $cascode_x $diode_y
set cascode_ring [lp::ring_around lp_ring_retmirror_cascode nwell \
    [list $cascode_x [expr {$diode_y - [lindex [dict get $diode box] 3]}] [expr {$cascode_x + $cx2}] \
    [expr {$cascode_y + $cy2}]] $clearance -net VDD -tap 0.6]
lp::place return_mirror lp_ring_retmirror_cascode 0 0

# SINK RING
# The p-tap ring keeps 0.6 um from the mirror ring's n-well, and its bottom is level
# with the mirror ring's.
lassign [dict get $sink box] sx1 sy1 sx2 sy2
set sink_x [expr {$outer_x2 + 66 + 120 + $sink_inset}]
set sink_y [expr {$outer_y1 + $sink_inset - $sy1}]
lp::place return_mirror lp_row_retmirror_sink $sink_x $sink_y
set sink_ring [lp::ring_around lp_ring_retmirror_sink ptap \
    [list $sink_x [expr {$sink_y + $sy1}] [expr {$sink_x + $sx2}] [expr {$sink_y + $sy2}]] \
    $sink_clearance -net VSS -tap 0.6]
lp::place return_mirror lp_ring_retmirror_sink 0 0
load return_mirror -silent

# RAILS TO RINGS
# Two metal1 bridges join the cascode ring to the mirror ring.
lassign [dict get $cascode_ring outer] x1 y1 x2 y2
lp::paint_box m1 $outer_x2 [expr {$y2 - 120}] $x1 $y2
lp::paint_box m1 $outer_x2 $y1 $x1 [expr {$y1 + 120}]
set lower_end [expr {$lower_x + [lindex [dict get $lower box] 2]}]
lp::tie_to_ring $mirror_ring [track $lower VDD 0] $lower_x $lower_end
lp::tie_to_ring $mirror_ring [track $upper VDD $upper_y 1] 0 $upper_width
lp::tie_to_ring $cascode_ring [track $cascode VDD $cascode_y] $cascode_x [expr {$cascode_x + $cx2}]
lp::tie_to_ring $sink_ring [track $sink VSS $sink_y] $sink_x [expr {$sink_x + $sx2}]

# ROW LINKS
# A metal2 column at the left end joins the mirror gates. Metal1 along the channel
# joins the sa3 and sb3 strips of the two rows.
lp::link [track $lower IN 0] [track $upper IN $upper_y 1] [expr {$lower_x + 90}]
foreach net {sa3 sb3} {
    set y [middle [track $lower $net 0]]
    lp::wire m1 [expr {$lower_x + [middle [dict get $lower spans $net]]}] $y \
        [middle [dict get $upper spans $net]] $y
}

# BLOCK ROUTES
# XA and XB leave the channel on metal3 from their strips, and IN leaves the upper row
# on metal3 at its right end. Each route drops onto its cascode track from a metal4
# column. The columns stand 1 um apart over the cascode row, IN nearest the mirror, so
# no metal3 leg passes under another net's via pad.
set columns [dict create IN [expr {$cascode_x + 500}] XA [expr {$cascode_x + 700}] \
    XB [expr {$cascode_x + 900}]]
set start [expr {$upper_width - 100}]

foreach net {XA XB} {
    set y [middle [track $upper $net $upper_y 1]]
    set strip [middle [dict get $upper spans $net]]
    set x [dict get $columns $net]
    set target [middle [track $cascode $net $cascode_y]]
    lp::stack $strip $y m1 m3
    lp::route [list $strip $y $x $y $x $target]
    lp::stack $x $target m1 m4
}

set y [middle [track $upper IN $upper_y 1]]
set x [dict get $columns IN]
set target [middle [track $cascode IN $cascode_y]]
lp::stack $start $y m1 m3
lp::route [list $start $y $x $y $x $target]
lp::stack $x $target m1 m4

# VCR climbs on metal2 from the sink's drain to the diode and the cascode gates, right
# of the metal4 columns, since XA and XB pass at the height of the cascode gate track.
set column [expr {$cascode_x + 1300}]
lp::link [track $sink VCR $sink_y] [track $diode VCR $diode_y 1] $column
lp::link [track $diode VCR $diode_y 1] [track $cascode VCR $cascode_y] $column

# PINS
# IN, OUT and IB leave on metal3 at the right edge, clear of the rings. A wire
# reaches half its width past its end point, so end points stop that short.
set edge [expr {max([lindex [dict get $cascode_ring outer] 2] + 66, [lindex [dict get $sink_ring outer] 2])}]
set end [expr {$edge - 30}]
lp::wire m3 [dict get $columns IN] $in_y $end $in_y
set out_y [middle [track $cascode OUT $cascode_y]]
lp::stack [expr {$cascode_x + $cx2 - 100}] $out_y m1 m3
lp::wire m3 [expr {$cascode_x + $cx2 - 100}] $out_y $end $out_y
set ib_y [middle [track $sink IB $sink_y]]
lp::stack [expr {$sink_x + $sx2 - 100}] $ib_y m1 m3
lp::wire m3 [expr {$sink_x + $sx2 - 100}] $ib_y $end $ib_y
foreach {net y} [list IN $in_y OUT $out_y IB $ib_y] {
    lp::pin $net m3 [expr {$edge - 100}] [expr {$y - 30}] $edge [expr {$y + 30}]
}
lp::pin VDD m1 $outer_x1 $outer_y1 [expr {$outer_x1 + 120}] [expr {$outer_y1 + 120}]
lassign [dict get $sink_ring outer] x1 y1 x2 y2
lp::pin VSS m1 [expr {$x2 - 120}] $y1 $x2 [expr {$y1 + 120}]

lp::write_gds return_mirror
