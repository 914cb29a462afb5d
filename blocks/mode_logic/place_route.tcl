set here [file dirname [file normalize [info script]]]
source [file join $here .. lib.tcl]
source [file join $here .. .. primitives logic.tcl]
source [file join $here .. .. primitives guard_ring.tcl]

# The gate netlist that Yosys writes from the synthesised RTL, as BLIF.
set netlist build/synth/mode_logic.blif
if {[info exists env(LIMPA_NETLIST)]} {
    set netlist $env(LIMPA_NETLIST)
}

namespace eval pr {
    variable margin 0.15        ;# row form of the logic cells
    variable height 1409        ;# row height, internal units
    variable well 500           ;# n-well bottom in a row
    variable end_well 36        ;# n-well added past the outer cells of a row
    variable pitch 128          ;# metal3 track pitch, 0.64 um
    variable track_half 34      ;# metal3 track, 0.34 um wide
    variable track_end 40       ;# metal3 past the outer via centres
    variable track_least 145    ;# shortest track, for the metal3 area rule
    variable track_gap 60       ;# metal3 spacing
    variable drop_half 28       ;# metal2 drop, the width of a via2
    variable pad_half 38        ;# metal2 past a via2 along the drop
    variable m2_gap 28
    variable via_reach 84       ;# closest via2 of one net on a track, pad and metal2 spacing
    variable edge_gap 66        ;# channel track to row edge: pad and metal2 spacing
    variable over_first 50      ;# lowest track over a row, from its rail edge
    variable ring_side 290      ;# a NAND2's HVI reaches 0.53 um past its side, and the ring's keeps 0.7 um
    variable ring_end 0         ;# the ring abuts the rows above and below
    variable tap 120
    variable seed 3
    variable moves 24000
}

# NETLIST
# Returns {ports {net direction ...} cells {{type {pin net ...}} ...}}. Port nets take
# the names of the typed-out schematic (mode[1] becomes MODE1), and nets joined by a
# buffer or .conn line are one net.
proc pr::read_blif {path} {
    set handle [open $path]
    set text [string map [list "\\\n" " "] [read $handle]]
    close $handle

    set ports {}
    set cells {}
    set alias {}
    set buffer ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {![llength $words]} {
            continue
        }
        switch -- [lindex $words 0] {
            .inputs - .outputs {
                set direction [expr {[lindex $words 0] eq ".inputs" ? "input" : "output"}]
                foreach net [lrange $words 1 end] {
                    dict set ports $net $direction
                }
                set buffer ""
            }
            .subckt {
                set pins {}
                foreach pair [lrange $words 2 end] {
                    lassign [split $pair =] pin net
                    dict set pins $pin $net
                }
                lappend cells [list [lindex $words 1] $pins]
                set buffer ""
            }
            .names {
                set buffer [lrange $words 1 end]
            }
            .conn {
                dict set alias [lindex $words 2] [lindex $words 1]
            }
            default {
                if {[llength $buffer] == 2 && $words eq {1 1}} {
                    dict set alias [lindex $buffer 1] [lindex $buffer 0]
                } elseif {[string index [lindex $words 0] 0] ne "."} {
                    if {[llength $buffer] > 2} {
                        error "$path: logic in a .names line ($buffer); the netlist must hold library cells only"
                    }
                }
            }
        }
    }

    set spice {}
    dict for {net direction} $ports {
        dict set spice $net [string toupper [string map {[ "" ] ""} $net]]
    }
    set found {}
    foreach cell $cells {
        lassign $cell type pins
        set named {}
        dict for {pin net} $pins {
            while {[dict exists $alias $net]} {
                set net [dict get $alias $net]
            }
            if {$net in {$false $true $undef}} {
                error "$path: pin $pin of a $type is tied to $net, and the library has no tie cell"
            }
            if {[dict exists $spice $net]} {
                set net [dict get $spice $net]
            }
            dict set named $pin $net
        }
        lappend found [list $type $named]
    }
    set named_ports {}
    dict for {net direction} $ports {
        dict set named_ports [dict get $spice $net] $direction
    }
    return [dict create ports $named_ports cells $found]
}

# CELL FRAMES
# One row-form cell of each type in use. Returns {type {cell width pins {pin x}}}.
proc pr::frames {types} {
    variable margin
    set frames {}
    foreach type $types {
        if {![regexp {^logic_(inv|nand2|nor2|dffr)$} $type -> function]} {
            error "cell type $type is not one of the logic cells"
        }
        set drawn [lp::logic lp_logic_row_$function $function -margin $margin]
        set pins {}
        dict for {pin box} [dict get $drawn pins] {
            dict set pins $pin [expr {([lindex $box 0] + [lindex $box 2]) / 2}]
        }
        dict set frames $type [dict create cell lp_logic_row_$function width [dict get $drawn width] pins $pins]
    }
    return $frames
}

# ROUTE PLAN
# A net whose pins all lie in one row takes a metal3 track over that row, with its
# via2 straight on the pin stripes, while tracks remain there. Every other net takes
# a track in the channel, reached by metal2 drops from the pin stripes. Drops of two
# nets from the two rows that would touch fix the order of their tracks, and the
# channel is filled from the bottom by left-edge among the nets whose lower
# neighbours are placed.
namespace eval pr {
    variable nets {}            ;# net {{cell x} ...} with x in the cell's own frame
    variable ports {}
    variable width              ;# by cell
    variable capacity 0         ;# tracks over one row
}

proc pr::span {xs} {
    variable track_end
    variable track_least
    set left [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
    if {$right - $left < $track_least} {
        set middle [expr {($left + $right) / 2}]
        set left [expr {$middle - $track_least / 2}]
        set right [expr {$left + $track_least}]
    }
    return [list $left $right]
}

# Items are {net left right} in order of left edge. Returns {net track} for those
# placed and the list of those left over once capacity tracks are full.
proc pr::left_edge {items capacity} {
    variable track_gap
    set ends {}
    set placed {}
    set over {}
    foreach item $items {
        lassign $item net left right
        set track 0
        foreach end $ends {
            if {$left >= $end + $track_gap} {
                break
            }
            incr track
        }
        if {$track == [llength $ends]} {
            if {$track >= $capacity} {
                lappend over $net
                continue
            }
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set placed $net $track
    }
    return [list $placed $over]
}

# Channel items are {net left right lows highs}, the drops from the lower and the
# upper row. Returns {net track}, or {} when the constraints form a loop.
proc pr::channel {items} {
    variable track_gap
    variable drop_half
    variable m2_gap
    set reach [expr {2 * $drop_half + $m2_gap}]
    set below {}
    foreach a $items {
        set lows [lindex $a 3]
        if {![llength $lows]} {
            continue
        }
        foreach b $items {
            if {[lindex $a 0] eq [lindex $b 0]} {
                continue
            }
            foreach high [lindex $b 4] {
                foreach low $lows {
                    if {abs($high - $low) < $reach} {
                        dict lappend below [lindex $b 0] [lindex $a 0]
                        break
                    }
                }
            }
        }
    }
    set waiting [lsort -integer -index 1 $items]
    set placed {}
    set track 0
    while {[llength $waiting]} {
        set end ""
        set left_over {}
        set now {}
        foreach item $waiting {
            lassign $item net left right
            set ready [expr {$end eq "" || $left >= $end + $track_gap}]
            if {$ready && [dict exists $below $net]} {
                foreach lower [dict get $below $net] {
                    if {![dict exists $placed $lower]} {
                        set ready 0
                        break
                    }
                }
            }
            if {$ready} {
                lappend now $net $track
                set end $right
            } else {
                lappend left_over $item
            }
        }
        if {![llength $now]} {
            return {}
        }
        set placed [dict merge $placed $now]
        set waiting $left_over
        incr track
    }
    return $placed
}

# Pin places of a placement, rows as lists of cells, flips by cell. Returns
# {widths {w0 w1} at {cell {row x}} pins {net {{row x} ...}}}.
proc pr::places {rows flips} {
    variable nets
    variable width
    set widths {}
    set at {}
    foreach row {0 1} {
        set x 0
        foreach cell [lindex $rows $row] {
            dict set at $cell [list $row $x]
            incr x $width($cell)
        }
        lappend widths $x
    }
    set pins {}
    dict for {net refs} $nets {
        set found {}
        foreach ref $refs {
            lassign $ref cell offset
            lassign [dict get $at $cell] row x
            if {[lindex $flips $cell]} {
                lappend found [list $row [expr {$x + $width($cell) - $offset}]]
            } else {
                lappend found [list $row [expr {$x + $offset}]]
            }
        }
        dict set pins $net $found
    }
    return [dict create widths $widths at $at pins $pins]
}

# Track of every net: {net {region track}} with region 0 (over the lower row), 1 (over
# the upper row) or channel, and the count of channel tracks. Empty when the channel
# has a loop.
proc pr::tracks {pins} {
    variable capacity
    set regions {{} {}}
    set crossing {}
    dict for {net found} $pins {
        set xs {}
        set rows {}
        foreach pin $found {
            lappend xs [lindex $pin 1]
            lappend rows [lindex $pin 0]
        }
        lassign [pr::span $xs] left right
        set rows [lsort -unique $rows]
        if {[llength $rows] == 1} {
            set row [lindex $rows 0]
            lset regions $row [linsert [lindex $regions $row] end [list $net $left $right]]
        } else {
            lappend crossing $net
        }
        dict set spans $net [list $left $right]
    }
    set result {}
    foreach row {0 1} {
        lassign [pr::left_edge [lsort -integer -index 1 [lindex $regions $row]] $capacity] placed over
        dict for {net track} $placed {
            dict set result $net [list $row $track]
        }
        lappend crossing {*}$over
    }
    set items {}
    foreach net $crossing {
        set drops {{} {}}
        foreach pin [dict get $pins $net] {
            lassign $pin row x
            lset drops $row [linsert [lindex $drops $row] end $x]
        }
        lappend items [list $net {*}[dict get $spans $net] {*}$drops]
    }
    set placed [pr::channel $items]
    if {[llength $items] && ![llength $placed]} {
        return {}
    }
    set count 0
    dict for {net track} $placed {
        dict set result $net [list channel $track]
        set count [expr {max($count, $track + 1)}]
    }
    return [dict create tracks $result count $count]
}

# Channel height and box, internal units, for a count of channel tracks.
proc pr::frame {widths count} {
    variable height
    variable pitch
    variable edge_gap
    variable ring_side
    variable ring_end
    variable tap
    set gap [expr {2 * $edge_gap + max($count - 1, 0) * $pitch}]
    set wide [expr {[tcl::mathfunc::max {*}$widths] + 2 * ($ring_side + $tap)}]
    set tall [expr {2 * $height + $gap + 2 * ($ring_end + $tap)}]
    return [list $gap $wide $tall]
}

# Cost in um2: the box, and a little of the wire length to settle ties.
proc pr::cost {rows flips} {
    set placement [pr::places $rows $flips]
    set plan [pr::tracks [dict get $placement pins]]
    if {![llength $plan]} {
        return 1e9
    }
    lassign [pr::frame [dict get $placement widths] [dict get $plan count]] gap wide tall
    set length 0
    dict for {net found} [dict get $placement pins] {
        set xs [lmap pin $found {lindex $pin 1}]
        incr length [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    return [expr {($wide * $tall + 4.0 * $length) / 40000.0}]
}

# PLACEMENT
# Annealing from the netlist order, over swaps, moves and left-right flips of cells,
# with a fixed seed so that a netlist always gives the same layout.
proc pr::place {count} {
    variable seed
    variable moves
    variable width

    set total 0
    for {set cell 0} {$cell < $count} {incr cell} {
        incr total $width($cell)
    }
    set rows {{} {}}
    set x 0
    for {set cell 0} {$cell < $count} {incr cell} {
        set row [expr {$x + $width($cell) / 2 < $total / 2 ? 0 : 1}]
        lset rows $row [linsert [lindex $rows $row] end $cell]
        incr x $width($cell)
    }
    set flips [lrepeat $count 0]

    expr {srand($seed)}
    set cost [pr::cost $rows $flips]
    set best [list $cost $rows $flips]
    set hot 40.0
    set cold 0.05
    for {set move 0} {$move < $moves} {incr move} {
        set temperature [expr {$hot * pow($cold / $hot, double($move) / $moves)}]
        set old_rows $rows
        set old_flips $flips
        set pick [expr {rand()}]
        set cell [expr {int(rand() * $count)}]
        if {$pick < 0.15} {
            lset flips $cell [expr {1 - [lindex $flips $cell]}]
        } else {
            foreach row {0 1} {
                set index [lsearch -exact [lindex $rows $row] $cell]
                if {$index >= 0} {
                    break
                }
            }
            if {$pick < 0.55} {
                set other [expr {int(rand() * $count)}]
                foreach other_row {0 1} {
                    set other_index [lsearch -exact [lindex $rows $other_row] $other]
                    if {$other_index >= 0} {
                        break
                    }
                }
                lset rows $row $index $other
                lset rows $other_row $other_index $cell
            } else {
                lset rows $row [lreplace [lindex $rows $row] $index $index]
                set to [expr {int(rand() * 2)}]
                set place [expr {int(rand() * ([llength [lindex $rows $to]] + 1))}]
                lset rows $to [linsert [lindex $rows $to] $place $cell]
            }
        }
        set next [pr::cost $rows $flips]
        if {$next <= $cost || rand() < exp(($cost - $next) / $temperature)} {
            set cost $next
            if {$cost < [lindex $best 0]} {
                set best [list $cost $rows $flips]
            }
        } else {
            set rows $old_rows
            set flips $old_flips
        }
    }
    return [lrange $best 1 2]
}

# DRAWING

proc pr::put {cell x y orient} {
    load mode_logic -silent
    snap internal
    box values $x $y $x $y
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc pr::via2 {x y} {
    variable drop_half
    variable pad_half
    lp::paint_box via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
    lp::paint_box m2 [expr {$x - $drop_half}] [expr {$y - $pad_half}] [expr {$x + $drop_half}] [expr {$y + $pad_half}]
}

proc pr::vias {xs y} {
    variable drop_half
    variable pad_half
    pr::via2 [lindex $xs 0] $y
    if {[llength $xs] > 1} {
        lp::paint_box m2 [expr {[lindex $xs 0] - $drop_half}] [expr {$y - $pad_half}] \
            [expr {[lindex $xs end] + $drop_half}] [expr {$y + $pad_half}]
    }
}

# NETLIST TO CELLS
set read [pr::read_blif $netlist]
set pr::ports [dict get $read ports]
set cells [dict get $read cells]
set frames [pr::frames [lsort -unique [lmap cell $cells {lindex $cell 0}]]]

set index 0
set refs {}
foreach cell $cells {
    lassign $cell type pins
    set frame [dict get $frames $type]
    set pr::width($index) [dict get $frame width]
    dict for {pin net} $pins {
        if {![dict exists $frame pins $pin]} {
            error "pin $pin of $type has no stripe in the drawn cell"
        }
        dict lappend refs $net [list $index [dict get $frame pins $pin]]
    }
    incr index
}
dict for {net found} $refs {
    if {[llength $found] > 1 || [dict exists $pr::ports $net]} {
        dict set pr::nets $net $found
    }
}
foreach net [dict keys $pr::ports] {
    if {![dict exists $pr::nets $net]} {
        error "port $net reaches no cell"
    }
}
set pr::capacity [expr {($pr::height - 2 * $pr::over_first) / $pr::pitch + 1}]

# PLACE AND ROUTE
lassign [pr::place [llength $cells]] rows flips
set placement [pr::places $rows $flips]
set plan [pr::tracks [dict get $placement pins]]
set widths [dict get $placement widths]
set count [dict get $plan count]
lassign [pr::frame $widths $count] gap wide tall
set most [tcl::mathfunc::max {*}$widths]
set height $pr::height
set upper [expr {$height + $gap}]
set top [expr {$upper + $height}]

lp::start_cell mode_logic

# ROWS
# The upper row is turned upside down, so that both VDD rails face the channel and
# both VSS rails lie along the ring.
set index 0
foreach cell $cells {
    set type [lindex $cell 0]
    lassign [dict get $placement at $index] row x
    set name [dict get $frames $type cell]
    set flip [lindex $flips $index]
    set right [expr {$x + $pr::width($index)}]
    if {$row == 0} {
        pr::put $name [expr {$flip ? $right : $x}] 0 [expr {$flip ? "h" : ""}]
    } else {
        pr::put $name [expr {$flip ? $right : $x}] $top [expr {$flip ? "180" : "v"}]
    }
    incr index
}
load mode_logic -silent

# WELLS
# The row-form cells keep 0.15 um from their sides, so the outer cells of each row get
# the rest of the 0.33 um well margin here. A channel narrower than the 2 um n-well
# spacing is filled with well.
# Both rows' wells end level with the longer row. With a filled channel, a shorter row's
# well would leave a 0.055 um notch in the thick-oxide marker beside its last n-tap
# (hvi.2a).
foreach row {0 1} row_width $widths {
    if {$row == 0} {
        lassign [list $pr::well $height] y1 y2
    } else {
        lassign [list $upper [expr {$top - $pr::well}]] y1 y2
    }
    lp::paint_box nwell -$pr::end_well $y1 0 $y2
    lp::paint_box nwell $row_width $y1 [expr {$most + $pr::end_well}] $y2
}
if {$gap < 400} {
    lp::paint_box nwell -$pr::end_well $height [expr {$most + $pr::end_well}] $upper
}

# RING
set hole [list [expr {-$pr::ring_side}] [expr {-$pr::ring_end}] [expr {$most + $pr::ring_side}] \
    [expr {$top + $pr::ring_end}]]
set ring [lp::guard_ring lp_ring_mode_logic ptap {*}[lmap value $hole {lp::um $value}] -net VSS]
lp::place mode_logic lp_ring_mode_logic 0 0
load mode_logic -silent

# SUPPLIES
# The ring's long sides abut the p-tap strips of the VSS rails. Metal1 straps across
# the channel join the two VDD rails at both ends, where only metal2 and metal3 run.
foreach row {0 1} row_width $widths {
    set rail [expr {$row == 0 ? [list 0 80] : [list [expr {$top - 80}] $top]}]
    lp::tie_to_ring $ring $rail 0 $row_width
}
set least [tcl::mathfunc::min {*}$widths]
foreach x [list 0 [expr {$least - 100}]] {
    lp::paint_box m1 $x [expr {$height - 124}] [expr {$x + 100}] [expr {$upper + 124}]
}
lp::pin VDD m1 0 [expr {$height - 124}] 100 [expr {$upper + 124}]
lp::pin VSS m1 [lindex $hole 0] 0 0 80

# NETS
set channel_first [expr {$height + $pr::edge_gap}]
dict for {net found} [dict get $placement pins] {
    lassign [dict get $plan tracks $net] region track
    set xs [lmap pin $found {lindex $pin 1}]
    lassign [pr::span $xs] left right
    switch -- $region {
        0 {set y [expr {$pr::over_first + $track * $pr::pitch}]}
        1 {set y [expr {$top - $pr::over_first - $track * $pr::pitch}]}
        channel {set y [expr {$channel_first + $track * $pr::pitch}]}
    }
    foreach pin $found {
        lassign $pin row x
        if {$region eq "channel" && $row == 0} {
            lp::paint_box m2 [expr {$x - $pr::drop_half}] [expr {$height - 10}] [expr {$x + $pr::drop_half}] $y
        } elseif {$region eq "channel"} {
            lp::paint_box m2 [expr {$x - $pr::drop_half}] $y [expr {$x + $pr::drop_half}] [expr {$upper + 10}]
        }
    }

    # Pins of one net in the two rows can stand closer than a via2 pitch, so such a
    # group takes one via2 on a metal2 bar that joins their drops.
    set group {}
    foreach x [lsort -integer -unique $xs] {
        if {[llength $group] && $x - [lindex $group end] >= $pr::via_reach} {
            pr::vias $group $y
            set group {}
        }
        lappend group $x
    }
    pr::vias $group $y

    set box [list $left [expr {$y - $pr::track_half}] $right [expr {$y + $pr::track_half}]]
    lp::paint_box m3 {*}$box
    if {[dict exists $pr::ports $net]} {
        lp::label_box $net m3 {*}$box
    }
}

set used {0 0 1 0 channel 0}
dict for {net track} [dict get $plan tracks] {
    dict set used [lindex $track 0] [expr {max([dict get $used [lindex $track 0]], [lindex $track 1] + 1)}]
}
puts "mode_logic: [llength $cells] cells, rows of [lp::um [lindex $widths 0]] and [lp::um [lindex $widths 1]] um,\
    [dict get $used 0] tracks over the lower row, [dict get $used 1] over the upper, $count in the channel, box [lp::um $wide] by [lp::um $tall] um,\
    [format %.0f [expr {$wide * $tall / 40000.0}]] um2"

lp::write_gds mode_logic
lp::write_lef mode_logic [dict keys [dict filter $pr::ports value output]]
