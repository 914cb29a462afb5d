source [file join [file dirname [info script]] .. primitives device_row.tcl]
source [file join [file dirname [info script]] .. primitives guard_ring.tcl]

# The dummies sit on the source, so the only body tie of the ring net is the ring.
set row [lp::device_row lp_row_ring_nwell p 1 0.5 DAD {A {g G s S d D}} -rail S]
set ring [lp::ring_around lp_ring_ring_nwell nwell [dict get $row box] 0.4 -net B]

lp::start_cell ring_nwell
lp::place ring_nwell lp_row_ring_nwell 0 0
lp::place ring_nwell lp_ring_ring_nwell 0 0

# PINS
lassign [dict get $row box] x1 y1 x2 y2
foreach net {G S D} {
    lassign [dict get $row tracks $net] t1 t2
    lp::pin $net m1 $x1 $t1 [expr {$x1 + 60}] $t2
}
lassign [dict get $ring outer] o1 o2 o3 o4
lp::pin B m1 $o1 $o2 [expr {$o1 + 120}] [expr {$o2 + 120}]

lp::write_gds ring_nwell
