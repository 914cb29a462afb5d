source [file join [file dirname [info script]] .. primitives cascode_mirror.tcl]

set mirror [lp::cascode_mirror lp_mirror_path_pos n 13.5 20 8 16 16 -cfingers 2 \
    -rows 2 -arrange side -tap 1 -share 1 \
    -nets {g G vc VC in CE out COPY rail VSS}]

lp::start_cell path_pos
lp::place path_pos lp_mirror_path_pos 0 0
dict for {net box} [dict get $mirror ports] {
    lp::pin $net m1 {*}$box
}

lp::write_gds path_pos
