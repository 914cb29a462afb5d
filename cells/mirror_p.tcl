source [file join [file dirname [info script]] .. primitives cascode_mirror.tcl]

set mirror [lp::cascode_mirror lp_mirror_p p 18 20 8 12 8 -cfingers 2 \
    -rows 2 -arrange side -tap 1 -share 1 -clearance 0.3 \
    -nets {g G vc VC in IN out OUT rail VDD}]

lp::start_cell mirror_p
lp::place mirror_p lp_mirror_p 0 0
dict for {net box} [dict get $mirror ports] {
    lp::pin $net m1 {*}$box
}

lp::write_gds mirror_p
