source [file join [file dirname [info script]] .. lib.tcl]

set top gate_switch
lp::start_cell $top

set tap [lp::u 0.6]
set clear [lp::u 0.4]
# Rows stand 0.5 um apart, so that the via pads on the facing tracks of two rows clear.
set gap [lp::u 0.5]
set well [lp::u 0.33]

# COLUMNS
# Every net has one metal4 column, 0.7 um apart, in this order. Neighbouring columns
# never stack onto neighbouring tracks of a row, so their via pads stay 0.3 um apart.
set order {ENP ENPB GN ENN OTA ENNB GP}
set x0 [lp::u 1.6]
set columns {}
foreach net $order {
    dict set columns $net [expr {$x0 + [lp::u 0.7] * [dict size $columns]}]
}

# NMOS ROWS
set y [expr {$tap + $clear}]
set n1 [lp::device_row lp_row_gate_switch_n1 n 1 0.5 DABCD {
    A {g ENP s VSS d ENPB} B {g ENN s VSS d ENNB} C {g ENPB s VSS d GN}} -rail VSS]
lp::row_at $top n1 $n1 [expr {$x0 - [lp::u 0.215]}] $y
set y [expr {[lp::row_top n1] + $gap}]
set n2 [lp::device_row lp_row_gate_switch_n2 n 2 0.5 DABD {
    A {g ENP s OTA d GN} B {g ENN s OTA d GP}} -rail VSS]
lp::row_at $top n2 $n2 [expr {$x0 - [lp::u 0.215]}] $y

lassign [lp::row_box n1] x1 y1 x2 y2
set n_ring [lp::guard_ring lp_ring_gate_switch_n ptap [lp::um [expr {$x1 - $clear}]] [lp::um $tap] \
    [lp::um [expr {$x2 + $clear}]] [lp::um [expr {[lp::row_top n2] + $clear}]] -net VSS]
lp::place $top lp_ring_gate_switch_n 0 0

# PMOS ROWS
set p_hole [expr {[lindex [dict get $n_ring outer] 3] + [lp::u 0.5] + $well + $tap}]
set y [expr {$p_hole + $clear}]
set p2 [lp::device_row lp_row_gate_switch_p2 p 2 0.5 DABD {
    A {g ENP s VDD d ENPB} B {g ENN s VDD d ENNB}} -rail VDD]
lp::row_at $top p2 $p2 [expr {$x0 - [lp::u 0.27]}] $y
set y [expr {[lp::row_top p2] + $gap}]
set p4 [lp::device_row lp_row_gate_switch_p4 p 4 0.5 DABD {
    A {g ENPB s OTA d GN} B {g ENNB s OTA d GP}} -rail VDD]
lp::row_at $top p4 $p4 [expr {$x0 - [lp::u 0.215]}] $y
set y [expr {[lp::row_top p4] + $gap}]
set p1 [lp::device_row lp_row_gate_switch_p1 p 1 0.5 DAD {A {g ENN s VDD d GP}} -rail VDD]
lp::row_at $top p1 $p1 [expr {$x0 + [lp::u 1.5]}] $y

set left [lindex [lp::row_box p2] 0]
set right [lindex [lp::row_box p1] 2]
set p_ring [lp::guard_ring lp_ring_gate_switch_p nwell [lp::um [expr {$left - $clear}]] [lp::um $p_hole] \
    [lp::um [expr {$right + $clear}]] [lp::um [expr {[lp::row_top p1] + $clear}]] -net VDD]
lp::place $top lp_ring_gate_switch_p 0 0

# RAILS TO RINGS
foreach name {n1 n2} {
    lp::tie_row $n_ring $name VSS
}
foreach name {p2 p4 p1} {
    lp::tie_row $p_ring $name VDD
}

# ROUTING
set bottom [expr {[lindex [dict get $n_ring outer] 1] + 30}]
set top_edge [lindex [dict get $p_ring outer] 3]
lp::column [dict get $columns ENP] ENP {n1 n2 p2} [list $bottom]
lp::column [dict get $columns ENN] ENN {n1 n2 p2 p1} [list $bottom]
lp::column [dict get $columns OTA] OTA {n2 p4} [list $bottom]
lp::column [dict get $columns ENPB] ENPB {n1 p2 p4}
lp::column [dict get $columns ENNB] ENNB {n1 p2 p4}
lp::column [dict get $columns GN] GN {n1 n2 p4} [list [expr {$top_edge - 30}]]
lp::column [dict get $columns GP] GP {n2 p4 p1} [list [expr {$top_edge - 30}]]

# PINS
foreach net {ENP ENN OTA} {
    set x [dict get $columns $net]
    lp::pin $net m4 [expr {$x - 30}] [expr {$bottom - 30}] [expr {$x + 30}] [expr {$bottom + 90}]
}
foreach net {GN GP} {
    set x [dict get $columns $net]
    lp::pin $net m4 [expr {$x - 30}] [expr {$top_edge - 120}] [expr {$x + 30}] $top_edge
}
lassign [dict get $n_ring outer] o1 o2 o3 o4
lp::pin VSS m1 $o1 $o2 $o3 [expr {$o2 + $tap}]
lassign [dict get $p_ring outer] o1 o2 o3 o4
lp::pin VDD m1 $o1 [expr {$o4 - $tap}] $o3 $o4

lp::write_gds $top
