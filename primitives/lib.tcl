namespace eval lp {
    variable per_um 200     ;# Magic internal units per micron, 5 nm each
    variable max_l 20.0     ;# longest channel of one device the plan allows
    variable min_l 0.5      ;# shortest g5v0d10v5 channel the kit models
    variable min_w 0.42     ;# narrowest finger the plan allows
}

# PARAMETER CHECKS

proc lp::refuse {name value why} {
    error "parameter $name: $why (got '$value')" {} [list LIMPA PARAM $name]
}

proc lp::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        lp::refuse $name $value "not a number"
    }
    return $value
}

# A size in um becomes a count of 5 nm steps. Sizes between grid points are refused,
# because Magic would round them silently.
proc lp::grid {name value} {
    variable per_um
    lp::number $name $value
    set steps [expr {$value * $per_um}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > 1e-6} {
        lp::refuse $name $value "not on the 5 nm grid"
    }
    return $whole
}

proc lp::check_length {name value} {
    variable max_l
    variable min_l
    set steps [lp::grid $name $value]
    if {$value > $max_l} {
        lp::refuse $name $value "longer than $max_l um, the longest channel of one device; use devices in series"
    }
    if {$value < $min_l} {
        lp::refuse $name $value "shorter than $min_l um, the shortest g5v0d10v5 channel"
    }
    return $steps
}

proc lp::check_width {name value} {
    variable min_w
    set steps [lp::grid $name $value]
    if {$value < $min_w} {
        lp::refuse $name $value "narrower than $min_w um"
    }
    return $steps
}

proc lp::check_count {name value least {most 1000}} {
    if {![string is integer -strict $value]} {
        lp::refuse $name $value "not a whole number"
    }
    if {$value < $least || $value > $most} {
        lp::refuse $name $value "outside $least to $most"
    }
    return $value
}

proc lp::check_type {name value} {
    if {$value ni {n p}} {
        lp::refuse $name $value "the device type is n or p"
    }
    return $value
}

proc lp::check_cell {name value prefix} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        lp::refuse $name $value "a cell name is a letter followed by letters, digits and _"
    }
    if {![string match ${prefix}* $value]} {
        lp::refuse $name $value "the cell name must start with $prefix"
    }
    return $value
}

proc lp::check_net {name value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        lp::refuse $name $value "a net name is a letter followed by letters, digits and _"
    }
    return $value
}

# A pattern is a string of letters with a dummy D at each end, and nets a dict by
# letter of what each device needs.
proc lp::check_pattern {pattern nets dummy roles {ends dummy}} {
    if {![regexp {^[A-Za-z]+$} $pattern]} {
        lp::refuse pattern $pattern "a pattern is a string of letters"
    }
    if {$ends eq "dummy" && ([string index $pattern 0] ne "D" || [string index $pattern end] ne "D")} {
        lp::refuse pattern $pattern "a pattern starts and ends with a dummy $dummy D"
    }
    set wanted [join [lmap role $roles {string cat "$role NET"}]]
    if {[llength $nets] % 2} {
        lp::refuse nets $nets "nets is a dict of letter {$wanted}"
    }
    foreach letter [lsort -unique [split $pattern ""]] {
        if {$letter eq "D"} {
            continue
        }
        if {![dict exists $nets $letter]} {
            lp::refuse pattern $pattern "letter $letter has no entry in nets"
        }
        set device [dict get $nets $letter]
        if {[llength $device] % 2} {
            lp::refuse nets $device "letter $letter needs {$wanted}"
        }
        foreach role $roles {
            if {![dict exists $device $role]} {
                lp::refuse nets $nets "letter $letter has no $role net"
            }
            lp::check_net "$letter.$role" [dict get $device $role]
        }
    }
}

# Options come as -key value pairs and are checked against the defaults.
proc lp::options {defaults given} {
    if {[llength $given] % 2} {
        lp::refuse options $given "options come in -name value pairs"
    }
    set found $defaults
    foreach {key value} $given {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            lp::refuse $key $value "no such option; known are [join [dict keys $defaults] {, }]"
        }
        dict set found $key $value
    }
    return $found
}

# DRAWING

proc lp::paint_box {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc lp::label_box {text layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $text c $layer
}

# A new, empty cell becomes the edit cell. A name already drawn in this run is refused,
# since two primitives of one name would overwrite each other.
proc lp::start_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cell $name is drawn twice"
    }
    load $name -silent
    snap internal
    box values 0 0 0 0
}

# Place child with its origin at (x, y) of the cell being edited.
proc lp::place {parent child x y} {
    load $parent -silent
    snap internal
    box values $x $y $x $y
    getcell $child child 0 0
    return $child
}

proc lp::bbox {cell} {
    set here [cellname list self]
    load $cell -silent
    select top cell
    set found [box values]
    load $here -silent
    return $found
}

# A via1 on a crossing of a metal1 and a metal2 wire, centred on (x, y). Magic draws
# a via as its cut with 0.055 um of metal around, so the smallest is 0.26 um.
proc lp::via1 {x y} {
    lp::paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    lp::paint_box m1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    lp::paint_box m2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# A pin of the cell being edited: metal drawn in the cell itself and labelled, since
# labels inside child cells are not ports.
proc lp::pin {net layer x1 y1 x2 y2} {
    lp::paint_box $layer $x1 $y1 $x2 $y2
    lp::label_box $net $layer $x1 $y1 $x2 $y2
}

proc lp::um {steps} {
    variable per_um
    return [format %.3f [expr {double($steps) / $per_um}]]
}

# Layouts go to build/gds under the folder Magic was started in, the project's root.
proc lp::write_gds {cell} {
    load $cell -silent
    file mkdir build/gds
    gds write build/gds/$cell.gds
}

# A metal2 column at x from the middle of one metal1 track to the middle of another.
proc lp::link {low high x} {
    set y1 [expr {([lindex $low 0] + [lindex $low 1]) / 2}]
    set y2 [expr {([lindex $high 0] + [lindex $high 1]) / 2}]
    lp::via1 $x $y1
    lp::via1 $x $y2
    lp::paint_box m2 [expr {$x - 30}] $y1 [expr {$x + 30}] $y2
}

proc lp::shift {span dy} {
    lassign $span a b
    return [list [expr {$a + $dy}] [expr {$b + $dy}]]
}

# The LEF abstract goes beside the GDS, in build/lef. Ports named in outputs are
# outputs, VDD and VSS are the supplies, and every other port is an input.
proc lp::write_lef {cell outputs} {
    load $cell -silent
    select top cell
    port makeall
    for {set index [port first]} {$index <= [port last]} {incr index} {
        set net [port $index name]
        switch -- $net {
            VDD {port $net class inout; port $net use power}
            VSS {port $net class inout; port $net use ground}
            default {
                port $net class [expr {$net in $outputs ? "output" : "input"}]
                port $net use signal
            }
        }
    }
    file mkdir build/lef
    lef write build/lef/$cell.lef -hide
}
