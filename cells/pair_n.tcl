source [file join [file dirname [info script]] .. primitives cc_pair.tcl]

set pair [lp::cc_pair lp_pair_n n 24 1.15 4 \
    -nets {inp INP inn INN da DA db DB s S rail VSS}]

lp::start_cell pair_n
lp::place pair_n lp_pair_n 0 0
dict for {net box} [dict get $pair ports] {
    lp::pin $net m1 {*}$box
}

lp::write_gds pair_n
