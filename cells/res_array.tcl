source [file join [file dirname [info script]] .. primitives res_array.tcl]

# Sixteen strips a half in ABBA order, so that a linear gradient falls equally on both.
set array [lp::res_array lp_res_array 1.41 40 D[string repeat ABBA 8]D \
    {A {p A1 n A2} B {p B1 n B2}} -join series -rail VSS]

lp::start_cell res_array
lp::place res_array lp_res_array 0 0
dict for {net box} [dict get $array ports] {
    lp::pin $net m1 {*}$box
}

lp::write_gds res_array
