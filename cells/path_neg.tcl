source [file join [file dirname [info script]] .. primitives cascode_mirror.tcl]

set mirror [lp::cascode_mirror lp_mirror_path_neg p 18 20 8 12 8 -cfingers 2 \
    -rows 2 -arrange side -tap 1 -share 1 -clearance 0.3 \
    -nets {g G vc VC in CE out IOUT rail VDD}]

lp::start_cell path_neg
lp::place path_neg lp_mirror_path_neg 0 0
dict for {net box} [dict get $mirror ports] {
    lp::pin $net m1 {*}$box
}

lp::write_gds path_neg
