source [file join [file dirname [info script]] .. primitives res_array.tcl]

# The chain's far end takes a name of its own, since the generator keeps the rail off
# its ports, and is joined to the ring here.
set array [lp::res_array lp_res_rm 0.35 35 D[string repeat R 28]D {R {p RM n RM_END}} \
    -join series -rail VSS]

lp::start_cell rm
lp::place rm lp_res_rm 0 0
lassign [dict get $array ports RM_END] x1 y1 x2 y2
lp::paint_box m1 $x1 $y1 [expr {[lindex [dict get $array outer] 2] - 60}] $y2
foreach net {RM VSS} {
    lp::pin $net m1 {*}[dict get $array ports $net]
}

lp::write_gds rm
