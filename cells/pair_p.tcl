source [file join [file dirname [info script]] .. primitives cc_pair.tcl]

set pair [lp::cc_pair lp_pair_p p 24 1 10 \
    -nets {inp INP inn INN da DA db DB s S rail VDD}]

lp::start_cell pair_p
lp::place pair_p lp_pair_p 0 0
dict for {net box} [dict get $pair ports] {
    lp::pin $net m1 {*}$box
}

lp::write_gds pair_p
