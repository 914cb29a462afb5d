source [file join [file dirname [info script]] .. primitives logic.tcl]
source [file join [file dirname [info script]] .. primitives guard_ring.tcl]

set logic [lp::logic lp_logic_nor2 nor2]
set ring [lp::ring_around lp_ring_logic_nor2 ptap [dict get $logic box] 1.2 -net VSS]

lp::start_cell logic_nor2
lp::place logic_nor2 lp_logic_nor2 0 0
lp::place logic_nor2 lp_ring_logic_nor2 0 0

# VSS rail to the ring on both sides
lassign [dict get $logic rails VSS] x1 y1 x2 y2
lp::tie_to_ring $ring [list $y1 $y2] $x1 $x2

# PINS
foreach net {A B Y} {
    lp::pin $net m2 {*}[dict get $logic pins $net]
}
foreach net {VDD VSS} {
    lp::pin $net m1 {*}[dict get $logic rails $net]
}

lp::write_gds logic_nor2
lp::write_lef logic_nor2 Y
