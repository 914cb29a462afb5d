package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. primitives logic.tcl]

set serial 0
proc logic {args} {
    incr ::serial
    lp::logic lp_logic_t$::serial {*}$args
}

# LENGTH
test logic-l-over {a channel just over 20 um} -body {
    logic inv -l 20.005
} -returnCodes error -match glob -result {parameter l: longer than 20*}

test logic-l-max {a 20 um channel} -body {
    dict get [logic inv -l 20] width
} -result 4238

test logic-l-under {a channel just under 0.5 um} -body {
    logic nand2 -l 0.495
} -returnCodes error -match glob -result {parameter l: shorter than 0.5*}

test logic-l-min {a 0.5 um channel} -body {
    dict get [logic nand2 -l 0.5] width
} -result 496

test logic-l-grid {a length off the 5 nm grid} -body {
    logic nor2 -l 0.5001
} -returnCodes error -match glob -result {parameter l: not on the 5 nm grid*}

test logic-l-on-grid {a length one grid step longer} -body {
    dict get [logic inv -l 0.505] width
} -result 339

# WIDTHS
test logic-p-under {a PMOS just under 0.42 um} -body {
    logic inv -p 0.415
} -returnCodes error -match glob -result {parameter p: narrower than 0.42*}

test logic-p-min {a 0.42 um PMOS} -body {
    dict get [logic inv -p 0.42] p
} -result 0.42

test logic-n-under {an NMOS just under 0.42 um} -body {
    logic dffr -n 0.415
} -returnCodes error -match glob -result {parameter n: narrower than 0.42*}

test logic-n-min {a 0.42 um NMOS} -body {
    dict get [logic dffr -n 0.42] n
} -result 0.42

test logic-p-grid {a PMOS width off the 5 nm grid} -body {
    logic nand2 -p 1.502
} -returnCodes error -match glob -result {parameter p: not on the 5 nm grid*}

test logic-p-on-grid {a PMOS width one grid step wider} -body {
    dict get [logic nand2 -p 1.505] p
} -result 1.505

test logic-p-over {a NOR2 PMOS just wider than the row holds} -body {
    logic nor2 -p 3.005
} -returnCodes error -match glob -result {parameter p: wider than 3.0 um*}

test logic-p-max {a 3 um NOR2 PMOS} -body {
    dict get [logic nor2 -p 3] p
} -result 3

test logic-n-over {a NAND2 NMOS just wider than the row holds} -body {
    logic nand2 -n 1.505
} -returnCodes error -match glob -result {parameter n: wider than 1.5 um*}

test logic-n-max {a 1.5 um NAND2 NMOS} -body {
    dict get [logic nand2 -n 1.5] n
} -result 1.5

test logic-dffr-p-over {a flip-flop PMOS just wider than its tracks allow} -body {
    logic dffr -p 1.885
} -returnCodes error -match glob -result {parameter p: wider than 1.88 um*}

test logic-dffr-p-max {a 1.88 um flip-flop PMOS} -body {
    dict get [logic dffr -p 1.88] p
} -result 1.88

test logic-dffr-n-over {a flip-flop NMOS just wider than its tracks allow} -body {
    logic dffr -n 1.22
} -returnCodes error -match glob -result {parameter n: wider than 1.215 um*}

test logic-dffr-n-max {a 1.215 um flip-flop NMOS} -body {
    dict get [logic dffr -n 1.215] n
} -result 1.215

# GARBLED AND UNKNOWN
test logic-w-text {a width that is not a number} -body {
    logic inv -p abc
} -returnCodes error -match glob -result {parameter p: not a number*}

test logic-w-nan {a width of nan} -body {
    logic inv -n nan
} -returnCodes error -match glob -result {parameter n: not a number*}

test logic-l-empty {an empty length} -body {
    logic inv -l {}
} -returnCodes error -match glob -result {parameter l: not a number*}

test logic-function {a function the generator does not draw} -body {
    logic xor2
} -returnCodes error -match glob -result {parameter function: the function is one of inv, nand2, nor2, dffr*}

test logic-function-case {a function name in capitals} -body {
    logic INV
} -returnCodes error -match glob -result {parameter function:*}

test logic-option {an unknown option} -body {
    logic inv -w 1
} -returnCodes error -match glob -result {parameter w: no such option*}

test logic-option-odd {an option without its value} -body {
    logic inv -p
} -returnCodes error -match glob -result {parameter options: options come in -name value pairs*}

test logic-cell-prefix {a cell without its prefix} -body {
    lp::logic logic_x inv
} -returnCodes error -match glob -result {parameter cell: the cell name must start with lp_logic_*}

test logic-cell-name {a cell name with a space} -body {
    lp::logic {lp_logic_ x} inv
} -returnCodes error -match glob -result {parameter cell: a cell name is a letter*}

# ROW FORM
test logic-margin-under {a side margin just under 0.15 um} -body {
    logic inv -margin 0.145
} -returnCodes error -match glob -result {parameter margin: under 0.15 um*}

test logic-margin-grid {a side margin off the 5 nm grid} -body {
    logic inv -margin 0.1501
} -returnCodes error -match glob -result {parameter margin: not on the 5 nm grid*}

test logic-margin-row {the row form is 0.36 um narrower than the lone cell} -body {
    list [dict get [logic nand2] width] [dict get [logic nand2 -margin 0.15] width]
} -result {496 424}

test logic-margin-pins {the row form moves every pin stripe in by 0.18 um} -body {
    set lone [dict get [logic dffr] pins]
    set row [dict get [logic dffr -margin 0.15] pins]
    lsort -unique [lmap pin [dict keys $lone] {expr {[lindex [dict get $lone $pin] 0] - [lindex [dict get $row $pin] 0]}}]
} -result 36

# RESULTS
test logic-defaults {the NOR2 takes its schematic's sizes} -body {
    set found [logic nor2]
    list [dict get $found p] [dict get $found n] [dict get $found l]
} -result {3 0.75 0.5}

test logic-height {all four functions share one row height} -body {
    lsort -unique [lmap function {inv nand2 nor2 dffr} {dict get [logic $function] height}]
} -result 1409

test logic-pins {the flip-flop has a stripe for each signal pin} -body {
    lsort [dict keys [dict get [logic dffr] pins]]
} -result {CLK D Q RN}

test logic-pin-span {a pin stripe runs from rail to rail} -body {
    set found [logic inv]
    list [lindex [dict get $found pins A] 1] [lindex [dict get $found pins A] 3]
} -result {0 1409}

test logic-rails {the rails span the cell} -body {
    set found [logic nand2]
    list [dict get $found rails VSS] [dict get $found rails VDD]
} -result {{0 0 496 80} {0 1285 496 1409}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
