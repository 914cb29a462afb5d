source [file join [file dirname [info script]] .. lib.tcl]
source [file join [file dirname [info script]] .. .. primitives device_row.tcl]
source [file join [file dirname [info script]] .. .. primitives res_array.tcl]
source [file join [file dirname [info script]] wiring.tcl]

set top bias

# NMOS ROWS
# XN1 sits in the middle of the eight XN2 fingers. The XN2 dummies sit on RS and the
# cascode dummies on RN, their own source nets, which saves two diffusion breaks each.
set reference {A {g NB s VSS d NB} B {g NB s RS d PB}}
set rows(xn) [lp::device_row lp_row_bias_reference n 10 2 DBBBBABBBBD $reference -rail RS]
set rows(copies) [lp::device_row lp_row_bias_copies n 10 2 DSKD \
    {S {g NB s VSS d SU} K {g NB s VSS d VCP}} -rail VSS]
set rows(cascode_n) [lp::device_row lp_row_bias_cascode_n n 16 16 DAAD {A {g VCN s RN d VCN}} -rail RN]
set rows(switch) [lp::device_row lp_row_bias_switch n 3.25 20 DAD {A {g PDB s VSS d RM}} -rail VSS]
set rows(clamps_n) [lp::device_row lp_row_bias_clamps_n n 1 1 DIOSVD \
    {I {g PD s VSS d PDB} O {g PD s VSS d NB} S {g PD s VSS d SU} V {g PD s VSS d VCN}} -rail VSS]
set rows(inject) [lp::device_row lp_row_bias_inject n 1 2 DJD {J {g SU s VSS d PB}} -rail VSS]

# RESISTORS
# One array holds the three strings, RC, RN and RP, with one shared row of joints at
# each end, and shares the NMOS ring. The RN string ends on VSS, which the generator
# keeps off its ports, so that end is named RN_END and joined to the rail here.
set strings [lp::res_array lp_res_bias 0.35 18.5 D[string repeat C 3][string repeat N 13][string repeat P 13]D \
    {C {p RS n RM} N {p RN n RN_END} P {p VDD n RP}} -join series -rail VSS -ring 0 -rows shared]

# PMOS ROWS
# The pull-up chain is split over one row of four and two rows of two, which stand side
# by side over the output mirror. The chain carries a start-up current that matches
# nothing, so its rows have no dummies, and the nodes inside each row have no contact.
# PULL6 is the top track of both short rows, which are joined on metal1 across the gap.
set outputs {A {g PB s VDD d IOTA} B {g PB s VDD d ICMP} C {g PB s VDD d NB} E {g PB s VDD d PB}
    F {g PB s VDD d IRET} G {g PB s VDD d VCN}}
set rows(mirror_p) [lp::device_row lp_row_bias_mirror_p p 4 8 DABCEFGD $outputs -rail VDD]
set rows(cascode_p) [lp::device_row lp_row_bias_cascode_p p 12 8 DAAD {A {g VCP s RP d VCP}} -rail VDD]
set rows(clamps_p) [lp::device_row lp_row_bias_clamps_p p 1 1 DIOVD \
    {I {g PD s VDD d PDB} O {g PDB s VDD d PB} V {g PDB s VDD d VCP}} -rail VDD]
set rows(pull_a) [lp::device_row lp_row_bias_pull_a p 0.42 20 ABCE \
    {A {g PD s VDD d PULL1} B {g PD s PULL1 d PULL2} C {g PD s PULL2 d PULL3} E {g PD s PULL3 d PULL4}} \
    -ends bare -inner {PULL1 PULL2 PULL3}]
set rows(pull_b) [lp::device_row lp_row_bias_pull_b p 0.42 20 AB \
    {A {g PD s PULL4 d PULL5} B {g PD s PULL5 d PULL6}} -above {PULL4 PULL6} -ends bare -inner {PULL5}]
set rows(pull_c) [lp::device_row lp_row_bias_pull_c p 0.42 20 AB \
    {A {g PD s PULL6 d PULL7} B {g PD s PULL7 d SU}} -above {SU PULL6} -ends bare -inner {PULL7}]

lp::start_cell $top

# NMOS PLACES
# Rows are placed by the lower left corner of their box. Coordinates are internal
# units (5 nm) with the NMOS rows' lower left corner at the origin. Stacked rows keep
# 0.2 um between their outer tracks, which clears the local interconnect rule. Rows
# side by side keep 0.5 um, and the resistor array twice that, since its implant must
# keep 0.585 um from the MV N+ devices.
set gap 100
set stacked 40
bias::put switch 0 0
bias::put cascode_n 0 [expr {[bias::top switch] + $stacked}]
set middle [expr {[bias::right cascode_n] + $gap}]
bias::put clamps_n $middle 0
bias::put inject $middle [expr {[bias::top clamps_n] + $stacked}]
bias::put copies [expr {$middle + [bias::width xn] - [bias::width copies]}] 0
bias::put xn $middle [expr {[bias::top copies] + $stacked}]
lassign [dict get $strings outer] rx1 ry1 rx2 ry2
set res_x [expr {[bias::right xn] + 2 * $gap}]
set res_y [expr {[bias::top xn] - $ry2}]
lp::place $top lp_res_bias $res_x $res_y
load $top -silent
set res_right [expr {$res_x + $rx2}]

proc port_x {net} {
    lassign [dict get $::strings ports $net] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2 + $::res_x}]
}
proc port_y {net} {
    lassign [dict get $::strings ports $net] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2 + $::res_y}]
}

# NMOS RING
# The rows sit 0.2 um below and above the hole and 0.4 um from its left side.
# Resistor poly keeps 0.48 um from the tap, so the right side stands 0.5 um off.
set ring_n [lp::guard_ring lp_ring_bias_n ptap -0.4 -0.2 [lp::um [expr {$res_right + 100}]] \
    [lp::um [expr {[bias::top xn] + $stacked}]] -net VSS -tap 0.5]
lp::place $top lp_ring_bias_n 0 0
load $top -silent
lassign [dict get $ring_n outer] nx1 ny1 nx2 ny2
lassign [dict get $ring_n hole] nh1 nh2 nh3 nh4

# PMOS PLACES
# The cascode row stands right of the pull-up rows and reaches over the RP port of the
# resistor array, so that RP drops straight onto it. The n-tap must keep 0.76 um from
# the NMOS ring's p-tap, and the rows sit 0.35 um inside a ring of 0.5 um. The n-well's
# left edge is set level with the thick-oxide marker round the NMOS ring, 0.185 um
# outside its tap.
set clear_p 70
set tap_p 100
set well 66
set p_left [expr {$nx1 - 37 + $well + $tap_p + $clear_p}]
set p_bottom [expr {$ny2 + 160 + $tap_p + $stacked}]
bias::put mirror_p [expr {$p_left + 764}] $p_bottom
bias::put clamps_p [expr {[bias::right mirror_p] + 100}] $p_bottom
bias::put pull_b $p_left [expr {[bias::top mirror_p] + $stacked}]
bias::put pull_c [expr {[bias::right pull_b] + $gap}] [expr {[bias::top mirror_p] + $stacked}]
bias::put pull_a $p_left [expr {[bias::top pull_b] + $stacked}]
set p_right [expr {max([port_x RP] + 80, [bias::right pull_c] + $gap + [bias::width cascode_p])}]
bias::put cascode_p [expr {$p_right - [bias::width cascode_p]}] $p_bottom
set ring_p [lp::guard_ring lp_ring_bias_p nwell [lp::um [expr {$p_left - $clear_p}]] \
    [lp::um [expr {$p_bottom - $stacked}]] [lp::um [expr {$p_right + $clear_p}]] \
    [lp::um [expr {max([bias::top pull_a], [bias::top cascode_p]) + $stacked}]] -net VDD -tap [lp::um $tap_p]]
lp::place $top lp_ring_bias_p 0 0
load $top -silent
lassign [dict get $ring_p outer] px1 py1 px2 py2

# WIRING
# Metal4 columns drop onto the row tracks. Nets whose rows do not share an x span
# cross on metal3 over the bodies of the NMOS cascode and reference rows, where no
# via lands. Column places are picked by hand on a 0.8 um pitch. bias::drop refuses
# a column that misses its track, and bias::check two nets that come too close.
set ring_n_low [expr {($ny1 + $nh2) / 2}]
set ring_p_low [expr {($py1 + [lindex [dict get $ring_p hole] 1]) / 2}]
set top_edge [expr {$py2 + $well}]
set pin_end [expr {$top_edge - 50}]
set bus_rs [expr {[lindex [bias::track xn RS] 2] + 180}]
set bus_pdb [expr {$bus_rs + 160}]
set bus_rn [expr {$bus_rs + 320}]
set bus_rm [expr {$bus_rs + 480}]
set bus_su [expr {$bus_rs + 640}]
lassign [bias::box cascode_p] x1 y1 x2 y2
set jog_vcp [expr {($y1 + $y2) / 2}]

bias::drop NB 13390 {row:clamps_n row:xn row:mirror_p}
bias::drop NB 16874 {row:xn row:copies}

bias::drop PB 13550 {row:inject row:xn row:mirror_p}
bias::drop PB 15500 {row:xn row:clamps_p}

bias::drop VCN 12900 {row:cascode_n row:mirror_p}
bias::drop VCN 13710 [list row:clamps_n row:mirror_p to:$pin_end]

bias::drop SU 13870 [list row:clamps_n row:inject via:$bus_su row:pull_c]
bias::drop SU 16714 [list via:$bus_su row:copies]
bias::bus SU $bus_su 13870 16714

bias::drop PD 14676 [list row:clamps_n row:clamps_p row:pull_c row:pull_a to:$pin_end]

bias::drop PDB 14836 [list row:clamps_n via:$bus_pdb row:clamps_p]
bias::drop PDB 11800 [list row:switch via:$bus_pdb]
bias::bus PDB $bus_pdb 11800 14836

bias::drop VCP 17734 [list row:copies row:cascode_p via:$jog_vcp to:$pin_end]
bias::drop VCP 15800 [list row:clamps_p via:$jog_vcp]
bias::bus VCP $jog_vcp 15800 17734

bias::drop RS 18300 [list row:xn via:$bus_rs]
bias::drop RS [port_x RS] [list m1:[port_y RS] via:$bus_rs]
bias::bus RS $bus_rs 18300 [port_x RS]

bias::drop RN 12700 [list row:cascode_n via:$bus_rn]
bias::drop RN [port_x RN] [list m1:[port_y RN] via:$bus_rn]
bias::bus RN $bus_rn 12700 [port_x RN]

bias::drop RM 11960 [list row:switch via:$bus_rm]
bias::drop RM [port_x RM] [list via:$bus_rm m1:[port_y RM]]
bias::bus RM $bus_rm 11960 [port_x RM]

bias::drop RP [port_x RP] [list m1:[port_y RP] row:cascode_p]

bias::drop PULL4 4000 {row:pull_a row:pull_b}
foreach net {PD PULL6} {
    lassign [bias::track pull_b $net] x1 x2 y
    bias::paint m1 $net $x2 [expr {$y - 30}] [lindex [bias::track pull_c $net] 0] [expr {$y + 30}]
}

foreach net {IOTA ICMP IRET} x {2000 2160 2320} {
    bias::drop $net $x [list row:mirror_p to:$pin_end]
}

# SUPPLIES
bias::drop VSS 14030 [list row:inject row:clamps_n m1:$ring_n_low]
bias::drop VSS 17034 [list row:copies m1:$ring_n_low]
bias::drop VDD 15160 [list row:clamps_p m1:$ring_p_low]
bias::drop VDD [port_x VDD] [list m1:[port_y VDD] m1:$ring_p_low]

# Rails reach the rings on metal1 where nothing lies between.
foreach {name net sides} {switch VSS left pull_a VDD left mirror_p VDD left cascode_p VDD right} {
    lassign [bias::track $name $net] x1 x2 y
    set span [list [expr {$y - 30}] [expr {$y + 30}]]
    lp::tie_to_ring [expr {$net eq "VSS" ? $ring_n : $ring_p}] $span $x1 $x2 $sides
}
foreach span [dict get $strings rails] {
    lassign [lp::shift $span $res_y] y1 y2
    bias::paint m1 VSS $res_right $y1 $nh3 $y2
}
lassign [bias::track xn VSS] x1 x2 y
bias::paint m1 VSS $x2 [expr {$y - 30}] $res_x [expr {$y + 30}]
foreach x {13400 18400 23000} {
    bias::paint m1 VSS $x [expr {$y - 30}] [expr {$x + 100}] $nh4
}
lassign [lp::shift [lindex [dict get $strings rails] 0] $res_y] y1 y2
bias::paint m1 VSS 20000 $nh2 20100 $y1
lassign [lp::moved [dict get $strings ports RN_END] $res_x $res_y] x1 y1 x2 y2
lassign [lp::shift [lindex [dict get $strings rails] 1] $res_y] rail_low
bias::paint m1 VSS $x1 $y2 $x2 $rail_low

bias::check

# PINS
foreach net {IOTA ICMP IRET VCN PD VCP} x {2000 2160 2320 13710 14676 17734} {
    lp::pin $net m4 [expr {$x - 30}] [expr {$pin_end - 200}] [expr {$x + 30}] $pin_end
}
foreach net {NB PB} x {13390 13550} {
    lp::pin $net m4 [expr {$x - 30}] [expr {$bus_su + 160}] [expr {$x + 30}] [expr {$bus_su + 360}]
}
lp::pin VDD m1 [expr {$px1 + 200}] [expr {$py2 - 100}] [expr {$px1 + 400}] $py2
lp::pin VSS m1 [expr {$nx1 + 200}] $ny1 [expr {$nx1 + 400}] [expr {$ny1 + 100}]

lp::write_gds $top
