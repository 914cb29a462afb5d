package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. primitives cascode_mirror.tcl]
source [file join $here .. primitives cc_pair.tcl]
source [file join $here .. primitives res_array.tcl]

set serial 0
proc fresh {prefix} {
    incr ::serial
    return ${prefix}t$::serial
}

proc row {args} {
    lp::device_row [fresh lp_row_] {*}$args
}

proc ring {args} {
    lp::guard_ring [fresh lp_ring_] {*}$args
}

proc mirror {args} {
    lp::cascode_mirror [fresh lp_mirror_] {*}$args
}

proc pair {args} {
    lp::cc_pair [fresh lp_pair_] {*}$args
}

proc resistors {args} {
    lp::res_array [fresh lp_res_] {*}$args
}

set halves {A {p A1 n A2} B {p B1 n B2}}

set one {A {g G s S d D}}

# DEVICE ROW LIMITS
test row-l-over {a channel just over 20 um} -body {
    row n 1 20.005 DAD $one -rail S
} -returnCodes error -match glob -result {parameter l: longer than 20*}

test row-l-max {a 20 um channel} -body {
    dict get [row n 1 20 DAD $one -rail S] fingers
} -result 3

test row-l-under {a channel just under 0.5 um} -body {
    row n 1 0.495 DAD $one -rail S
} -returnCodes error -match glob -result {parameter l: shorter than 0.5*}

test row-l-min {a 0.5 um channel} -body {
    dict get [row p 1 0.5 DAD $one -rail S] fingers
} -result 3

test row-w-under {a finger just under 0.42 um} -body {
    row n 0.415 1 DAD $one -rail S
} -returnCodes error -match glob -result {parameter w: narrower than 0.42*}

test row-w-min {a 0.42 um finger} -body {
    dict get [row n 0.42 1 DAD $one -rail S] fingers
} -result 3

test row-w-grid {a width off the 5 nm grid} -body {
    row n 1.002 1 DAD $one -rail S
} -returnCodes error -match glob -result {parameter w: not on the 5 nm grid*}

test row-w-on-grid {a width one grid step away} -body {
    dict get [row n 1.005 1 DAD $one -rail S] fingers
} -result 3

test row-l-grid {a length off the 5 nm grid} -body {
    row n 1 1.0001 DAD $one -rail S
} -returnCodes error -match glob -result {parameter l: not on the 5 nm grid*}

test row-w-text {a width that is not a number} -body {
    row n abc 1 DAD $one -rail S
} -returnCodes error -match glob -result {parameter w: not a number*}

test row-l-empty {an empty length} -body {
    row n 1 {} DAD $one -rail S
} -returnCodes error -match glob -result {parameter l: not a number*}

test row-w-nan {a width of nan} -body {
    row n nan 1 DAD $one -rail S
} -returnCodes error -match glob -result {parameter w: not a number*}

test row-type {a device type that is neither n nor p} -body {
    row x 1 1 DAD $one -rail S
} -returnCodes error -match glob -result {parameter type:*}

test row-pattern-digit {a pattern with a digit} -body {
    row n 1 1 DA1D $one -rail S
} -returnCodes error -match glob -result {parameter pattern: a pattern is a string of letters*}

test row-pattern-no-dummy {a pattern without a dummy at its start} -body {
    row n 1 1 AD $one -rail S
} -returnCodes error -match glob -result {parameter pattern: a pattern starts and ends with a dummy*}

test row-ends-name {an ends option that is neither dummy nor bare} -body {
    row n 1 1 DAD $one -rail S -ends open
} -returnCodes error -match glob -result {parameter ends: ends is dummy or bare*}

test row-ends-bare {bare ends take a pattern with no dummy and need no rail} -body {
    set found [row p 0.42 20 AB {A {g G s S d X} B {g G s X d Y}} -ends bare]
    list [dict get $found fingers] [dict get $found breaks]
} -result {2 0}

test row-inner-gate {an inner net that is also a gate} -body {
    row p 0.42 20 AB {A {g G s S d X} B {g G s X d Y}} -ends bare -inner {G}
} -returnCodes error -match glob -result {parameter inner: net G needs a track*}

test row-inner-end {an inner net on the end strip of a row} -body {
    row p 0.42 20 AB {A {g G s S d X} B {g G s X d Y}} -ends bare -inner {Y}
} -returnCodes error -match glob -result {parameter inner: net Y is not one strip shared by two fingers*}

test row-inner-stack {an inner net of a stack has no track and lowers the row by one pitch} -body {
    set stack {A {g G s S d X} B {g G s X d Y}}
    set tracked [row p 0.42 20 AB $stack -ends bare]
    set found [row p 0.42 20 AB $stack -ends bare -inner {X}]
    list [dict keys [dict get $found tracks]] \
        [expr {[lindex [dict get $tracked box] 3] - [lindex [dict get $found box] 3]}]
} -result {{G S Y} 120}

test row-levels-share {end nets of a stack share level 0, which lowers the row by one pitch} -body {
    set stack {A {g G s S d X} B {g G s X d Y} C {g G s Y d Z}}
    set tracked [row p 0.42 1 ABC $stack -ends bare]
    set found [row p 0.42 1 ABC $stack -ends bare -levels {S 0 Z 0}]
    list [dict get $found spans S] [lindex [dict get $found tracks Z] 0] [lindex [dict get $found tracks X] 0] \
        [expr {[lindex [dict get $tracked box] 3] - [lindex [dict get $found box] 3]}]
} -result {{0 58} 150 270 120}

test row-levels-overlap {two nets whose spans overlap on one level} -body {
    row p 0.42 1 AB {A {g G s S d X} B {g G s X d S}} -ends bare -levels {S 0 X 0}
} -returnCodes error -match glob -result {parameter levels: nets * overlap on level 0*}

test row-levels-gate {a level for a gate net} -body {
    row p 0.42 1 AB {A {g G s S d X} B {g G s X d Y}} -ends bare -levels {G 0}
} -returnCodes error -match glob -result {parameter levels: net G has no track above the row*}

test row-pattern-letter {a letter with no nets} -body {
    row n 1 1 DABD $one -rail S
} -returnCodes error -match glob -result {parameter pattern: letter B has no entry*}

test row-nets-role {a device without a drain net} -body {
    row n 1 1 DAD {A {g G s S}} -rail S
} -returnCodes error -match glob -result {parameter nets: letter A has no d net*}

test row-net-name {a net name with a space} -body {
    row n 1 1 DAD {A {g {G 1} s S d D}} -rail S
} -returnCodes error -match glob -result {parameter A.g:*}

test row-rail {dummies without a rail} -body {
    row n 1 1 DAD $one
} -returnCodes error -match glob -result {parameter rail: dummy fingers need a rail*}

test row-option {an unknown option} -body {
    row n 1 1 DAD $one -rail S -rial S
} -returnCodes error -match glob -result {parameter rial: no such option*}

test row-cell-prefix {a row cell without its prefix} -body {
    lp::device_row row_x n 1 1 DAD $one -rail S
} -returnCodes error -match glob -result {parameter cell: the cell name must start with lp_row_*}

# DEVICE ROW BREAKS
test row-mirror-breaks {AABBBBAA has its rail on every outer strip} -body {
    dict get [row n 1 1 DAABBBBAAD {A {g G s S d X} B {g G s S d Y}} -rail S] breaks
} -result 0

test row-abba-breaks {ABBA ends on drains, so each dummy stands apart} -body {
    dict get [row n 1 1 DABBAD {A {g G s S d X} B {g G s S d Y}} -rail S] breaks
} -result 2

test row-cascode-breaks {cascodes share no net, so every neighbour is a break} -body {
    dict get [row n 1 4 DABD {A {g C s X d P} B {g C s Y d Q}} -rail S] breaks
} -result 3

# GUARD RING LIMITS
test ring-tap-under {a ring just narrower than 0.5 um} -body {
    ring ptap 0 0 2 2 -tap 0.495
} -returnCodes error -match glob -result {parameter tap: a ring narrower than 0.5 um*}

test ring-tap-min {a 0.5 um ring} -body {
    dict get [ring ptap 0 0 2 2 -tap 0.5] tap
} -result 100

test ring-tap-over {a ring just wider than 5 um} -body {
    ring nwell 0 0 2 2 -tap 5.005
} -returnCodes error -match glob -result {parameter tap: wider than 5 um*}

test ring-tap-max {a 5 um ring} -body {
    dict get [ring nwell 0 0 2 2 -tap 5] tap
} -result 1000

test ring-hole-under {a hole just under 1 um} -body {
    ring ptap 0 0 0.995 2
} -returnCodes error -match glob -result {parameter x2:*}

test ring-hole-min {a 1 um hole} -body {
    dict get [ring ptap 0 0 1 1] hole
} -result {0 0 200 200}

test ring-kind {a ring kind that does not exist} -body {
    ring nokit 0 0 2 2
} -returnCodes error -match glob -result {parameter kind:*}

test ring-grid {a hole corner off the 5 nm grid} -body {
    ring ptap 0.001 0 2 2
} -returnCodes error -match glob -result {parameter x1: not on the 5 nm grid*}

test ring-bar-close {a bar that leaves less than 1 um below it} -body {
    ring ptap 0 0 4 4 -bars 0.995
} -returnCodes error -match glob -result {parameter bars:*}

test ring-bar {a bar that leaves 1 um below it} -body {
    dict get [ring ptap 0 0 4 4 -bars 1] bars
} -result 200

# CASCODE MIRROR LIMITS
test mirror-cl-under {a cascode just under 4 um} -body {
    mirror n 2 2 4 2 3.995
} -returnCodes error -match glob -result {parameter cl: a cascode shorter than 4 um*}

test mirror-cl-min {a 4 um cascode} -body {
    dict get [mirror n 2 2 4 2 4] mirror_pattern
} -result DAABBBBAAD

test mirror-l-over {a mirror channel just over 20 um} -body {
    mirror n 2 20.005 4 2 4
} -returnCodes error -match glob -result {parameter l: longer than 20*}

test mirror-w-over {a finger just over 24 um} -body {
    mirror p 24.005 2 4 2 4
} -returnCodes error -match glob -result {parameter w: wider than 24 um*}

test mirror-w-max {a 24 um finger} -body {
    dict get [mirror p 24 2 4 2 4] cascode_pattern
} -result DABD

test mirror-cw-under {a cascode finger just under 0.42 um} -body {
    mirror n 2 2 4 0.415 4
} -returnCodes error -match glob -result {parameter cw: narrower than 0.42*}

test mirror-fingers-zero {no fingers} -body {
    mirror n 2 2 0 2 4
} -returnCodes error -match glob -result {parameter fingers: outside 1 to 200*}

test mirror-fingers-one {one finger each} -body {
    dict get [mirror n 2 2 1 2 4] mirror_pattern
} -result DABD

test mirror-fingers-text {a finger count that is not a whole number} -body {
    mirror n 2 2 2.5 2 4
} -returnCodes error -match glob -result {parameter fingers: not a whole number*}

test mirror-ratio {a ratio of 1:3} -body {
    dict get [mirror n 2 2 2 2 4 -ratio 3] mirror_pattern
} -result DABBBABBBD

test mirror-pattern-count {a pattern that does not hold the fingers asked for} -body {
    mirror n 2 2 4 2 4 -pattern AABB
} -returnCodes error -match glob -result {parameter pattern: the mirror row must hold 4 A*}

test mirror-nets {nets without a rail} -body {
    mirror n 2 2 4 2 4 -nets {g G vc VC in IN out OUT}
} -returnCodes error -match glob -result {parameter nets: no rail net*}

test mirror-clearance-under {an NMOS mirror 0.365 um from its ring} -body {
    mirror n 2 2 4 2 4 -clearance 0.365
} -returnCodes error -match glob -result {parameter clearance: NMOS rows keep 0.37 um*}

test mirror-clearance-min {an NMOS mirror 0.37 um from its ring} -body {
    dict get [mirror n 2 2 4 2 4 -clearance 0.37] arrange
} -result side

test mirror-diode {a diode flag that is not 0 or 1} -body {
    mirror n 2 2 4 2 4 -diode yes
} -returnCodes error -match glob -result {parameter diode:*}

# DEVICE ROW ON A TAP AND OPEN ROWS
test row-tap-flag {a tap flag that is not 0 or 1} -body {
    row n 1 1 DAD $one -rail S -tap 2
} -returnCodes error -match glob -result {parameter tap: tap is 0 or 1*}

test row-tap-above {a rail on the tap that is also asked for above} -body {
    row n 1 1 DAD $one -rail S -tap 1 -above S
} -returnCodes error -match glob -result {parameter above: the rail goes to the tap*}

test row-tap {a rail on the tap has no track, and the tap lies 0.175 um below the gate track} -body {
    set found [row n 1 1 DAD {A {g G s S d X}} -rail S -tap 1]
    list [dict keys [dict get $found tracks]] [dict get $found tap_edge] [lindex [dict get $found box] 1]
} -result {{G X} -238 -238}

test row-drop {a tap dropped by 1 um} -body {
    set found [row n 1 1 DAD {A {g G s S d X}} -rail S -tap 1 -drop 1]
    list [dict get $found tap_edge] [lindex [dict get $found box] 1]
} -result {-438 -438}

test row-drop-track {a dropped tap under a row whose rail has a track} -body {
    row n 1 1 DAD $one -rail S -drop 1
} -returnCodes error -match glob -result {parameter drop: drop needs -tap 1*}

test row-drop-up {a tap raised into the row} -body {
    row n 1 1 DAD $one -rail S -tap 1 -drop -0.5
} -returnCodes error -match glob -result {parameter drop: the tap cannot rise into the row*}

test row-drop-grid {a drop off the grid} -body {
    row n 1 1 DAD $one -rail S -tap 1 -drop 0.001
} -returnCodes error -match glob -result {parameter drop: not on the 5 nm grid*}

test row-open-dummy {a row open at its left that starts with a dummy} -body {
    row n 1 4 DABD {A {g C s X d P} B {g C s Y d Q}} -rail S -open left
} -returnCodes error -match glob -result {parameter pattern: a row open at its left starts with a device*}

test row-open-side {a row open at its right} -body {
    row n 1 4 ABD {A {g C s X d P} B {g C s Y d Q}} -rail S -open right
} -returnCodes error -match glob -result {parameter open: open is none or left*}

test row-open {a row open at its left keeps its right dummy} -body {
    set found [row n 1 4 ABD {A {g C s X d P} B {g C s Y d Q}} -rail S -open left]
    list [dict get $found fingers] [dict get $found breaks]
} -result {3 2}

test row-open-end {a row open at its left still needs its right dummy} -body {
    row n 1 4 AB {A {g C s X d P} B {g C s Y d Q}} -rail S -open left
} -returnCodes error -match glob -result {parameter pattern: a pattern starts and ends with a dummy*}

# FOLDED MIRROR
test mirror-rows-over {three rows} -body {
    mirror n 2 2 4 2 4 -rows 3
} -returnCodes error -match glob -result {parameter rows: outside 1 to 2*}

test mirror-rows-under {no rows} -body {
    mirror n 2 2 4 2 4 -rows 0
} -returnCodes error -match glob -result {parameter rows: outside 1 to 2*}

test mirror-rows {two rows, the second with A and B swapped} -body {
    set found [mirror n 2 2 4 2 4 -rows 2 -cfingers 2]
    list [dict get $found arrange] [dict get $found mirror_pattern] [dict get $found cascode_pattern]
} -result {side {DABBAD DBAABD} {AB BA}}

test mirror-rows-ratio {two rows at 1:3 hold the second row reversed} -body {
    dict get [mirror n 2 2 2 2 4 -rows 2 -ratio 3 -arrange stack] mirror_pattern
} -result {DABBBD DBBBAD}

test mirror-rows-odd {two rows of an odd finger count} -body {
    mirror n 2 2 3 2 4 -rows 2
} -returnCodes error -match glob -result {parameter fingers: two rows need an even finger count*}

test mirror-rows-two {two rows of one finger each} -body {
    dict get [mirror n 2 2 2 2 4 -rows 2 -arrange stack] mirror_pattern
} -result {DABD DBAD}

test mirror-rows-cascode-odd {an odd cascode finger count beside two rows} -body {
    mirror n 2 2 4 2 4 -rows 2 -cfingers 1
} -returnCodes error -match glob -result {parameter cfingers: cascodes beside two rows need an even*}

test mirror-rows-stack {an odd cascode finger count above two rows} -body {
    dict get [mirror n 2 2 4 2 4 -rows 2 -cfingers 1 -arrange stack] cascode_pattern
} -result {AB}

test mirror-rows-pattern {a first row that does not hold half the fingers} -body {
    mirror n 2 2 4 2 4 -rows 2 -cfingers 2 -pattern AAAB
} -returnCodes error -match glob -result {parameter pattern: the first mirror row must hold 2 A*}

test mirror-tap-one-row {a rail on the tap in one row takes the rail track and the clearance, 0.825 um, off the height} -body {
    set track [dict get [mirror n 2 2 4 2 4 -arrange side] outer]
    set tap [dict get [mirror n 2 2 4 2 4 -tap 1] outer]
    expr {([lindex $track 3] - [lindex $track 1]) - ([lindex $tap 3] - [lindex $tap 1])}
} -result 165

test mirror-share-one-row {a shared dummy in one row saves as much as in two} -body {
    set apart [dict get [mirror p 4 2 4 2 4 -cfingers 2 -arrange side] outer]
    set shared [dict get [mirror p 4 2 4 2 4 -cfingers 2 -share 1] outer]
    expr {([lindex $apart 2] - [lindex $apart 0]) - ([lindex $shared 2] - [lindex $shared 0])}
} -result 1116

test mirror-share-stack {a shared dummy with the cascode row above} -body {
    mirror n 2 2 4 2 4 -rows 2 -arrange stack -share 1
} -returnCodes error -match glob -result {parameter share: only cascode rows beside*}

test mirror-share-diode {a shared dummy with the diode link} -body {
    mirror n 2 2 4 2 4 -rows 2 -cfingers 2 -share 1 -diode 1
} -returnCodes error -match glob -result {parameter share: a shared dummy leaves no gap*}

test mirror-share {a shared dummy takes the cascode dummy and the gap, 5.58 um, off the width} -body {
    set apart [dict get [mirror p 4 2 4 2 4 -rows 2 -cfingers 2] outer]
    set shared [dict get [mirror p 4 2 4 2 4 -rows 2 -cfingers 2 -share 1] outer]
    expr {([lindex $apart 2] - [lindex $apart 0]) - ([lindex $shared 2] - [lindex $shared 0])}
} -result 1116

test mirror-tap-below {mirror rows narrower than their cascodes reach down to the cascodes' tap} -body {
    set narrow [dict get [mirror n 2 2 4 4 4 -rows 2 -cfingers 2 -tap 1] outer]
    set level [dict get [mirror n 4 2 4 4 4 -rows 2 -cfingers 2 -tap 1] outer]
    expr {([lindex $narrow 3] - [lindex $narrow 1]) - ([lindex $level 3] - [lindex $level 1])}
} -result 0

test mirror-tap {a rail on the tap beside a narrower cascode row, with the diode link} -body {
    dict get [mirror p 4 2 4 2 4 -rows 2 -cfingers 2 -tap 1 -diode 1] arrange
} -result side

# COMMON-CENTROID PAIR LIMITS
test pair-l-over {a pair channel just over 20 um} -body {
    pair n 2 20.005 4
} -returnCodes error -match glob -result {parameter l: longer than 20*}

test pair-l-max {a 20 um pair channel} -body {
    dict get [pair n 2 20 4] patterns
} -result {DABBAD DBAABD}

test pair-w-under {a pair finger just under 0.42 um} -body {
    pair p 0.415 1 4
} -returnCodes error -match glob -result {parameter w: narrower than 0.42*}

test pair-w-min {a 0.42 um pair finger} -body {
    dict get [pair p 0.42 1 2] patterns
} -result {DABD DBAD}

test pair-w-over {a pair finger just over 24 um} -body {
    pair n 24.005 1 4
} -returnCodes error -match glob -result {parameter w: wider than 24 um*}

test pair-w-max {a 24 um pair finger} -body {
    dict get [pair n 24 1 4] patterns
} -result {DABBAD DBAABD}

test pair-w-grid {a pair width off the 5 nm grid} -body {
    pair n 1.001 1 4
} -returnCodes error -match glob -result {parameter w: not on the 5 nm grid*}

test pair-columns-odd {an odd column count} -body {
    pair n 1 1 3
} -returnCodes error -match glob -result {parameter columns: the column count must be even*}

test pair-columns-one {a single column} -body {
    pair n 1 1 1
} -returnCodes error -match glob -result {parameter columns: outside 2 to 200*}

test pair-columns-text {a column count that is not a number} -body {
    pair n 1 1 four
} -returnCodes error -match glob -result {parameter columns: not a whole number*}

test pair-columns-eight {eight columns} -body {
    dict get [pair n 1 1 8] patterns
} -result {DABBAABBAD DBAABBAABD}

test pair-nets {nets without a source} -body {
    pair n 1 1 4 -nets {inp P inn N da X db Y rail VSS}
} -returnCodes error -match glob -result {parameter nets: no s net*}

test pair-cell-prefix {a pair cell without its prefix} -body {
    lp::cc_pair lp_row_pair n 1 1 4
} -returnCodes error -match glob -result {parameter cell: the cell name must start with lp_pair_*}

# RESISTOR ARRAY LIMITS
test res-width {a strip width that res_high_po does not come in} -body {
    resistors 0.5 10 DABD $halves
} -returnCodes error -match glob -result {parameter w: res_high_po comes in widths*}

test res-width-wide {the widest strip} -body {
    lsort [dict keys [dict get [resistors 5.73 10 DABD $halves] ports]]
} -result {A1 A2 B1 B2 VSS}

test res-width-grid {a strip width off the 5 nm grid} -body {
    resistors 0.351 10 DABD $halves
} -returnCodes error -match glob -result {parameter w: not on the 5 nm grid*}

test res-l-under {a strip just shorter than 0.5 um} -body {
    resistors 0.35 0.495 DABD $halves
} -returnCodes error -match glob -result {parameter l: outside 0.5 to 100 um*}

test res-l-min {a 0.5 um strip} -body {
    lsort [dict keys [dict get [resistors 0.35 0.5 DABD $halves] ports]]
} -result {A1 A2 B1 B2 VSS}

test res-l-over {a strip just longer than 100 um} -body {
    resistors 0.35 100.005 DABD $halves
} -returnCodes error -match glob -result {parameter l: outside 0.5 to 100 um*}

test res-l-max {a 100 um strip} -body {
    lsort [dict keys [dict get [resistors 0.35 100 DABD $halves] ports]]
} -result {A1 A2 B1 B2 VSS}

test res-l-text {a strip length that is not a number} -body {
    resistors 0.35 ten DABD $halves
} -returnCodes error -match glob -result {parameter l: not a number*}

test res-pattern {a pattern without dummies} -body {
    resistors 0.35 10 ABAB $halves
} -returnCodes error -match glob -result {parameter pattern: a pattern starts and ends with a dummy*}

test res-pattern-letter {a letter with no nets} -body {
    resistors 0.35 10 DACD $halves
} -returnCodes error -match glob -result {parameter pattern: letter C has no entry*}

test res-nets-role {a half without its n end} -body {
    resistors 0.35 10 DABD {A {p A1} B {p B1 n B2}}
} -returnCodes error -match glob -result {parameter nets: letter A has no n net*}

test res-joint-name {a port named like a joint} -body {
    resistors 0.35 10 DAAD {A {p A1 n A_j0}}
} -returnCodes error -match glob -result {parameter nets: net A_j0 is also the name of a joint*}

test res-rail-name {a half ending on the rail net} -body {
    resistors 0.35 10 DAAD {A {p A1 n VSS}}
} -returnCodes error -match glob -result {parameter nets: net VSS is also the name of a joint or the rail*}

test res-port-underscore {a port whose name holds _j but is no joint} -body {
    lsort [dict keys [dict get [resistors 0.35 10 DAAD {A {p IN_j n OUT}}] ports]]
} -result {IN_j OUT VSS}

test res-join {a join that is neither series nor parallel} -body {
    resistors 0.35 10 DABD $halves -join both
} -returnCodes error -match glob -result {parameter join: join is series or parallel*}

test res-series-odd {three strips in series end at the top} -body {
    set found [resistors 0.35 2 DABABABD $halves]
    expr {[lindex [dict get $found ports A2] 1] > 0}
} -result 1

test res-series-even {two strips in series end at the bottom} -body {
    set found [resistors 0.35 2 DABABD $halves]
    expr {[lindex [dict get $found ports A2] 1] < 0}
} -result 1

test res-parallel {parallel strips have their n end at the top} -body {
    set found [resistors 0.35 2 DABABD $halves -join parallel]
    expr {[lindex [dict get $found ports A2] 1] > 0}
} -result 1

test res-ring-flag {a ring option that is neither 0 nor 1} -body {
    resistors 0.35 10 DABD $halves -ring 2
} -returnCodes error -match glob -result {parameter ring: ring is 0 or 1*}

test res-ring-off {without a ring the outer box is the array's own} -body {
    set before [llength [cellname list allcells]]
    set found [resistors 0.35 10 DABD $halves -ring 0]
    list [expr {[llength [cellname list allcells]] - $before}] [lindex [dict get $found outer] 0] \
        [llength [dict get $found rails]]
} -result {1 0 2}

test res-ring-on {with a ring the outer box reaches past the strips} -body {
    set found [resistors 0.35 10 DABD $halves -ring 1]
    expr {[lindex [dict get $found outer] 0] < 0}
} -result 1

test res-rows-name {a row option that is neither letter nor shared} -body {
    resistors 0.35 10 DAABBD $halves -rows both
} -returnCodes error -match glob -result {parameter rows: rows is letter or shared*}

test res-rows-apart {shared rows with a letter's strips apart} -body {
    resistors 0.35 10 DAABBAD $halves -rows shared
} -returnCodes error -match glob -result {parameter pattern: shared rows need the strips of A side by side*}

test res-rows-shared {shared rows leave two rows at each end and ports over their strips} -body {
    set letter [resistors 0.35 10 DAABBD $halves]
    set found [resistors 0.35 10 DAABBD $halves -rows shared]
    set height [expr {[lindex [dict get $letter outer] 3] - [lindex [dict get $letter outer] 1] - \
        [lindex [dict get $found outer] 3] + [lindex [dict get $found outer] 1]}]
    list $height [dict get $found ports A1] [dict get $found ports B2]
} -result {240 {166 -572 236 -512} {664 -572 734 -512}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
