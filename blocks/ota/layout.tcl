set here [file dirname [info script]]
source [file join $here place.tcl]
source [file join $here .. .. primitives cc_pair.tcl]
source [file join $here .. .. primitives res_array.tcl]
source [file join $here .. .. primitives logic.tcl]

# INPUT PAIRS
set pair_n [lp::cc_pair lp_pair_ota_n n 24 1.15 4 -nets {inp INP inn INN da Y1 db Y2 s TN rail VSS}]
set pair_p [lp::cc_pair lp_pair_ota_p p 24 1 10 -nets {inp INP inn INN da X1 db X2 s TP rail VDD}]

# PMOS ROWS
# The top sources of both branches share one row. Fingers come in pairs on one
# drain, and the pattern reads the same from both ends, so TB1 and TB2 (and TX1 and
# TX2) have one centroid.
set half CCEEEBACCABEEECCACBE
set tops [lp::device_row lp_row_ota_tops p 6 3 D${half}[string reverse $half]D {
    A {g VBP s VDD d Y1} B {g VBP s VDD d Y2} C {g PXG s VDD d Y1} E {g PXG s VDD d Y2}
} -rail VDD -below {VBP PXG VDD} -above {Y1 Y2}]
set cascode_p [lp::device_row lp_row_ota_cascode_p p 12 4 DABBAABBAABBAD {
    A {g VCP s Y1 d Z1} B {g VCP s Y2 d OUT}
} -rail VDD -below {VCP VDD} -above {Y1 Z1 Y2 OUT}]
set tail_p [lp::device_row lp_row_ota_tail_p p 6 3 DBBRR[string repeat T 28]VD {
    T {g PTG s VDD d TP} R {g PTG s VDD d REFP} B {g VBP s VDD d VBP} V {g VBP s VDD d VCN}
} -rail VDD -below {PTG VBP VDD} -above {TP REFP VCN}]
set switch_p [lp::device_row lp_row_ota_switch_p p 1 0.5 DBAFECD {
    B {g ENP s VDD d PTG} A {g ENPB s VBP d PTG} F {g PDB s VDD d VBP}
    E {g ENN s VDD d PXG} C {g ENNB s VBP d PXG}
} -rail VDD -below {ENP ENPB PDB ENN ENNB VDD} -above {PTG VBP PXG}]
set steer_p [lp::device_row lp_row_ota_steer_p p 0.42 7 DSD {
    S {g ENNB s REFN d RX}
} -rail VDD -below {ENNB VDD} -above {RX REFN}]
set ref_p [lp::device_row lp_row_ota_ref_p p 8 2 DRRD {
    R {g RNG s VDD d REFN}
} -rail VDD -below {RNG VDD} -above {REFN}]
set vcp [lp::device_row lp_row_ota_vcp p 2 8 DVD {
    V {g VCP s VDD d VCP}
} -rail VDD -below {VCP VDD} -above {}]

# NMOS ROWS
set tail_n [lp::device_row lp_row_ota_tail_n n 3 6 D[string repeat T 28]D {
    T {g NTG s VSS d TN}
} -rail VSS -below {NTG VSS} -above {TN}]
set fold [lp::device_row lp_row_ota_fold n 8 3 DAABBBBAAAABBBBAAD {
    A {g Z1 s VSS d X1} B {g Z1 s VSS d X2}
} -rail VSS -below {Z1 VSS} -above {X1 X2}]
set cascode_n [lp::device_row lp_row_ota_cascode_n n 8 2 DABBAABBAABBADRRD {
    A {g VCN s X1 d Z1} B {g VCN s X2 d OUT} R {g REFP s VSS d REFP}
} -rail VSS -below {VCN REFP VSS} -above {X1 Z1 X2 OUT}]
set bias_n [lp::device_row lp_row_ota_bias_n n 3 6 DIMMRRPD {
    I {g IBIAS s VSS d IBIAS} M {g IBIAS s VSS d VBP} P {g IBIAS s VSS d VCP} R {g NTG s VSS d RNG}
} -rail VSS -below {IBIAS NTG VSS} -above {VBP VCP RNG}]
set switch_n [lp::device_row lp_row_ota_switch_n n 1 0.5 DBACED {
    B {g ENNB s VSS d NTG} A {g ENN s IBIAS d NTG} C {g PD s VSS d IBIAS} E {g PD s VSS d Z1}
} -rail VSS -below {ENNB ENN PD VSS} -above {NTG IBIAS Z1}]
set vcn [lp::device_row lp_row_ota_vcn n 1.5 8 DVD {
    V {g VCN s VSS d VCN}
} -rail VSS -below {VCN VSS} -above {}]
set steer_n [lp::device_row lp_row_ota_steer_n n 0.42 12 DABD {
    A {g ENP s RX d SNM} B {g ENP s SNM d REFP}
} -rail VSS -below {ENP VSS} -above {RX SNM REFP}]

# GAIN RETURN
# Seven strips from OUT to RX and the level shift from REFN to RNG.
set return [lp::res_array lp_res_ota 0.35 100 DRRRRRRRLD {R {p OUT n RX} L {p REFN n RNG}} \
    -join series -rail VSS]

# ENABLE GATES
set inv [lp::logic lp_logic_ota_inv inv -p 2 -n 1 -l 0.5]
set nor [lp::logic lp_logic_ota_nor2 nor2 -p 2 -n 1 -l 0.5]
set gates {}
set x 0
foreach {name cell} {L2 inv L3 nor L5 inv L1 inv L4 nor L6 inv} {
    dict set gates $name [list [set $cell] $x]
    incr x [dict get [set $cell] width]
}
set gates_box [list 0 0 $x [dict get $inv height]]

# FLOORPLAN
# The pairs stand in a column at the left, NMOS pair outermost. Right of them, from
# the top: the PMOS cascodes and top sources, the PMOS tail and bias, the NMOS tail,
# the folding branch and NMOS bias, and the gain return with the enable gates.
set well 66             ;# n-well past an n-well ring's tap
set apart 200           ;# n-well edge to a p-tap ring
set near 100            ;# p-tap ring to p-tap ring
set row_gap 120
set ota::extensions {lp_row_ota_switch_p 1200 lp_row_ota_switch_n 1200}
set tap 120
set clearance 80

lassign [dict get $pair_n outer] n1 n2 n3 n4
lassign [dict get $pair_p outer] p1 p2 p3 p4
set pair_n_at [list [expr {-$n1}] [expr {200 - $n2}]]
set pair_n_outer [lp::moved [dict get $pair_n outer] {*}$pair_n_at]
set pair_p_at [list [expr {[lindex $pair_n_outer 2] + $apart + $well - $p1}] [expr {200 - $p2}]]
set pair_p_outer [lp::moved [dict get $pair_p outer] {*}$pair_p_at]
set x_p [expr {[lindex $pair_p_outer 2] + 2 * $well}]
set x_n [expr {[lindex $pair_p_outer 2] + $well + $apart}]

# Returns the placed rows and the ring's outer box for a line of rows whose ring
# starts at (x, y).
proc line_at {rows x y} {
    global tap clearance row_gap
    set edge [expr {$tap + $clearance}]
    set line [ota::row_places $rows [expr {$x + $edge}] [expr {$y + $edge}] $row_gap]
    lassign [dict get $line box] x1 y1 x2 y2
    dict set line outer [list $x $y [expr {$x2 + $edge}] [expr {$y2 + $edge}]]
    return $line
}

# Line E: the return array turned on its side, the enable gates and the NMOS
# steering switch.
lassign [dict get $return outer] r1 r2 r3 r4
set return_turned [ota::turned [dict get $return outer] 0 0]
set return_at [list [expr {$x_n - [lindex $return_turned 0]}] [expr {-[lindex $return_turned 1]}]]
set return_outer [ota::turned [dict get $return outer] {*}$return_at]
set gates_ring_at [expr {[lindex $return_outer 2] + $near}]
set gates_at [list [expr {$gates_ring_at + $tap + 240}] [expr {$tap + 240}]]
set line_e [line_at [list $steer_n] [expr {[lindex $gates_at 0] + [lindex $gates_box 2] + 240 + $tap + $near}] 0]
set top_e [expr {max([lindex $return_outer 3], [lindex [dict get $line_e outer] 3], \
    [lindex $gates_at 1] + [lindex $gates_box 3] + 240 + $tap)}]

set line_d [line_at [list $cascode_n $fold $bias_n $switch_n $vcn] $x_n [expr {$top_e + $near}]]
set line_c [line_at [list $tail_n] $x_n [expr {[lindex [dict get $line_d outer] 3] + $near}]]
set line_b [line_at [list $tail_p $switch_p $steer_p $ref_p $vcp] $x_p \
    [expr {[lindex [dict get $line_c outer] 3] + $apart + $well}]]
set line_a [line_at [list $cascode_p $tops] $x_p [expr {[lindex [dict get $line_b outer] 3] + 2 * $well}]]

# RINGS
proc ring_of {cell kind outer net} {
    global tap
    lassign $outer x1 y1 x2 y2
    return [lp::guard_ring $cell $kind [lp::um [expr {$x1 + $tap}]] [lp::um [expr {$y1 + $tap}]] \
        [lp::um [expr {$x2 - $tap}]] [lp::um [expr {$y2 - $tap}]] -net $net -tap [lp::um $tap]]
}
set ring_a [ring_of lp_ring_ota_a nwell [dict get $line_a outer] VDD]
set ring_b [ring_of lp_ring_ota_b nwell [dict get $line_b outer] VDD]
set ring_c [ring_of lp_ring_ota_c ptap [dict get $line_c outer] VSS]
set ring_d [ring_of lp_ring_ota_d ptap [dict get $line_d outer] VSS]
set ring_e [ring_of lp_ring_ota_e ptap [dict get $line_e outer] VSS]
set gates_placed [lp::moved $gates_box {*}$gates_at]
set ring_gates [lp::ring_around lp_ring_ota_gates ptap $gates_placed 1.2 -net VSS -tap [lp::um $tap]]

# PLACEMENT
lp::start_cell ota
lp::place ota lp_pair_ota_n {*}$pair_n_at
lp::place ota lp_pair_ota_p {*}$pair_p_at
ota::place ota lp_res_ota {*}$return_at 1
foreach name {a b c d e} {
    dict for {cell at} [dict get [set line_$name] places] {
        lp::place ota $cell {*}$at
    }
    lp::place ota lp_ring_ota_$name 0 0
}
dict for {name gate} $gates {
    lassign $gate logic x
    lp::place ota [dict get $logic cell] [expr {[lindex $gates_at 0] + $x}] [lindex $gates_at 1]
}
lp::place ota lp_ring_ota_gates 0 0
load ota -silent

# RAILS
foreach {name rail rows} {
    a VDD {cascode_p tops}
    b VDD {tail_p switch_p steer_p ref_p vcp}
    c VSS {tail_n}
    d VSS {cascode_n fold bias_n switch_n vcn}
    e VSS {steer_n}
} {
    ota::rails_to_ring [lmap row $rows {set $row}] [dict get [set line_$name] places] [set ring_$name] $rail
}
lassign $gates_placed g1 g2 g3 g4
lp::tie_to_ring $ring_gates [list $g2 [expr {$g2 + 80}]] $g1 $g3

# SUPPLY STRAPS
# Rings of one kind that face each other are joined in metal1 across the gap.
proc strap {x1 y1 x2 y2} {
    lp::paint_box m1 $x1 $y1 $x2 $y2
}
lassign [dict get $line_a outer] a1 a2 a3 a4
lassign [dict get $line_b outer] b1 b2 b3 b4
lassign [dict get $line_c outer] c1 c2 c3 c4
lassign [dict get $line_d outer] d1 d2 d3 d4
lassign [dict get $line_e outer] e1 e2 e3 e4
lassign [dict get $ring_gates outer] q1 q2 q3 q4
strap $b1 [expr {$b4 - $tap}] $b3 [expr {$a2 + $tap}]
strap [expr {[lindex $pair_p_outer 2] - $tap}] [expr {$b2 + $tap}] [expr {$a1 + $tap}] [expr {$a4 - $tap}]
strap $d1 [expr {$c2 - 2}] $c3 [expr {$d4 + 2}]
strap $c1 [expr {$d4 - $tap}] $c3 [expr {$c2 + $tap}]
foreach outer [list $return_outer [dict get $line_e outer] [dict get $ring_gates outer]] {
    lassign $outer x1 y1 x2 y2
    strap $x1 [expr {$y2 - $tap}] [expr {$x1 + $tap}] [expr {$d2 + $tap}]
    strap [expr {$x2 - $tap}] [expr {$y2 - $tap}] $x2 [expr {$d2 + $tap}]
}
strap 0 0 [expr {[lindex $return_outer 0] + $tap}] $tap
strap 0 0 $tap [expr {[lindex $pair_n_outer 1] + $tap}]
foreach row [list $switch_p $switch_n] line [list $line_b $line_d] {
    ota::extend_tracks $row [dict get $line places]
}

# PINS
proc at {row net {a 0} {b 1}} {
    foreach name {a b c d e} {
        set places [dict get [set ::line_$name] places]
        if {[dict exists $places [dict get $row cell]]} {
            return [ota::track $row $places $net $a $b]
        }
    }
    error "row [dict get $row cell] is in no line"
}

# A pin whose via stack is to stand off the middle of its track, so that the two
# branches of a matched pair are tapped at mirrored places.
proc aside {pin offset} {
    lassign $pin x1 y1 x2 y2
    return [list $x1 $y1 $x2 $y2 m1 $offset]
}

# A pair's track, clear of its metal2 columns at the left end.
proc pair_pin {pair place net upper} {
    global pair_rise
    lassign $place x y
    lassign [dict get $pair ports $net] x1 t1 x2 t2
    set middle [expr {$y + ($t1 + $t2) / 2 + ($upper ? $pair_rise : 0)}]
    return [list [expr {$x + 700}] $middle [expr {$x + $x2 - 40}] $middle]
}
set pair_rise [expr {5166 + 2 * 80 + 120 + 443}]

# The turned return array: its metal1 rows became columns.
lassign $return_at rx ry
proc return_pin {net} {
    global return rx ry
    lassign [dict get $return ports $net] x1 t1 x2 t2
    set column [expr {$rx + ($t1 + $t2) / 2}]
    set strips {OUT {0 236} REFN {0 1398} RX {1162 1564} RNG {1328 1564}}
    lassign [dict get $strips $net] a b
    return [list $column [expr {$ry - $b + 10}] $column [expr {$ry - $a - 10}]]
}

proc gate_pin {name net} {
    global gates gates_at
    lassign [dict get $gates $name] logic x
    lassign [dict get $logic pins $net] x1 y1 x2 y2
    set column [expr {[lindex $gates_at 0] + $x + ($x1 + $x2) / 2}]
    set y [lindex $gates_at 1]
    return [list $column [expr {$y + $y1}] $column [expr {$y + $y2}] m2]
}
dict for {name gate} $gates {
    lassign $gate logic x
    dict for {net box} [dict get $logic pins] {
        set function [dict get $logic function]
        set wired [dict get {
            L1 {A PD Y PDB} L2 {A POL Y POLB} L3 {A POLB B PD Y ENP}
            L4 {A POL B PD Y ENN} L5 {A ENP Y ENPB} L6 {A ENN Y ENNB}
        } $name]
        ota::keep [dict get $wired $net] m2 [lp::moved $box [expr {[lindex $gates_at 0] + $x}] [lindex $gates_at 1]]
    }
}

# ROUTES
# One metal3 trunk a net (two where a net must step past a neighbour), at the heights
# below, in internal units. Trunks run over diffusion, where no track has a via.
set n_at $pair_n_at
set p_at $pair_p_at

# Ends of the return array
set rng_y [expr {([lindex [return_pin RNG] 1] + [lindex [return_pin RNG] 3]) / 2}]
ota::net RNG $rng_y [list [return_pin RNG]]
ota::hwire RNG $rng_y 27400 [lindex [return_pin RNG] 0]
ota::link RNG 27400 $rng_y 3200
set xs [ota::net RNG 3200 [list [at $bias_n RNG] [at $ref_p RNG]]]
ota::hwire RNG 3200 27400 [lindex $xs 0]

set out_y [expr {([lindex [return_pin OUT] 1] + [lindex [return_pin OUT] 3]) / 2}]
ota::net OUT $out_y [list [return_pin OUT]]
ota::hwire OUT $out_y [lindex [return_pin OUT] 0] 7700
ota::link OUT 7700 $out_y 3680
set port_OUT [ota::net OUT 3680 [list [at $cascode_p OUT] [at $cascode_n OUT]]]
ota::hwire OUT 3680 7700 [tcl::mathfunc::max {*}$port_OUT]

ota::net REFN 2040 [list [return_pin REFN] [at $steer_p REFN] [at $ref_p REFN]]
ota::net RX 1720 [list [return_pin RX] [at $steer_p RX] [at $steer_n RX]]
ota::net REFP 1880 [list [at $cascode_n REFP] [at $tail_p REFP] [at $steer_n REFP]]

# Input pairs and the folded branches
set port_INP [ota::net INP 670 [list [pair_pin $pair_n $n_at INP 0] [pair_pin $pair_p $p_at INP 0]]]
set port_INN [ota::net INN 6439 [list [pair_pin $pair_n $n_at INN 1] [pair_pin $pair_p $p_at INN 1]]]
ota::net TN 6120 [list [pair_pin $pair_n $n_at TN 0] [at $tail_n TN 0 0.1]]
ota::net TP 8912 [list [pair_pin $pair_p $p_at TP 1] [at $tail_p TP 0 0.1]]
ota::net X1 4000 [list [pair_pin $pair_p $p_at X1 0] [aside [at $cascode_n X1] 160] [aside [at $fold X1] -80]]
ota::net X2 4160 [list [pair_pin $pair_p $p_at X2 0] [aside [at $cascode_n X2] -160] [aside [at $fold X2] 80]]
ota::net Y1 10440 [list [pair_pin $pair_n $n_at Y1 1] [aside [at $cascode_p Y1] 160] [aside [at $tops Y1] -80]]
ota::net Y2 10600 [list [pair_pin $pair_n $n_at Y2 1] [aside [at $cascode_p Y2] -160] [aside [at $tops Y2] 80]]
ota::net Z1 3360 [list [at $cascode_p Z1] [at $cascode_n Z1] [at $fold Z1] [at $switch_n Z1]]

# Bias lines
ota::net VCN 5800 [list [at $cascode_n VCN] [at $vcn VCN] [at $tail_p VCN]]
ota::net NTG 5960 [list [at $tail_n NTG] [at $bias_n NTG] [at $switch_n NTG]]
ota::net VCP 6280 [list [at $cascode_p VCP] [at $vcp VCP] [at $bias_n VCP]]
set port_IBIAS [ota::net IBIAS 3040 [list [at $bias_n IBIAS] [at $switch_n IBIAS]]]
ota::net VBP 8040 [list [at $tail_p VBP 0.8 1] [at $switch_p VBP] [at $tops VBP 0.2 0.5] [at $bias_n VBP]]
ota::net PTG 9360 [list [at $tail_p PTG 0.8 1] [at $switch_p PTG]]
ota::net PXG 9520 [list [at $tops PXG 0.2 0.5] [at $switch_p PXG]]

# Enables
ota::net ENP 440 [list [gate_pin L3 Y] [gate_pin L5 A] [at $switch_p ENP] [at $steer_n ENP]]
ota::net ENPB 600 [list [gate_pin L5 Y] [at $switch_p ENPB]]
ota::net PDB 760 [list [gate_pin L1 Y] [at $switch_p PDB]]
ota::net POLB 920 [list [gate_pin L2 Y] [gate_pin L3 A]]
set port_POL [ota::net POL 1080 [list [gate_pin L2 A] [gate_pin L4 A]]]
ota::net ENN 1240 [list [gate_pin L4 Y] [gate_pin L6 A] [at $switch_p ENN] [at $switch_n ENN]]
ota::net ENNB 1400 [list [gate_pin L6 Y] [at $switch_p ENNB] [at $switch_n ENNB] [at $steer_p ENNB]]
set port_PD [ota::net PD 1560 [list [gate_pin L1 A] [gate_pin L3 B] [gate_pin L4 B] [at $switch_n PD]]]

# Supply of the gates
# The VDD rail of the gates is drawn on past the last gate, and a metal2 jog takes
# it above the trunks over the gates before it rises to the n-well ring of line B.
lassign [dict get $gates_placed] g1 g2 g3 g4
set vdd_y [expr {[lindex $gates_at 1] + ([lindex [dict get $inv rails VDD] 1] + [lindex [dict get $inv rails VDD] 3]) / 2}]
set jog_x [expr {$g3 + 100}]
set jog_y [expr {$d2 - 30}]
lp::paint_box m1 $g3 [expr {$vdd_y - 62}] [expr {$jog_x + 40}] [expr {$vdd_y + 62}]
lp::via1 $jog_x $vdd_y
ota::claim VDD m2 [expr {$jog_x - 32}] [expr {$vdd_y - 32}] [expr {$jog_x + 32}] [expr {$jog_y + 30}]
lp::paint_box m2 [expr {$jog_x - 30}] $vdd_y [expr {$jog_x + 30}] $jog_y
set ring_b_y [expr {$b2 + $tap / 2}]
set xs [ota::net VDD $ring_b_y [list [list [expr {$jog_x + 1000}] $jog_y [expr {$jog_x + 5000}] $jog_y m2] \
    [list [expr {$jog_x + 1000}] $ring_b_y [expr {$jog_x + 5000}] $ring_b_y]]]
ota::claim VDD m2 [expr {$jog_x - 30}] [expr {$jog_y - 30}] [lindex $xs 0] [expr {$jog_y + 30}]
lp::paint_box m2 [expr {$jog_x - 30}] [expr {$jog_y - 30}] [lindex $xs 0] [expr {$jog_y + 30}]

# PORTS
foreach {net y} {INP 670 INN 6439 OUT 3680 IBIAS 3040 POL 1080 PD 1560} {
    set xs [set port_$net]
    set x [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    lp::pin $net m3 [expr {$x - 50}] [expr {$y - 30}] [expr {$x + 50}] [expr {$y + 30}]
}
lp::pin VDD m1 $a1 [expr {$a4 - $tap}] [expr {$a1 + 200}] $a4
lp::pin VSS m1 $c1 $c2 [expr {$c1 + 200}] [expr {$c2 + $tap}]

lp::write_gds ota
