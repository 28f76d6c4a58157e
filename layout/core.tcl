set here [file dirname [file normalize [info script]]]
source [file join $here varactor_pair.tcl]
source [file join $here capacitor_bank.tcl]
source [file join $here cross_pair.tcl]

# vertical tracks through the varactor pairs, x of each centre
array set core_track {tune 0.0 g0 -6.0 g1 -3.0 g2 3.0 g3 6.0}
set track_width 1.0
set via_side 0.6

proc core_bounds {cell} {
    load $cell -silent
    select top cell
    return [box values]
}

# findlabel leaves the box where it was unless the box starts as a point
proc core_label_box {cell label} {
    load $cell -silent
    select clear
    box 0 0 0 0
    findlabel $label
    set found [box values]
    if {$found eq {0 0 0 0}} {
        error "no label $label in $cell"
    }
    return $found
}

proc core_place {cell name y} {
    box 0 $y 0 $y
    getcell $cell child 0 0 parent 0 $y
    identify $name
    select clear
}

proc core_port {name layer llx lly urx ury index} {
    box $llx $lly $urx $ury
    paint $layer
    label $name c $layer
    port make $index
}

# block heights and pin heights inside the blocks
foreach cell {varactor_pair capacitor_bank cross_pair} {
    set bounds [core_bounds $cell]
    set core_height($cell) [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
}
set gate_box [core_label_box varactor_pair gate]
set tune_box [core_label_box varactor_pair tune]
set gate_y [expr {([lindex $gate_box 1] + [lindex $gate_box 3]) / 2.0}]
set tune_y [expr {([lindex $tune_box 1] + [lindex $tune_box 3]) / 2.0}]
set core_bank_box(b0) [core_label_box capacitor_bank b0]
set core_bank_box(b1) [core_label_box capacitor_bank b1]
set core_bank_box(en) [core_label_box capacitor_bank en]
set core_bank_box(vdd) [core_label_box capacitor_bank vdd]

# stack from the bottom: the bank, the pair and its tail, then pairs 3 to 0
# The pair sits next to the coil's leads, because a line between them resonates with the pair's
# capacitance where the pair still has gain.
load core -silent
set y 0.0
set bank_y $y
core_place capacitor_bank xbank $y
set y [expr {$y + $core_height(capacitor_bank)}]
set cross_y $y
core_place cross_pair xcross $y
set y [expr {$y + $core_height(cross_pair)}]
foreach k {3 2 1 0} {
    set core_pair_y($k) $y
    core_place varactor_pair xpair$k $y
    set y [expr {$y + $core_height(varactor_pair)}]
}
set top $y

# tracks from the top edge down to the pins they feed, with a Via3 on each pin
set half [expr {$track_width / 2.0}]
set via_half [expr {$via_side / 2.0}]
proc core_track {x from to} {
    global half
    box [expr {$x - $half}] $from [expr {$x + $half}] $to
    paint metal4
}
proc core_via {x y} {
    global via_half
    box [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
    paint via3
}
set tune_bottom [expr {$core_pair_y(3) + $tune_y - $half}]
core_track $core_track(tune) $tune_bottom $top
foreach k {0 1 2 3} {
    core_via $core_track(tune) [expr {$core_pair_y($k) + $tune_y}]
    set gate_at [expr {$core_pair_y($k) + $gate_y}]
    core_track $core_track(g$k) [expr {$gate_at - $half}] $top
    core_via $core_track(g$k) $gate_at
}

# ports on metal of the top cell, in the order of the core's subcircuit
# The coil's leads meet the strips at the pair's landing, between the bank below and the
# varactor pairs above; the leads come in from the sides and belong to the coil.
set coil_bottom [expr {$cross_y + [lindex $cross_pair_band 0]}]
set coil_top [expr {$cross_y + [lindex $cross_pair_band 1]}]
lassign $varactor_pair_strip strip_inner strip_outer
core_port p metal7 -65.0 $coil_bottom -$strip_inner $coil_top 1
core_port n metal7 $strip_inner $coil_bottom 65.0 $coil_top 2
core_port tune metal4 [expr {$core_track(tune) - $half}] [expr {$top - 2.0}] [expr {$core_track(tune) + $half}] $top 3
foreach k {0 1 2 3} {
    core_port g$k metal4 [expr {$core_track(g$k) - $half}] [expr {$top - 2.0}] [expr {$core_track(g$k) + $half}] $top [expr {4 + $k}]
}
set index 8
foreach name {b0 b1 en} {
    set pin $core_bank_box($name)
    set pin_y [expr {$bank_y + ([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
    core_port $name metal3 -65.0 [expr {$pin_y - 0.5}] -64.0 [expr {$pin_y + 0.5}] $index
    incr index
}
# nbias from the pair's pin at its bottom edge along the boundary to the right edge
box 0.0 [expr {$cross_y + 0.2}] 65.0 [expr {$cross_y + 0.8}]
paint metal3
core_port nbias metal3 64.0 [expr {$cross_y + 0.2}] 65.0 [expr {$cross_y + 0.8}] 11
set pin $core_bank_box(vdd)
set pin_y [expr {$bank_y + ([lindex $pin 1] + [lindex $pin 3]) / 2.0}]
core_port vdd metal3 64.0 [expr {$pin_y - 0.5}] 65.0 [expr {$pin_y + 0.5}] 12
# vss on both edges, where the pair's return band meets them
set return_top [expr {$cross_y + $cross_pair_return_top}]
core_port vss metal4 -65.0 $cross_y -64.0 $return_top 13
core_port vss metal4 64.0 $cross_y 65.0 $return_top 13

# the strips, the blocks' landings and the ports for the lines' inductance
source [file join $here tank_lines.tcl]

# the tail current's nets, contacts, ports and cut lines for the return record
source [file join $here return_paths.tcl]

select top cell
puts "core bounds [box values]"
gds write core
quit -noprompt
