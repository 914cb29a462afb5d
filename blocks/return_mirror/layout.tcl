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

set lower [lp::device_row lp_row_retmirror_lower p 10 20 [row_pattern {A1 B1 B2 A2 B3 A3}] $segments \
    -rail VDD -below {IN VDD} -above {sa1 sb1 sa2 sb2 sa3 sb3}]
set upper [lp::device_row lp_row_retmirror_upper p 10 20 [row_pattern {B6 A6 A5 B5 A4 B4}] $segments \
    -rail VDD -below {IN VDD} -above {sa4 XA sb4 sa5 XB sb5 sa3 sb3}]

# CASCODES AND BIAS DEVICES
set cascode [lp::device_row lp_row_retmirror_cascode p 8 4 DABD \
    {A {g VCR s XA d IN} B {g VCR s XB d OUT}} -rail VDD -below {VCR VDD} -above {XA XB IN OUT}]
set diode [lp::device_row lp_row_retmirror_diode p 1 16 DPD {P {g VCR s VDD d VCR}} \
    -rail VDD -below {VCR VDD}]
set sink [lp::device_row lp_row_retmirror_sink n 4 4 DNSD \
    {N {g IB s VSS d IB} S {g IB s VSS d VCR}} -rail VSS -below {IB VSS} -above {VCR}]

# PLACES
# The upper row is flipped, so the tracks of both rows meet in one channel and the
# gate tracks face the ring. The outermost track of both rows is sb3, and the two lie
# on one another. The diode row lies on the upper row's rail, whose track it shares.
set upper_width [lindex [dict get $upper box] 2]
set lower_x [expr {($upper_width - [lindex [dict get $lower box] 2]) / 2}]
set upper_y [expr {[lindex [dict get $lower tracks sb3] 0] + [lindex [dict get $upper tracks sb3] 1]}]
set rail_high [lindex [dict get $upper tracks VDD] 1]
set diode_x [expr {$upper_width - [lindex [dict get $diode box] 2]}]
set diode_y [expr {$upper_y - $rail_high - [lindex [dict get $diode tracks VDD] 0]}]

lp::start_cell return_mirror
lp::place return_mirror lp_row_retmirror_lower $lower_x 0
lp::place_flipped return_mirror lp_row_retmirror_upper 0 $upper_y
lp::place return_mirror lp_row_retmirror_diode $diode_x $diode_y

# MIRROR RING
# inset is the step from a row's box to the outer edge of its ring. PMOS diffusion
# may come within 0.27 um of the n-tap, NMOS diffusion within 0.37 um of the p-tap.
set clearance 0.3
set inset [expr {[lp::grid clearance $clearance] + 120}]
set sink_clearance 0.4
set sink_inset [expr {[lp::grid clearance $sink_clearance] + 120}]
set mirror_box [list 0 [lindex [dict get $lower box] 1] $upper_width \
    [expr {$diode_y + [lindex [dict get $diode box] 3]}]]
set mirror_ring [lp::ring_around lp_ring_retmirror_mirror nwell $mirror_box $clearance -net VDD -tap 0.6]
lp::place return_mirror lp_ring_retmirror_mirror 0 0
lassign [dict get $mirror_ring outer] outer_x1 outer_y1 outer_x2 outer_y2

# CASCODE RING
# The cascode ring stands 0.3 um right of the mirror ring, in the same n-well, with
# its top level with the mirror ring's. Magic refuses the two rings' contacts where
# they would partly overlap, so the rings do not share a side.
set ring_gap 60
lassign [dict get $cascode box] cx1 cy1 cx2 cy2
set cascode_x [expr {$outer_x2 + $ring_gap + $inset}]
set cascode_y [expr {$outer_y2 - $inset - $cy2}]
lp::place return_mirror lp_row_retmirror_cascode $cascode_x $cascode_y
set cascode_ring [lp::ring_around lp_ring_retmirror_cascode nwell \
    [list $cascode_x [expr {$cascode_y + $cy1}] [expr {$cascode_x + $cx2}] [expr {$cascode_y + $cy2}]] \
    $clearance -net VDD -tap 0.6]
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
# Metal2 columns at the left end join the mirror gates and the middle of chain A.
set column [expr {$lower_x + 90}]
foreach net {IN sa3} {
    lp::link [track $lower $net 0] [track $upper $net $upper_y 1] $column
    incr column 120
}

# BLOCK ROUTES
# Each route leaves its row on metal3 at the row's right end and drops onto its
# cascode or sink track from a metal4 column. The columns stand 1 um apart over
# the cascode row, VCR nearest the mirror, so no metal3 leg passes under another
# net's via pad.
set tap_column [expr {$cascode_x + 300}]
set columns [dict create VCR $tap_column IN [expr {$tap_column + 200}] \
    XA [expr {$tap_column + 400}] XB [expr {$tap_column + 600}]]
set start [expr {$upper_width - 200}]

foreach net {XA XB} {
    set y [middle [track $upper $net $upper_y 1]]
    set x [dict get $columns $net]
    set target [middle [track $cascode $net $cascode_y]]
    lp::stack $start $y m1 m3
    lp::route [list $start $y $x $y $x $target]
    lp::stack $x $target m1 m4
}

set y [middle [track $upper IN $upper_y 1]]
set x [dict get $columns IN]
set target [middle [track $cascode IN $cascode_y]]
lp::stack [expr {$start + 100}] $y m1 m3
lp::route [list [expr {$start + 100}] $y $x $y $x $target]
lp::stack $x $target m1 m4

set y [middle [track $diode VCR $diode_y]]
set x [dict get $columns VCR]
set cascode_gate [middle [track $cascode VCR $cascode_y]]
set sink_drain [middle [track $sink VCR $sink_y]]
lp::stack [expr {$start - 100}] $y m1 m3
lp::route [list [expr {$start - 100}] $y $x $y $x $sink_drain]
lp::stack $x $cascode_gate m1 m4
lp::stack $x $sink_drain m1 m4

# PINS
# IN, OUT and IB leave on metal3 at the right edge, clear of the rings. A wire
# reaches half its width past its end point, so end points stop that short.
set edge [expr {max([lindex [dict get $cascode_ring outer] 2] + 66, [lindex [dict get $sink_ring outer] 2])}]
set end [expr {$edge - 30}]
set in_y [middle [track $upper IN $upper_y 1]]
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
