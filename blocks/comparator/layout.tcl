source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. .. primitives cc_pair.tcl]

set top comparator

set tap [lp::u 0.6]
set clear [lp::u 0.4]
set gap [lp::u 0.3]
set side [lp::u 0.5]
set well [lp::u 0.33]

# ROWS
# The pair holds the 96/1.15 um of each device as sixteen 6 um fingers, which keeps it
# no taller than the NMOS ring beside it. The schematic's four 24 um fingers merge to
# the same device.
set pair [lp::cc_pair lp_pair_comparator n 6 1.15 16 \
    -nets {inp VIN inn VCM da FIRST db DIODE s TAIL rail VSS}]

set units [lp::device_row lp_row_comparator_units n 2 8 DBTBD {
    B {g IB s VSS d IB} T {g IB s VSS d TAIL}} -rail VSS]
set sinks [lp::device_row lp_row_comparator_sinks n 2 8 DVUCED {
    V {g IB s VSS d SINK1} U {g IB s SINK1 d SECOND}
    C {g IB s COPY1 d SENSE} E {g IB s VSS d COPY1}} -rail VSS -inner {SINK1 COPY1}]
set ninv [lp::device_row lp_row_comparator_ninv n 0.75 0.5 DORD {
    O {g SECOND s VSS d CMP} R {g SENSE s VSS d READY}} -rail VSS]
set npd [lp::device_row lp_row_comparator_npd n 1 1 DPISD {
    P {g PD s VSS d PDB} I {g PD s VSS d IB} S {g PD s VSS d SECOND}} -rail VSS]
set steer [lp::device_row lp_row_comparator_steer n 0.42 1 DXYD {
    X {g CMP s HYST d DIODE} Y {g SECOND s HYST d FIRST}} -rail VSS]

# The delay gate, the hysteresis stack, the second stage and the READY chain match
# nothing, so their rows have no dummies and the nodes inside a stack have no contact.
set delay [lp::device_row lp_row_comparator_delay n 10 10 X {X {g SENSE s VSS d VSS}} -ends bare]
set hyst_a [lp::device_row lp_row_comparator_hyst_a n 1 18 ABC {
    A {g IB s HYST1 d HYST} B {g IB s HYST2 d HYST1} C {g IB s HYST3 d HYST2}} \
    -ends bare -inner {HYST1 HYST2}]
set hyst_b [lp::device_row lp_row_comparator_hyst_b n 1 18 ABC {
    A {g IB s HYST4 d HYST3} B {g IB s HYST5 d HYST4} C {g IB s VSS d HYST5}} \
    -ends bare -inner {HYST4 HYST5}]

set load [lp::device_row lp_row_comparator_load p 4 20 DABD {
    A {g DIODE s VDD d DIODE} B {g DIODE s VDD d FIRST}} -rail VDD]
set stage [lp::device_row lp_row_comparator_stage p 1 5 S {S {g FIRST s VDD d SECOND}} -ends bare]
set pinv [lp::device_row lp_row_comparator_pinv p 1.5 0.5 DORD {
    O {g SECOND s VDD d CMP} R {g SENSE s VDD d READY}} -rail VDD]
set ppd [lp::device_row lp_row_comparator_ppd p 1 1 DPOD {
    P {g PD s VDD d PDB} O {g PDB s VDD d FIRST}} -rail VDD]

# Sixteen 0.42/20 um devices from VDD to SENSE, four to a row.
set chains {}
for {set index 1} {$index <= 4} {incr index} {
    set nets {}
    set inner {}
    foreach letter {A B C E} k {0 1 2 3} {
        set device [expr {4 * ($index - 1) + $k + 1}]
        set source [expr {$device == 1 ? "VDD" : "PULL[expr {$device - 1}]"}]
        set drain [expr {$device == 16 ? "SENSE" : "PULL$device"}]
        lappend nets $letter [list g VSS s $source d $drain]
        if {$k < 3} {
            lappend inner $drain
        }
    }
    dict set chains $index [lp::device_row lp_row_comparator_chain$index p 0.42 20 ABCE $nets \
        -ends bare -inner $inner]
}

lp::start_cell $top

# Place a row with the left of its box at x and the bottom of its diffusion at y, so
# that rows placed at one y have their first tracks below level.
proc diffusion_at {name row x y} {
    set low [lindex [dict get $row box] 1]
    return [lp::row_at $::top $name $row $x [expr {$y + $low}]]
}

# INPUT PAIR
lassign [dict get $pair outer] px1 py1 px2 py2
set pdx [expr {-$px1}]
set pdy [expr {-$py1}]
lp::place $top lp_pair_comparator $pdx $pdy
set pair_right [expr {$px2 + $pdx}]
proc pair_y {net} {
    lassign [lp::moved [dict get $::pair ports $net] $::pdx $::pdy] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2}]
}

# NMOS PLACES
# The delay gate stands at the left. The unit row runs beside it, with the three small
# rows over it, their diffusions level so that their VSS tracks line up.
set n_left [expr {$pair_right + $tap + $clear}]
set y [expr {$tap + $clear}]
lp::row_at $top delay $delay $n_left $y
set x [expr {[lindex [lp::row_box delay] 2] + $side}]
lp::row_at $top units $units $x $y
set y [expr {[lp::row_top units] + $gap + max(-[lindex [dict get $ninv box] 1], -[lindex [dict get $npd box] 1], -[lindex [dict get $steer box] 1])}]
diffusion_at ninv $ninv $x $y
diffusion_at npd $npd [expr {[lindex [lp::row_box ninv] 2] + $side}] $y
diffusion_at steer $steer [expr {[lindex [lp::row_box npd] 2] + $side}] $y

set y [expr {max([lp::row_top delay], [lp::row_top npd], [lp::row_top ninv], [lp::row_top steer]) + $gap}]
lp::row_at $top sinks $sinks $n_left $y
set y [expr {[lp::row_top sinks] + $gap}]
lp::row_at $top hyst_a $hyst_a $n_left $y
set y [expr {[lp::row_top hyst_a] + $gap}]
lp::row_at $top hyst_b $hyst_b $n_left $y

set n_right 0
foreach name {delay units ninv npd steer sinks hyst_a hyst_b} {
    set n_right [expr {max($n_right, [lindex [lp::row_box $name] 2])}]
}
set n_ring [lp::guard_ring lp_ring_comparator_n ptap [lp::um [expr {$n_left - $clear}]] [lp::um $tap] \
    [lp::um [expr {$n_right + $clear}]] [lp::um [expr {[lp::row_top hyst_b] + $clear}]] -net VSS]
lp::place $top lp_ring_comparator_n 0 0
lassign [dict get $n_ring outer] nx1 ny1 nx2 ny2

# PMOS PLACES
# The n-well ring spans the whole cell over the pair and the NMOS ring. The load and
# the second stage sit at the bottom, the chain above them from SENSE up to VDD, and
# the small rows at the right of the chain.
set p_left [expr {$well + $tap + $clear}]
set p_hole [expr {$ny2 + [lp::u 0.5] + $well + $tap}]
set y [expr {$p_hole + $clear}]
lp::row_at $top load $load $p_left $y
diffusion_at stage $stage [expr {[lindex [lp::row_box load] 2] + $side}] [expr {$y - [lindex [dict get $load box] 1]}]
set y [expr {[lp::row_top load] + $gap}]
set y_chain $y
foreach index {4 3 2 1} {
    lp::row_at $top chain$index [dict get $chains $index] $p_left $y
    set y [expr {[lp::row_top chain$index] + $gap}]
}
set x [expr {[lindex [lp::row_box chain4] 2] + $side}]
lp::row_at $top ppd $ppd $x $y_chain
lp::row_at $top pinv $pinv $x [expr {[lp::row_top ppd] + $gap}]

set p_right 0
foreach name {load stage ppd pinv chain1} {
    set p_right [expr {max($p_right, [lindex [lp::row_box $name] 2])}]
}
set p_ring [lp::guard_ring lp_ring_comparator_p nwell [lp::um [expr {$p_left - $clear}]] [lp::um $p_hole] \
    [lp::um [expr {$p_right + $clear}]] [lp::um [expr {[lp::row_top chain1] + $clear}]] -net VDD]
lp::place $top lp_ring_comparator_p 0 0
lassign [dict get $p_ring outer] ox1 oy1 ox2 oy2

# RAILS TO RINGS
lp::tie_row $n_ring delay VSS left
lp::tie_row $n_ring units VSS right
foreach name {sinks hyst_b} {
    lp::tie_row $n_ring $name VSS
}
lp::tie_row $n_ring steer VSS right
lassign [lp::track_span steer VSS] y1 y2
lp::paint_box m1 [lindex [lp::row_box ninv] 2] $y1 [lindex [lp::row_box npd] 0] $y2
lp::paint_box m1 [lindex [lp::row_box npd] 2] $y1 [lindex [lp::row_box steer] 0] $y2
lp::tie_row $p_ring load VDD left
lp::tie_row $p_ring chain1 VDD left
foreach name {stage ppd pinv} {
    lp::tie_row $p_ring $name VDD right
}

# ROUTING
# Every net has metal4 columns at x of its own, 0.8 um apart where they meet, with a
# stack down to each track that a column crosses. Metal3 lanes run across the middle
# of a row's diffusion, where no stack lies, or along a track of their own net.
# Column places are internal units, picked by hand.
set top_edge $oy2
set lane_units [lp::lane_y units]
set lane_sinks [lp::lane_y sinks]
set lane_a [lp::lane_y hyst_a]
set lane_b [lp::lane_y hyst_b]
set lane_pd [expr {$lane_units - 100}]
set lane_pdb [expr {$lane_units + 100}]

proc lane {y x1 x2} {
    lp::via3 $x1 $y
    lp::wire m3 $x1 $y $x2 $y
    lp::via3 $x2 $y
}

# From a row's track up at x1, across on metal3 and down a column at x2 to other rows
proc hop {net row x1 x2 rows} {
    set y [lp::track_y $row $net]
    lp::stack $x1 $y m1 m3
    lp::wire m3 $x1 $y $x2 $y
    lp::via3 $x2 $y
    lp::column $x2 $net $rows [list $y]
}

# Pair
foreach {net x} {VIN 3000 VCM 3160 TAIL 5300 FIRST 3800 DIODE 3960} {
    lp::stack $x [pair_y $net] m1 m4
}
lp::column 3000 VIN {} [list 0 [pair_y VIN]]
lp::column 3160 VCM {} [list 0 [pair_y VCM]]
lp::route [list 5300 [pair_y TAIL] 5300 $lane_units 9140 $lane_units 9140 [lp::track_y units TAIL]]
lp::stack 9140 [lp::track_y units TAIL] m1 m4
lp::column 3800 FIRST {load} [list [pair_y FIRST]]
lp::column 3960 DIODE {load} [list [pair_y DIODE]]

# First stage to the steering switches, the second stage and the power-down pull-up
lp::column 11280 DIODE {steer load}
lp::column 11440 FIRST {steer load}
hop FIRST load 16560 17360 {stage ppd}

# Second stage
lp::column 8380 SECOND {ninv sinks}
lp::column 9780 SECOND {npd sinks}
lp::column 11120 SECOND {steer sinks}
hop SECOND sinks 16100 17040 {stage pinv}

# Sense node
lp::column 7000 SENSE {delay sinks}
lp::column 7160 SENSE {sinks chain4}
lp::column 8540 SENSE {ninv sinks}
lane $lane_sinks 8540 16720
lp::column 16720 SENSE {pinv} [list $lane_sinks]

# Outputs
lp::column 8700 CMP {ninv} [list $lane_a $top_edge]
lane $lane_a 8700 16880
lp::column 10960 CMP {steer} [list $lane_a]
lp::via3 10960 $lane_a
lp::column 16880 CMP {pinv} [list $lane_a]
lp::column 8860 READY {ninv} [list $lane_b $top_edge]
lane $lane_b 8860 17200
lp::column 17200 READY {pinv} [list $lane_b]

# Bias current and power-down
lp::column 9300 IB {units npd sinks hyst_a hyst_b} {0}
lp::column 9460 PD {npd} [list 0 $lane_pd]
lane $lane_pd 9460 17680
lp::column 17680 PD {ppd} [list $lane_pd]
lp::column 9620 PDB {npd} [list $lane_pdb]
lane $lane_pdb 9620 17520
lp::column 17520 PDB {ppd} [list $lane_pdb]

# Hysteresis stack
lp::column 11600 HYST {steer hyst_a}
lp::column 12000 HYST3 {hyst_a hyst_b}

# Chain
lp::column 400 PULL12 {chain4 chain3}
lp::column 560 PULL8 {chain3 chain2}
lp::column 720 PULL4 {chain2 chain1}
set y [expr {$ny2 - $tap / 2}]
lp::stack 16400 $y m1 m4
lp::column 16400 VSS {chain4 chain3 chain2 chain1} [list $y]

# PINS
foreach {net x} {VIN 3000 VCM 3160 IB 9300 PD 9460} {
    lp::pin $net m4 [expr {$x - 30}] 0 [expr {$x + 30}] 120
}
foreach {net x} {CMP 8700 READY 8860} {
    lp::pin $net m4 [expr {$x - 30}] [expr {$top_edge - 120}] [expr {$x + 30}] $top_edge
}
lp::pin VSS m1 $nx1 $ny1 $nx2 [expr {$ny1 + $tap}]
lp::pin VDD m1 $ox1 [expr {$oy2 - $tap}] $ox2 $oy2

lp::write_gds $top
