# device sizes
set capacitor_bank_fixed_width 27.55     ;# CF, about 1.05 pF, centres the plan between the crossings of the MIM corners
set capacitor_bank_fixed_side 25.4       ;# CF height, kept so the bank keeps its height
set capacitor_bank_bit0_side 11.55       ;# C0P, C0N, differential step of about 0.07 pF at tt, code steps of 35 to 53 MHz
set capacitor_bank_bit1_side 16.60       ;# C1P, C1N, differential step of about 0.15 pF at tt, a little over twice bit 0
set capacitor_bank_switch_finger 2       ;# MS0, MS1 finger width, series-branch Q of 40 or more at slow
set capacitor_bank_switch_length 0.13    ;# MS0, MS1
set capacitor_bank_bit0_fingers 39       ;# MS0, odd so both switch nodes get the same junction area
set capacitor_bank_bit1_fingers 79       ;# MS1, odd for the same reason
set capacitor_bank_bias_width 0.5        ;# R0P to R1N, about 14 kohm, light tank loading when the bit is clear
set capacitor_bank_bias_length 28        ;# R0P to R1N, bit 1 settles within 100 ns of enable
set capacitor_bank_pmos_length 0.3       ;# least leakage at fast and 85 C
set capacitor_bank_gate_pmos_finger 3    ;# MPA, MPB, two fingers for 6 um, wide for fast settling of the switch nodes
set capacitor_bank_inverter_pmos_width 1 ;# MPE
set capacitor_bank_nmos_width 0.5        ;# MNE, MNA, MNB
set capacitor_bank_nmos_length 0.13      ;# MNE, MNA, MNB, least leakage at fast and 85 C

# frame and rows
set capacitor_bank_height 63.0          ;# 1.4 above the bottom plate of CF, rounded up to 0.5
set capacitor_bank_bit0_row 20.5         ;# centre line of MS0
set capacitor_bank_bit1_row 30.7         ;# centre line of MS1
set capacitor_bank_mim_bottom 36.8       ;# lower MIM edge of every capacitor
set capacitor_bank_finger_pitch 0.51     ;# source and drain pitch of the generated switch
set capacitor_bank_strip {57.5 62.5}     ;# tank strip, inner and outer x

proc capacitor_bank_paint {layer x1 y1 x2 y2} {
    box values [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

# a single via1 or via2 cut centred on a point
proc capacitor_bank_cut {via x y} {
    capacitor_bank_paint $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal2 stub up to a metal3 track
proc capacitor_bank_stub {x bottom track} {
    capacitor_bank_paint metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] [expr {$track + 0.25}]
    capacitor_bank_paint via2 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
}

# generated device with its origin on a point
proc capacitor_bank_device {name device x y orientation args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set definition [instance list celldef $name]
    select cell $name
    delete
    getcell $definition $orientation child 0 0 parent [format %.3f $x] [format %.3f $y]
    identify $name
    select clear
}

# pin label on a rectangle
proc capacitor_bank_pin {name layer number x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    label $name c $layer
    port make $number
}

# substrate tie strip with one row of contacts
proc capacitor_bank_tie {x1 y1 x2 y2 {metal 1}} {
    capacitor_bank_paint psd $x1 $y1 $x2 $y2
    if {$metal} {
        capacitor_bank_paint metal1 $x1 $y1 $x2 $y2
        if {$x2 - $x1 > $y2 - $y1} {
            set middle [expr {($y1 + $y2) / 2.0}]
            capacitor_bank_paint psc [expr {$x1 + 0.17}] [expr {$middle - 0.08}] \
                [expr {$x2 - 0.17}] [expr {$middle + 0.08}]
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            capacitor_bank_paint psc [expr {$middle - 0.08}] [expr {$y1 + 0.17}] \
                [expr {$middle + 0.08}] [expr {$y2 - 0.17}]
        }
    }
}

# stack from the Metal2 and Metal3 bus up to TopMetal1
proc capacitor_bank_landing {x1 y1 x2 y2} {
    capacitor_bank_paint metal4 $x1 $y1 $x2 $y2
    capacitor_bank_paint metal5 $x1 $y1 $x2 $y2
    capacitor_bank_paint metal6 $x1 $y1 $x2 $y2
    capacitor_bank_paint via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    capacitor_bank_paint via4 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    # TopMetal1 needs 0.42 around each TopVia1 cut, which Magic insets by only 0.1
    capacitor_bank_paint via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
}

# switch with its buses, gate strap, tie ring, landings and bias resistors
proc capacitor_bank_switch {bit fingers centre gate_pin_number} {
    global capacitor_bank_switch_finger capacitor_bank_switch_length capacitor_bank_finger_pitch
    global capacitor_bank_bias_width capacitor_bank_bias_length
    set pitch $capacitor_bank_finger_pitch
    set half [expr {$fingers / 2.0 * $pitch}]
    set left [expr {-$half - 0.15}]
    set right [expr {$half + 0.15}]
    capacitor_bank_device MS$bit sg13_lv_nmos 0 $centre 0 \
        w $capacitor_bank_switch_finger l $capacitor_bank_switch_length nf $fingers \
        guard 0 viagate 0 conn_gates 1 viasrc 0 viadrn 0

    # drain stubs up, source stubs down
    # Each stub covers only the outer end of its finger: the full-length Metal2 of the generator
    # doubled the coupling between the two switch nodes.
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set x [expr {($strip - $fingers / 2.0) * $pitch}]
        if {$strip % 2 == 0} {
            set side 1
            set last_drain $x
        } else {
            set side -1
            if {$strip == 1} {set first_source $x}
        }
        capacitor_bank_paint metal2 [expr {$x - 0.1}] [expr {$centre + 0.2 * $side}] \
            [expr {$x + 0.1}] [expr {$centre + 1.8 * $side}]
        capacitor_bank_cut via1 $x [expr {$centre + 0.365 * $side}]
        capacitor_bank_cut via1 $x [expr {$centre + 0.775 * $side}]
    }

    # node buses on metal2 and metal3
    set drain_bus [list [expr {$left - 6.6}] [expr {$centre + 1.7}] [expr {$last_drain + 0.1}] [expr {$centre + 4.7}]]
    set source_bus [list [expr {$first_source - 0.1}] [expr {$centre - 4.7}] [expr {$right + 6.6}] [expr {$centre - 1.7}]]
    foreach bus [list $drain_bus $source_bus] {
        lassign $bus x1 y1 x2 y2
        capacitor_bank_paint metal2 $x1 $y1 $x2 $y2
        capacitor_bank_paint metal3 $x1 $y1 $x2 $y2
        capacitor_bank_paint via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
    capacitor_bank_landing [expr {$left - 6.2}] [expr {$centre + 1.7}] [expr {$left - 2.2}] [expr {$centre + 4.7}]
    capacitor_bank_landing [expr {$right + 2.2}] [expr {$centre - 4.7}] [expr {$right + 6.2}] [expr {$centre - 1.7}]

    # gate strap left of the first finger
    capacitor_bank_paint metal1 [expr {$left - 0.65}] [expr {$centre + 1.14}] [expr {$left + 0.15}] [expr {$centre + 1.3}]
    capacitor_bank_paint metal1 [expr {$left - 0.65}] [expr {$centre - 1.3}] [expr {$left + 0.15}] [expr {$centre - 1.14}]
    capacitor_bank_paint metal1 [expr {$left - 0.65}] [expr {$centre - 1.3}] [expr {$left - 0.25}] [expr {$centre + 1.3}]
    capacitor_bank_paint metal2 [expr {$left - 0.65}] [expr {$centre - 0.2}] [expr {$left - 0.25}] [expr {$centre + 0.2}]
    capacitor_bank_cut via1 [expr {$left - 0.45}] $centre
    capacitor_bank_cut via2 [expr {$left - 0.45}] $centre
    capacitor_bank_paint metal3 -65 [expr {$centre - 0.25}] [expr {$left - 0.25}] [expr {$centre + 0.25}]
    capacitor_bank_paint metal3 -65 [expr {$centre - 0.5}] -63 [expr {$centre + 0.5}]
    capacitor_bank_pin b$bit metal3 $gate_pin_number -65 [expr {$centre - 0.5}] -63 [expr {$centre + 0.5}]

    # tie ring, joined to the vss rails at the frame sides
    set outer_left [expr {$left - 1.6}]
    set outer_right [expr {$right + 1.6}]
    capacitor_bank_tie $outer_left [expr {$centre + 1.8}] $outer_right [expr {$centre + 2.3}]
    capacitor_bank_tie $outer_left [expr {$centre - 2.3}] $outer_right [expr {$centre - 1.8}]
    capacitor_bank_tie $outer_left [expr {$centre - 2.3}] [expr {$left - 1.1}] [expr {$centre + 2.3}]
    capacitor_bank_tie [expr {$right + 1.1}] [expr {$centre - 2.3}] $outer_right [expr {$centre + 2.3}]
    capacitor_bank_paint metal1 -63.8 [expr {$centre - 0.25}] [expr {$left - 1.1}] [expr {$centre + 0.25}]
    capacitor_bank_paint metal1 [expr {$right + 1.1}] [expr {$centre - 0.25}] 63.8 [expr {$centre + 0.25}]
    capacitor_bank_paint via1 -63.7 [expr {$centre - 0.15}] -63.1 [expr {$centre + 0.15}]
    capacitor_bank_paint via1 63.1 [expr {$centre - 0.15}] 63.7 [expr {$centre + 0.15}]

    # bias resistors, point symmetric like the switch
    set switch_end [expr {$left - 6.35}]
    set reach [expr {$capacitor_bank_bias_length / 2.0 + 0.28}]
    set row [expr {$centre + 3.2}]
    capacitor_bank_device R${bit}P rppd [expr {$switch_end - $reach}] $row 90 \
        w $capacitor_bank_bias_width l $capacitor_bank_bias_length bar 0 vias 0 guard 0
    capacitor_bank_device R${bit}N rppd [expr {-$switch_end + $reach}] [expr {-$row + 2 * $centre}] 90 \
        w $capacitor_bank_bias_width l $capacitor_bank_bias_length bar 0 vias 0 guard 0
    set bias_end [expr {$switch_end - 2 * $reach}]
    foreach {x y} [list $switch_end $row [expr {-$switch_end}] [expr {2 * $centre - $row}]] {
        capacitor_bank_paint metal1 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        capacitor_bank_cut via1 $x $y
    }
    return [list $bias_end $row [expr {-$bias_end}] [expr {2 * $centre - $row}]]
}

load capacitor_bank -silent
set capacitor_bank_saved_snap [snap]
snap internal
box values 0 0 0 0
select clear

# tank strips
lassign $capacitor_bank_strip capacitor_bank_strip_inner capacitor_bank_strip_outer
capacitor_bank_paint metal7 -$capacitor_bank_strip_outer 0 -$capacitor_bank_strip_inner $capacitor_bank_height
capacitor_bank_paint metal7 $capacitor_bank_strip_inner 0 $capacitor_bank_strip_outer $capacitor_bank_height
capacitor_bank_pin p metal7 1 -$capacitor_bank_strip_outer 0 -$capacitor_bank_strip_inner $capacitor_bank_height
capacitor_bank_pin n metal7 2 $capacitor_bank_strip_inner 0 $capacitor_bank_strip_outer $capacitor_bank_height

# vss strips and side rails
set capacitor_bank_top [expr {$capacitor_bank_height - 2}]
capacitor_bank_paint metal2 -65 0 65 2
capacitor_bank_paint metal2 -65 $capacitor_bank_top 65 $capacitor_bank_height
capacitor_bank_paint metal2 -63.8 1 -63 [expr {$capacitor_bank_height - 1}]
capacitor_bank_paint metal2 63 1 63.8 [expr {$capacitor_bank_height - 1}]
capacitor_bank_pin vss metal2 7 -65 0 65 2
capacitor_bank_pin vss metal2 7 -65 $capacitor_bank_top 65 $capacitor_bank_height

# switches
set capacitor_bank_bit0_bias [capacitor_bank_switch 0 $capacitor_bank_bit0_fingers $capacitor_bank_bit0_row 3]
set capacitor_bank_bit1_bias [capacitor_bank_switch 1 $capacitor_bank_bit1_fingers $capacitor_bank_bit1_row 4]

# capacitors on one lower MIM edge
# TopMetal1 lies 0.2 inside the MIM, and the Metal5 bottom plate 0.6 outside it.
set capacitor_bank_tab_edge [expr {-$capacitor_bank_fixed_width / 2.0 - 4.1}]
set capacitor_bank_plane_edge [expr {-$capacitor_bank_fixed_width / 2.0 - 1.3}]   ;# 0.7 from the n plate of CF
# neighbouring top plates 1.8 apart, above the 1.64 TopMetal1 space
set capacitor_bank_bit1_x [expr {$capacitor_bank_tab_edge - 1.6 - $capacitor_bank_bit1_side / 2.0}]
set capacitor_bank_bit0_x [expr {$capacitor_bank_bit1_x - $capacitor_bank_bit1_side / 2.0 - 1.4 - $capacitor_bank_bit0_side / 2.0}]
foreach {name width side x} [list CF $capacitor_bank_fixed_width $capacitor_bank_fixed_side 0 \
        C1P $capacitor_bank_bit1_side $capacitor_bank_bit1_side $capacitor_bank_bit1_x \
        C1N $capacitor_bank_bit1_side $capacitor_bank_bit1_side [expr {-$capacitor_bank_bit1_x}] \
        C0P $capacitor_bank_bit0_side $capacitor_bank_bit0_side $capacitor_bank_bit0_x \
        C0N $capacitor_bank_bit0_side $capacitor_bank_bit0_side [expr {-$capacitor_bank_bit0_x}]] {
    capacitor_bank_device $name cap_cmim $x [expr {$capacitor_bank_mim_bottom + $side / 2.0}] 0 w $width l $side
}

# bottom plates to the strips
set capacitor_bank_plane_bottom [expr {$capacitor_bank_mim_bottom - 0.6}]
set capacitor_bank_plane_top [expr {$capacitor_bank_mim_bottom + 7.2}]   ;# a band along the lower edge, less plate over the substrate
capacitor_bank_paint metal5 -$capacitor_bank_strip_outer $capacitor_bank_plane_bottom $capacitor_bank_plane_edge $capacitor_bank_plane_top
capacitor_bank_paint metal5 [expr {$capacitor_bank_fixed_width / 2.0 + 0.6}] $capacitor_bank_plane_bottom $capacitor_bank_strip_outer $capacitor_bank_plane_top
# the 0.2 slot between the bottom plates of C0 and C1 is a notch below the Metal5 space
set capacitor_bank_slot_top [expr {$capacitor_bank_mim_bottom + $capacitor_bank_bit0_side + 0.6}]
set capacitor_bank_slot_left [expr {$capacitor_bank_bit0_x + $capacitor_bank_bit0_side / 2.0 + 0.6}]
set capacitor_bank_slot_right [expr {$capacitor_bank_bit1_x - $capacitor_bank_bit1_side / 2.0 - 0.6}]
set capacitor_bank_rail_inner [expr {-$capacitor_bank_bit0_x + $capacitor_bank_bit0_side / 2.0 + 1.5}]   ;# 1.7 from the TopMetal1 of C0
foreach side {-1 1} {
    capacitor_bank_paint metal5 [expr {$capacitor_bank_slot_left * $side}] $capacitor_bank_plane_bottom \
        [expr {$capacitor_bank_slot_right * $side}] $capacitor_bank_slot_top
    capacitor_bank_paint metal6 [expr {$capacitor_bank_rail_inner * $side}] $capacitor_bank_plane_bottom [expr {$capacitor_bank_strip_outer * $side}] $capacitor_bank_plane_top
    capacitor_bank_paint via5 [expr {($capacitor_bank_rail_inner + 0.4) * $side}] [expr {$capacitor_bank_plane_bottom + 0.4}] \
        [expr {62.1 * $side}] [expr {$capacitor_bank_plane_top - 0.4}]
    capacitor_bank_paint via6 [expr {$capacitor_bank_strip_inner * $side}] $capacitor_bank_plane_bottom \
        [expr {$capacitor_bank_strip_outer * $side}] $capacitor_bank_plane_top
}

# top plate of CF onto the p plane
capacitor_bank_paint metal6 $capacitor_bank_tab_edge [expr {$capacitor_bank_mim_bottom + 0.4}] \
    [expr {-$capacitor_bank_fixed_width / 2.0 + 0.2}] [expr {$capacitor_bank_plane_top - 0.4}]
capacitor_bank_paint via5 [expr {$capacitor_bank_tab_edge + 0.35}] [expr {$capacitor_bank_mim_bottom + 0.75}] \
    [expr {$capacitor_bank_plane_edge - 0.05}] [expr {$capacitor_bank_plane_top - 0.75}]

# switch node risers on TopMetal1
set capacitor_bank_cap_edge [expr {$capacitor_bank_mim_bottom + 0.4}]
set capacitor_bank_bit0_left [expr {-$capacitor_bank_bit0_fingers / 2.0 * $capacitor_bank_finger_pitch - 0.15}]
set capacitor_bank_bit1_left [expr {-$capacitor_bank_bit1_fingers / 2.0 * $capacitor_bank_finger_pitch - 0.15}]
set capacitor_bank_bit0_outer [expr {$capacitor_bank_bit0_x - 4.36}]   ;# inside the TopMetal1 of C0P
foreach side {-1 1} {
    # landings: on the drain bus above the switch at the left, on the source bus below it at the right
    if {$side < 0} {
        set low1 [expr {$capacitor_bank_bit1_row + 1.7}]
        set low0 [expr {$capacitor_bank_bit0_row + 1.7}]
    } else {
        set low1 [expr {$capacitor_bank_bit1_row - 4.7}]
        set low0 [expr {$capacitor_bank_bit0_row - 4.7}]
    }
    # bit 1 drops straight onto its landing
    capacitor_bank_paint metal6 [expr {($capacitor_bank_bit1_left - 6.2) * -$side}] $low1 \
        [expr {($capacitor_bank_bit1_left - 2.2) * -$side}] $capacitor_bank_cap_edge
    # bit 0 runs down the outside and in along its bus
    set outer [expr {$capacitor_bank_bit0_outer * -$side}]
    capacitor_bank_paint metal6 $outer $low0 [expr {$outer - 4.0 * $side}] $capacitor_bank_cap_edge
    capacitor_bank_paint metal6 $outer $low0 [expr {($capacitor_bank_bit0_left - 2.2) * -$side}] [expr {$low0 + 3.0}]
}

# logic rows
set capacitor_bank_nmos_row 3.6
set capacitor_bank_pmos_row 9.85
set capacitor_bank_inverter_row 8.85       ;# gate bar level with the NOR gates
set capacitor_bank_columns {-9 -4.5 0 4.5 9}
lassign $capacitor_bank_columns capacitor_bank_column_a capacitor_bank_column_b \
    capacitor_bank_column_c capacitor_bank_column_d capacitor_bank_column_e

# logic devices
set capacitor_bank_nmos_names {MNE MNB0 MNA0 MNB1 MNA1}
set capacitor_bank_pmos_names {MPE MPA0 MPB0 MPA1 MPB1}
foreach name $capacitor_bank_nmos_names x $capacitor_bank_columns {
    capacitor_bank_device $name sg13_lv_nmos $x $capacitor_bank_nmos_row 0 \
        w $capacitor_bank_nmos_width l $capacitor_bank_nmos_length nf 1 \
        guard 0 viagate 0 topc 1 botc 0
}
capacitor_bank_device MPE sg13_lv_pmos $capacitor_bank_column_a $capacitor_bank_inverter_row 0 \
    w $capacitor_bank_inverter_pmos_width l $capacitor_bank_pmos_length nf 1 \
    guard 0 viagate 0 topc 0 botc 1
foreach name [lrange $capacitor_bank_pmos_names 1 end] x [lrange $capacitor_bank_columns 1 end] {
    capacitor_bank_device $name sg13_lv_pmos $x $capacitor_bank_pmos_row 0 \
        w $capacitor_bank_gate_pmos_finger l $capacitor_bank_pmos_length nf 2 \
        guard 0 viagate 0 conn_gates 1 topc 0 botc 1
}

# n-well with its vdd tap
capacitor_bank_paint nwell -12.0 7.9 12.0 15.0
capacitor_bank_paint nsd -11.5 14.2 11.5 14.7
capacitor_bank_paint metal1 -11.5 14.2 11.5 14.7
capacitor_bank_paint nsc -11.3 14.37 11.3 14.53
capacitor_bank_paint metal2 10.5 14.2 11.5 15.2
capacitor_bank_paint via1 10.7 14.35 11.3 14.55
capacitor_bank_paint metal3 10.5 14.2 65 15.2
capacitor_bank_paint via2 10.7 14.4 11.3 15.0
capacitor_bank_pin vdd metal3 6 63 14.2 65 15.2

# tie ring of the logic nmos, on the bottom vss strip
capacitor_bank_tie -12.0 1.1 12.0 1.6
capacitor_bank_paint via1 -11.8 1.2 11.8 1.5
capacitor_bank_tie -12.0 1.1 -11.5 4.65
capacitor_bank_tie 11.5 1.1 12.0 4.65
# the top side has metal only between the gate links, which cross it
capacitor_bank_tie -12.0 4.35 12.0 4.65 0
foreach x {-6.75 -2.25 2.25 6.75} {
    capacitor_bank_paint metal1 [expr {$x - 0.5}] 4.35 [expr {$x + 0.5}] 4.65
    capacitor_bank_paint psc [expr {$x - 0.3}] 4.42 [expr {$x + 0.3}] 4.58
}

# nmos sources to the tie, drains down to the lower tracks
set capacitor_bank_lower_track 2.6
foreach x $capacitor_bank_columns {
    capacitor_bank_paint metal1 [expr {$x + 0.105}] 1.1 [expr {$x + 0.405}] [expr {$capacitor_bank_nmos_row - 0.2}]
    capacitor_bank_paint metal2 [expr {$x - 0.355}] 2.35 [expr {$x - 0.155}] [expr {$capacitor_bank_nmos_row - 0.2}]
    capacitor_bank_paint via2 [expr {$x - 0.355}] 2.5 [expr {$x - 0.155}] 2.7
    # the unused source stub is too small alone
    capacitor_bank_paint metal2 [expr {$x + 0.155}] 2.8 [expr {$x + 0.355}] [expr {$capacitor_bank_nmos_row - 0.2}]
}
capacitor_bank_paint metal3 -9.455 2.4 -6.45 2.8     ;# enb
capacitor_bank_paint metal3 -4.955 2.4 -0.055 2.8    ;# x0
capacitor_bank_paint metal3 4.045 2.4 8.945 2.8      ;# x1

# gate links and gate tracks between the rows
set capacitor_bank_gate_tracks {5.2 6.0 6.8 6.0 7.6}
foreach x $capacitor_bank_columns y $capacitor_bank_gate_tracks {
    capacitor_bank_paint metal1 [expr {$x - 0.15}] 3.9 [expr {$x + 0.15}] 8.3
    capacitor_bank_paint metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    capacitor_bank_cut via1 $x $y
    capacitor_bank_cut via2 $x $y
}
capacitor_bank_paint metal3 -65 5.0 [expr {$capacitor_bank_column_a + 0.2}] 5.4   ;# en
capacitor_bank_paint metal3 -65 4.7 -63 5.7
capacitor_bank_pin en metal3 5 -65 4.7 -63 5.7
capacitor_bank_paint metal3 -6.9 5.8 [expr {$capacitor_bank_column_d + 0.2}] 6.2  ;# enb
capacitor_bank_paint metal3 -52.3 6.6 [expr {$capacitor_bank_column_c + 0.2}] 7.0 ;# b0
capacitor_bank_paint metal3 -50.8 7.4 [expr {$capacitor_bank_column_e + 0.2}] 7.8 ;# b1

# bit lines from the switch gates down to the gate tracks
capacitor_bank_paint metal4 -52.3 6.5 -51.7 [expr {$capacitor_bank_bit0_row + 0.3}]
capacitor_bank_cut via3 -52.0 6.8
capacitor_bank_cut via3 -52.0 $capacitor_bank_bit0_row
capacitor_bank_paint metal4 -50.8 7.3 -50.2 [expr {$capacitor_bank_bit1_row + 0.3}]
capacitor_bank_cut via3 -50.5 7.6
capacitor_bank_cut via3 -50.5 $capacitor_bank_bit1_row

# pmos sources to the tap, drains and m nodes up to the upper tracks
set capacitor_bank_first_track 12.0
set capacitor_bank_second_track 12.8
set capacitor_bank_third_track 13.6
capacitor_bank_paint metal1 [expr {$capacitor_bank_column_a + 0.19}] 9.3 [expr {$capacitor_bank_column_a + 0.49}] 14.5
capacitor_bank_stub [expr {$capacitor_bank_column_a - 0.34}] 9.3 $capacitor_bank_first_track
foreach x [list $capacitor_bank_column_b $capacitor_bank_column_d] {
    capacitor_bank_paint metal1 [expr {$x - 0.15}] 11.3 [expr {$x + 0.15}] 14.5
    capacitor_bank_stub [expr {$x - 0.68}] 11.3 $capacitor_bank_first_track
    capacitor_bank_stub [expr {$x + 0.68}] 11.3 $capacitor_bank_first_track
}
foreach x [list $capacitor_bank_column_c $capacitor_bank_column_e] track [list $capacitor_bank_second_track $capacitor_bank_third_track] {
    capacitor_bank_stub $x 11.3 $capacitor_bank_first_track
    capacitor_bank_stub [expr {$x - 0.68}] 11.3 $track
    capacitor_bank_stub [expr {$x + 0.68}] 11.3 $track
}
capacitor_bank_paint metal3 -9.54 11.8 -6.5 12.2     ;# enb
capacitor_bank_paint metal3 -5.38 11.8 0.2 12.2      ;# m0
capacitor_bank_paint metal3 3.62 11.8 9.2 12.2       ;# m1

# risers between the columns
foreach {x top} [list -6.75 $capacitor_bank_first_track -2.25 $capacitor_bank_second_track 6.75 $capacitor_bank_third_track] {
    capacitor_bank_paint metal2 [expr {$x - 0.15}] 2.35 [expr {$x + 0.15}] [expr {$top + 0.25}]
    capacitor_bank_cut via2 $x $capacitor_bank_lower_track
    capacitor_bank_cut via2 $x $top
}
capacitor_bank_cut via2 -6.75 6.0

# bias nodes to the resistors
lassign $capacitor_bank_bit0_bias capacitor_bank_x0_left capacitor_bank_x0_left_row capacitor_bank_x0_right capacitor_bank_x0_right_row
lassign $capacitor_bank_bit1_bias capacitor_bank_x1_left capacitor_bank_x1_left_row capacitor_bank_x1_right capacitor_bank_x1_right_row
capacitor_bank_paint metal3 [expr {$capacitor_bank_x0_left - 0.3}] [expr {$capacitor_bank_second_track - 0.2}] \
    [expr {$capacitor_bank_x0_right + 0.3}] [expr {$capacitor_bank_second_track + 0.2}]
capacitor_bank_paint metal3 [expr {$capacitor_bank_x1_left - 0.3}] [expr {$capacitor_bank_third_track - 0.2}] \
    [expr {$capacitor_bank_x1_right + 0.3}] [expr {$capacitor_bank_third_track + 0.2}]
foreach {x row track} [list $capacitor_bank_x0_left $capacitor_bank_x0_left_row $capacitor_bank_second_track \
        $capacitor_bank_x0_right $capacitor_bank_x0_right_row $capacitor_bank_second_track \
        $capacitor_bank_x1_left $capacitor_bank_x1_left_row $capacitor_bank_third_track \
        $capacitor_bank_x1_right $capacitor_bank_x1_right_row $capacitor_bank_third_track] {
    capacitor_bank_paint metal1 [expr {$x - 0.3}] [expr {$row - 0.25}] [expr {$x + 0.3}] [expr {$row + 0.25}]
    capacitor_bank_paint metal2 [expr {$x - 0.15}] [expr {$track - 0.2}] [expr {$x + 0.15}] [expr {$row + 0.2}]
    capacitor_bank_cut via1 $x $row
    capacitor_bank_cut via2 $x $track
}

select clear
box values 0 0 0 0
snap $capacitor_bank_saved_snap
