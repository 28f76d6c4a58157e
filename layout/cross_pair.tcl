load cross_pair -silent

# device sizes
# With the 2.2 mA tail the loop gain is 2.33, 2.44 and 2.22 at tt, slow and fast on the extracted core
# (signoff sim signoff/theta_tank.toml startup --corner tt,slow,fast).
set cross_pair_pair_width 2.5      ;# M1, M2: 72 fingers of 2.5 um for a loop gain of at least 2.2 at every corner
set cross_pair_pair_length 0.13    ;# M1, M2: minimum length
set cross_pair_pair_fingers 72     ;# M1, M2: no more, the pair enters triode at the swing peaks; even, so the inner drains are p and n
set cross_pair_half_fingers [expr {$cross_pair_pair_fingers / 2}]   ;# one half of each device in each quad row
set cross_pair_tail_width 1.25     ;# M3: the finger of MI in bias, one 1.25 um finger at L = 0.18 um
set cross_pair_tail_length 0.18    ;# M3: a longer tail leaks more than the 0.4 uA budget at fast and 85 C
set cross_pair_tail_fingers 44     ;# M3: ratio 44 to MI, so 50 uA in gives 2.2 mA

# frame
set cross_pair_height 13.5
set cross_pair_half_width 65.0
set cross_pair_strip {57.5 62.5}   ;# tank strip, inner and outer x

# the generator puts a finger every l + 0.38 and 0.15 of diffusion beyond the outer contacts
set cross_pair_pair_pitch [expr {$cross_pair_pair_length + 0.38}]
set cross_pair_tail_pitch [expr {$cross_pair_tail_length + 0.38}]
set cross_pair_row_fingers [expr {2 * $cross_pair_half_fingers}]
set cross_pair_pair_reach [expr {$cross_pair_row_fingers * $cross_pair_pair_pitch / 2.0}]
set cross_pair_tail_reach [expr {$cross_pair_tail_fingers * $cross_pair_tail_pitch / 2.0}]

# rows: centre of the diffusion of each row
set cross_pair_tail_row 3.25       ;# tail, gate contacts below, towards nbias
set cross_pair_bottom_row 6.15     ;# quad row B A, gate contacts above
set cross_pair_top_row 10.1        ;# quad row A B, gate contacts below
# TopMetal1 band over the top row, and the TopVia2 band where it lands on the strips
set cross_pair_band [list [expr {$cross_pair_top_row - 0.8}] [expr {$cross_pair_height - 1.0}]]

# ring centre lines
set cross_pair_ring_bottom 1.5     ;# under the bottom vss strip
set cross_pair_ring_middle 4.37    ;# shared by the tail ring and the quad ring, 0.3 of pSD from both rows' gates
set cross_pair_ring_top 12.2       ;# under the top vss strip
set cross_pair_ring_quad 20.45     ;# quad ring sides, clear of the dummies
set cross_pair_ring_tail 16.0      ;# tail ring sides

# tail straps and the return of the tail current
set cross_pair_drain_strap {2.65 3.10}    ;# Metal2, drains of M3 and the feet of the tail risers
set cross_pair_source_strap {3.34 4.6}    ;# Metal2, sources of M3, 0.45 below the drain straps of the bottom row (p, n)
set cross_pair_return_top 4.9             ;# Metal4 plane and Metal5, 0.265 below the stacks of the bottom band
set cross_pair_return_inner 15.55         ;# the band on Metal2 to Metal5 runs from here out to the frame sides
set cross_pair_return_metal3 1.05         ;# Metal3 of the band starts 0.25 above nbias along the bottom edge

# Metal3 risers: distance from the axis, drawn on both halves
set cross_pair_riser_drain {4 7 10 13 16}       ;# top row drain to bottom row gate
set cross_pair_riser_gate {5 8 11 14 17}        ;# top row gate to bottom row drain
set cross_pair_riser_tail {0 3 6 9 12 15}       ;# both sources down to the tail drain

proc cross_pair_paint {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# generated nmos, diffusion centred on (x, y), gate contacts on one side
# The generator places the cell by its lower-left corner and shifts the diffusion 0.095 away from
# the side that carries the gate contacts.
proc cross_pair_device {name x y width length fingers side} {
    set pitch [expr {$length + 0.38}]
    set reach [expr {$fingers * $pitch / 2.0 + 0.15}]
    set half [expr {$width / 2.0 + 0.275}]
    if {$side eq "below"} {
        set centre [expr {$y - 0.095}]
        set options {topc 0 botc 1}
    } else {
        set centre [expr {$y + 0.095}]
        set options {topc 1 botc 0}
    }
    box values [expr {$x - $reach}]um [expr {$centre - $half}]um [expr {$x - $reach}]um [expr {$centre - $half}]um
    return [magic::gencell sg13g2::sg13_lv_nmos $name w $width l $length nf $fingers \
        guard 0 viagate 0 viasrc 0 viadrn 0 conn_gates 0 doports 0 {*}$options]
}

# x of contact column index (0 at the left end) of a device centred on x = centre
proc cross_pair_column {centre fingers pitch index} {
    return [expr {$centre - $fingers * $pitch / 2.0 + $index * $pitch}]
}

# one straight side of a ptap ring, given by its centre line and the half width of its diffusion
proc cross_pair_ring_side {x0 y0 x1 y1 {half 0.18}} {
    cross_pair_paint psd [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    cross_pair_paint m1 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    cross_pair_paint psc [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
}

# via stack from Metal3 up to TopMetal1, centred on (x, y)
proc cross_pair_stack {x y} {
    cross_pair_paint m4 [expr {$x - 0.31}] [expr {$y - 0.36}] [expr {$x + 0.31}] [expr {$y + 0.36}]
    cross_pair_paint via3 [expr {$x - 0.1}] [expr {$y - 0.31}] [expr {$x + 0.1}] [expr {$y + 0.31}]
    cross_pair_paint via4 [expr {$x - 0.1}] [expr {$y - 0.31}] [expr {$x + 0.1}] [expr {$y + 0.31}]
    cross_pair_paint via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# gate bar tap: Metal1 bar to a Metal2 pad to a Metal3 riser, centred on (x, y); the pad leans
# away (direction 1 up, -1 down) from the source strap next to the bar
proc cross_pair_gate_tap {x y direction} {
    set near [expr {$y - $direction * 0.2}]
    set far [expr {$y + $direction * 0.3}]
    cross_pair_paint m2 [expr {$x - 0.3}] [expr {min($near, $far)}] [expr {$x + 0.3}] [expr {max($near, $far)}]
    cross_pair_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    cross_pair_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc cross_pair_draw {} {
    foreach name [info globals cross_pair_*] {
        upvar #0 $name $name
    }
    set width $cross_pair_half_width
    set height $cross_pair_height
    set pitch $cross_pair_pair_pitch
    set reach $cross_pair_pair_reach
    set fingers $cross_pair_row_fingers
    set top $cross_pair_top_row
    set bottom $cross_pair_bottom_row
    set tail $cross_pair_tail_row
    lassign $cross_pair_strip strip_inner strip_outer
    lassign $cross_pair_band band_bottom band_top

    # quad rows
    # Each row is one diffusion with the sources at both ends and on the axis: the left half is one
    # device, the right half the other (top row A B, bottom row B A), so M1 and M2 share the centroid.
    cross_pair_device quad_top 0 $top $cross_pair_pair_width $cross_pair_pair_length $fingers below
    cross_pair_device quad_bottom 0 $bottom $cross_pair_pair_width $cross_pair_pair_length $fingers above

    # dummies at both row ends, all terminals on vss
    set dummy_x [expr {$reach + 0.15 + 0.21 + 0.66}]   ;# diffusion at minimum spacing keeps the gate pitch
    foreach side {-1 1} {
        set x [expr {$side * $dummy_x}]
        set name [expr {$side < 0 ? "left" : "right"}]
        cross_pair_device dummy_top_$name $x $top $cross_pair_pair_width $cross_pair_pair_length 2 below
        cross_pair_device dummy_bottom_$name $x $bottom $cross_pair_pair_width $cross_pair_pair_length 2 above
        foreach index {0 1 2} {
            set column [expr {$x + ($index - 1) * $pitch}]
            # top row dummy columns up to the top ring, bottom row ones down to the middle ring
            cross_pair_paint m1 [expr {$column - 0.13}] [expr {$top + 1.0}] [expr {$column + 0.13}] $cross_pair_ring_top
            cross_pair_paint m1 [expr {$column - 0.13}] $cross_pair_ring_middle [expr {$column + 0.13}] [expr {$bottom - 1.0}]
        }
        # dummy gates joined to the outer column
        set outer [expr {$x + $side * $pitch}]
        set inner [expr {$x - $side * 0.385}]
        set edge [expr {$outer + $side * 0.13}]
        cross_pair_paint m1 [expr {min($inner, $edge)}] [expr {$top - 1.70}] [expr {max($inner, $edge)}] [expr {$top - 1.39}]
        cross_pair_paint m1 [expr {$outer - 0.13}] [expr {$top - 1.70}] [expr {$outer + 0.13}] [expr {$top - 1.0}]
        cross_pair_paint m1 [expr {min($inner, $edge)}] [expr {$bottom + 1.39}] [expr {max($inner, $edge)}] [expr {$bottom + 1.70}]
        cross_pair_paint m1 [expr {$outer - 0.13}] [expr {$bottom + 1.0}] [expr {$outer + 0.13}] [expr {$bottom + 1.70}]
    }

    # gate bars, split at the axis
    foreach side {-1 1} {
        set inner [expr {$side * 0.125}]
        set outer [expr {$side * ($reach - 0.125)}]
        cross_pair_paint m1 [expr {min($inner, $outer)}] [expr {$top - 1.70}] [expr {max($inner, $outer)}] [expr {$top - 1.39}]
        cross_pair_paint m1 [expr {min($inner, $outer)}] [expr {$bottom + 1.39}] [expr {max($inner, $outer)}] [expr {$bottom + 1.70}]
    }

    # source straps (tail) across each row
    cross_pair_paint m2 [expr {-$reach - 0.13}] [expr {$top - 1.10}] [expr {$reach + 0.13}] [expr {$top - 0.30}]
    cross_pair_paint m2 [expr {-$reach - 0.13}] [expr {$bottom + 0.30}] [expr {$reach + 0.13}] [expr {$bottom + 1.10}]

    # drain straps, one per half row
    foreach side {-1 1} {
        set inner [expr {$side * ($pitch - 0.2)}]
        set outer [expr {$side * ($reach - $pitch + 0.2)}]
        cross_pair_paint m2 [expr {min($inner, $outer)}] [expr {$top + 0.15}] [expr {max($inner, $outer)}] [expr {$top + 1.10}]
        cross_pair_paint m2 [expr {min($inner, $outer)}] [expr {$bottom - 1.10}] [expr {max($inner, $outer)}] [expr {$bottom - 0.15}]
    }

    # contact columns to the straps: even columns are sources, odd ones drains
    for {set index 0} {$index <= $fingers} {incr index} {
        set x [cross_pair_column 0 $fingers $pitch $index]
        if {$index % 2 == 0} {
            cross_pair_paint via1 [expr {$x - 0.1}] [expr {$top - 1.05}] [expr {$x + 0.1}] [expr {$top - 0.35}]
            cross_pair_paint via1 [expr {$x - 0.1}] [expr {$bottom + 0.35}] [expr {$x + 0.1}] [expr {$bottom + 1.05}]
        } else {
            cross_pair_paint via1 [expr {$x - 0.1}] [expr {$top + 0.20}] [expr {$x + 0.1}] [expr {$top + 1.05}]
            cross_pair_paint via1 [expr {$x - 0.1}] [expr {$bottom - 1.05}] [expr {$x + 0.1}] [expr {$bottom - 0.20}]
        }
    }

    # tail device, gate contacts below
    set tail_width $cross_pair_tail_width
    set tail_pitch $cross_pair_tail_pitch
    set tail_fingers $cross_pair_tail_fingers
    set tail_reach $cross_pair_tail_reach
    set ring_middle $cross_pair_ring_middle
    set gate_bottom [expr {$tail - $tail_width / 2.0 - 0.45}]
    set gate_top [expr {$tail - $tail_width / 2.0 - 0.14}]
    cross_pair_device tail 0 $tail $tail_width $cross_pair_tail_length $tail_fingers below
    cross_pair_paint m1 [expr {-$tail_reach + 0.15}] $gate_bottom [expr {$tail_reach - 0.15}] $gate_top

    # contact columns, even ones drains and odd ones sources
    set tail_columns {}
    for {set index 0} {$index <= $tail_fingers} {incr index} {
        lappend tail_columns [list [cross_pair_column 0 $tail_fingers $tail_pitch $index] [expr {$index % 2 ? "source" : "drain"}]]
    }

    # dummies at both row ends, all terminals on vss, two gate pitches from the last gate
    set tail_dummy_x [expr {$tail_reach + 2 * $tail_pitch}]
    foreach side {-1 1} {
        set x [expr {$side * $tail_dummy_x}]
        set name [expr {$side < 0 ? "left" : "right"}]
        cross_pair_device dummy_tail_$name $x $tail $tail_width $cross_pair_tail_length 2 below
        foreach index {-1 0 1} {
            lappend tail_columns [list [expr {$x + $index * $tail_pitch}] dummy]
        }
        # dummy gates joined to the outer column
        set outer [expr {$x + $side * $tail_pitch}]
        set inner [expr {$x - $side * 0.41}]
        set edge [expr {$outer + $side * 0.13}]
        cross_pair_paint m1 [expr {min($inner, $edge)}] $gate_bottom [expr {max($inner, $edge)}] $gate_top
        cross_pair_paint m1 [expr {$outer - 0.13}] $gate_bottom [expr {$outer + 0.13}] [expr {$tail - 0.4}]
    }

    # drain strap (tail) under the source strap (vss)
    # The strap reaches the outer tail risers beyond the dummies; the source strap spans the frame
    # and is the inner part of the return band.
    lassign $cross_pair_drain_strap drain_bottom drain_top
    lassign $cross_pair_source_strap source_bottom source_top
    set drain_reach [expr {[lindex $cross_pair_riser_tail end] + 0.25}]
    cross_pair_paint m2 -$drain_reach $drain_bottom $drain_reach $drain_top
    cross_pair_paint m2 -$width $source_bottom $width $source_top

    # contact columns: drains to the drain strap, sources and dummies up to the middle ring
    set drain_cut [expr {$drain_bottom + 0.125}]
    foreach column $tail_columns {
        lassign $column x role
        if {$role eq "drain"} {
            cross_pair_paint via1 [expr {$x - 0.1}] $drain_cut [expr {$x + 0.1}] [expr {$drain_cut + 0.2}]
            continue
        }
        cross_pair_paint m1 [expr {$x - 0.13}] [expr {$tail + 0.3}] [expr {$x + 0.13}] $ring_middle
        if {$role eq "source"} {
            foreach cut [list [expr {$tail + 0.115}] [expr {$tail + 0.525}]] {
                cross_pair_paint via1 [expr {$x - 0.1}] $cut [expr {$x + 0.1}] [expr {$cut + 0.2}]
            }
        }
    }

    # nbias pin from the bottom edge to the tail gate bar
    # The pad is no taller than the cut needs, to keep its space to the vss strip and the drain strap.
    set gate_middle [expr {($gate_bottom + $gate_top) / 2.0}]
    cross_pair_paint m2 -0.4 [expr {$gate_middle - 0.105}] 0.4 [expr {$gate_middle + 0.105}]
    cross_pair_paint m3 -0.5 0 0.5 [expr {$gate_middle + 0.105}]
    cross_pair_paint via1 -0.1 [expr {$gate_middle - 0.1}] 0.1 [expr {$gate_middle + 0.1}]
    cross_pair_paint via2 -0.1 [expr {$gate_middle - 0.1}] 0.1 [expr {$gate_middle + 0.1}]
    box values -0.5um 0um 0.5um 2um
    label nbias c m3
    port make 3

    # ptap rings: quad ring and tail ring share the middle side
    set quad $cross_pair_ring_quad
    set ring_tail $cross_pair_ring_tail
    cross_pair_ring_side -$quad $cross_pair_ring_top $quad $cross_pair_ring_top
    # the middle side is narrower, which keeps its pSD 0.3 from the gates of the rows on either side
    cross_pair_ring_side -$quad $cross_pair_ring_middle $quad $cross_pair_ring_middle 0.15
    cross_pair_ring_side -$quad $cross_pair_ring_middle -$quad $cross_pair_ring_top
    cross_pair_ring_side $quad $cross_pair_ring_middle $quad $cross_pair_ring_top
    cross_pair_ring_side -$ring_tail $cross_pair_ring_bottom $ring_tail $cross_pair_ring_bottom
    cross_pair_ring_side -$ring_tail $cross_pair_ring_bottom -$ring_tail $cross_pair_ring_middle
    cross_pair_ring_side $ring_tail $cross_pair_ring_bottom $ring_tail $cross_pair_ring_middle

    # vss strips, tied to the rings
    cross_pair_paint m2 -$width 0 $width 2
    cross_pair_paint m2 -$width [expr {$height - 2}] $width $height
    for {set x -15} {$x <= 15} {incr x 2} {
        cross_pair_paint via1 [expr {$x - 0.1}] [expr {$cross_pair_ring_bottom - 0.1}] [expr {$x + 0.1}] [expr {$cross_pair_ring_bottom + 0.1}]
    }
    for {set x -19} {$x <= 19} {incr x 2} {
        cross_pair_paint via1 [expr {$x - 0.1}] [expr {$cross_pair_ring_top - 0.1}] [expr {$x + 0.1}] [expr {$cross_pair_ring_top + 0.1}]
    }

    # return of the tail current
    # Metal3 islands between the tail risers join the source strap to a Metal4 plane across the frame,
    # and beyond the tail ring a band on Metal2 to Metal5 carries it out to the frame sides, where the
    # core puts its vss ports.
    set return_top $cross_pair_return_top
    set return_inner $cross_pair_return_inner
    set return_metal3 $cross_pair_return_metal3
    set risers $cross_pair_riser_tail
    cross_pair_paint m4 -$width 0 $width $return_top

    # every tail column's foot on the middle ring to the source strap, once the ring is drawn
    foreach column $tail_columns {
        set x [lindex $column 0]
        cross_pair_paint via1 [expr {$x - 0.1}] [expr {$ring_middle - 0.115}] [expr {$x + 0.1}] [expr {$ring_middle + 0.085}]
    }

    # islands between the tail risers, and the band
    foreach side {-1 1} {
        foreach left [lrange $risers 0 end-1] right [lrange $risers 1 end] {
            set x0 [expr {$side * ($left + 0.49)}]
            set x1 [expr {$side * ($right - 0.49)}]
            cross_pair_paint m3 [expr {min($x0, $x1)}] $source_bottom [expr {max($x0, $x1)}] $source_top
            foreach via {via2 via3} {
                cross_pair_paint $via [expr {min($x0, $x1) + 0.06}] [expr {$source_bottom + 0.06}] \
                    [expr {max($x0, $x1) - 0.06}] [expr {$source_top - 0.06}]
            }
        }
        set near [expr {$side * $return_inner}]
        set far [expr {$side * $width}]
        set via_near [expr {$near + $side * 0.06}]
        set via_far [expr {$far - $side * 0.06}]
        cross_pair_paint m2 [expr {min($near, $far)}] 0 [expr {max($near, $far)}] $source_top
        cross_pair_paint m3 [expr {min($near, $far)}] $return_metal3 [expr {max($near, $far)}] $source_top
        cross_pair_paint m5 [expr {min($near, $far)}] 0 [expr {max($near, $far)}] $return_top
        foreach via {via2 via3} {
            cross_pair_paint $via [expr {min($via_near, $via_far)}] [expr {$return_metal3 + 0.06}] \
                [expr {max($via_near, $via_far)}] [expr {$source_top - 0.06}]
        }
        cross_pair_paint via4 [expr {min($via_near, $via_far)}] 0.06 [expr {max($via_near, $via_far)}] [expr {$return_top - 0.06}]

        # tail ring side and middle ring to the band
        set x [expr {$side * $ring_tail}]
        cross_pair_paint via1 [expr {$x - 0.1}] [expr {$cross_pair_ring_bottom + 0.4}] [expr {$x + 0.1}] [expr {$ring_middle - 0.35}]
        set x0 [expr {$side * ($ring_tail + 0.3)}]
        set x1 [expr {$side * ($quad - 0.35)}]
        cross_pair_paint via1 [expr {min($x0, $x1)}] [expr {$ring_middle - 0.115}] [expr {max($x0, $x1)}] [expr {$ring_middle + 0.085}]
    }

    box values -${width}um 0um ${width}um 2um
    label vss c m2
    port make 4
    box values -${width}um [expr {$height - 2}]um ${width}um ${height}um
    label vss c m2
    port make 4

    # risers: drain of the top row to the gate of the bottom row, with a stack to the top band
    foreach side {-1 1} {
        foreach offset $cross_pair_riser_drain {
            set x [expr {$side * $offset}]
            cross_pair_paint m3 [expr {$x - 0.25}] [expr {$bottom + 1.35}] [expr {$x + 0.25}] [expr {$top + 1.10}]
            cross_pair_paint via2 [expr {$x - 0.1}] [expr {$top + 0.20}] [expr {$x + 0.1}] [expr {$top + 1.05}]
            cross_pair_gate_tap $x [expr {$bottom + 1.545}] 1
            cross_pair_stack $x [expr {$top + 0.625}]
        }
        foreach offset $cross_pair_riser_gate {
            set x [expr {$side * $offset}]
            cross_pair_paint m3 [expr {$x - 0.25}] [expr {$bottom - 1.10}] [expr {$x + 0.25}] [expr {$top - 1.35}]
            cross_pair_paint via2 [expr {$x - 0.1}] [expr {$bottom - 1.05}] [expr {$x + 0.1}] [expr {$bottom - 0.20}]
            cross_pair_gate_tap $x [expr {$top - 1.545}] -1
            cross_pair_stack $x [expr {$bottom - 0.625}]
        }
    }
    # tail risers: sources of both rows down to the tail drain strap
    foreach offset $cross_pair_riser_tail {
        foreach x [lsort -unique [list $offset -$offset]] {
            cross_pair_paint m3 [expr {$x - 0.25}] $drain_bottom [expr {$x + 0.25}] [expr {$top - 0.30}]
            cross_pair_paint via2 [expr {$x - 0.1}] [expr {$top - 1.05}] [expr {$x + 0.1}] [expr {$top - 0.35}]
            cross_pair_paint via2 [expr {$x - 0.1}] [expr {$bottom + 0.35}] [expr {$x + 0.1}] [expr {$bottom + 1.05}]
            cross_pair_paint via2 [expr {$x - 0.1}] $drain_cut [expr {$x + 0.1}] [expr {$drain_cut + 0.2}]
        }
    }

    # TopMetal1 bands: over the top row p on the left and n on the right, over the bottom row the reverse
    set band_reach [expr {$reach - 0.2}]
    cross_pair_paint m6 -$strip_outer $band_bottom -0.9 $band_top
    cross_pair_paint m6 0.9 $band_bottom $strip_outer $band_top
    cross_pair_paint m6 -$band_reach [expr {$bottom - 2.4}] -0.9 [expr {$bottom + 0.8}]
    cross_pair_paint m6 0.9 [expr {$bottom - 2.4}] $band_reach [expr {$bottom + 0.8}]

    # crossing of the bands on the axis
    # p runs from the top left band down to the bottom right band, n from the bottom left band up to
    # the top right band; Metal5 carries both, and n dips to Metal4 for 2.8 um where it passes under p,
    # the only place where p and n are not mirror images.
    set upper [expr {$top + 0.625}]
    set lower [expr {$bottom - 0.625}]
    set middle [expr {($top + $bottom) / 2.0}]
    cross_pair_paint m5 -2.1 [expr {$middle + 0.2}] -1.3 [expr {$upper + 0.73}]
    cross_pair_paint m5 -2.1 [expr {$middle + 0.2}] 2.1 [expr {$middle + 1.0}]
    cross_pair_paint m5 1.3 [expr {$lower - 0.73}] 2.1 [expr {$middle + 1.0}]
    cross_pair_paint via5 -2.01 [expr {$upper - 0.73}] -1.39 [expr {$upper + 0.73}]
    cross_pair_paint via5 1.39 [expr {$lower - 0.73}] 2.01 [expr {$lower + 0.73}]
    cross_pair_paint m5 -2.1 [expr {$lower - 0.73}] -1.3 [expr {$middle - 0.2}]
    cross_pair_paint m5 -2.1 [expr {$middle - 1.0}] 0.85 [expr {$middle - 0.2}]
    cross_pair_paint m4 0.35 [expr {$middle - 1.0}] 3.15 [expr {$middle - 0.2}]
    cross_pair_paint m5 2.5 [expr {$middle - 1.0}] 3.3 [expr {$upper + 0.73}]
    cross_pair_paint via4 0.45 [expr {$middle - 0.91}] 0.75 [expr {$middle - 0.29}]
    cross_pair_paint via4 2.75 [expr {$middle - 0.91}] 3.05 [expr {$middle - 0.29}]
    cross_pair_paint via5 -2.01 [expr {$lower - 0.73}] -1.39 [expr {$lower + 0.73}]
    cross_pair_paint via5 2.59 [expr {$upper - 0.73}] 3.21 [expr {$upper + 0.73}]

    # tank strips, joined to the top bands
    cross_pair_paint m7 -$strip_outer 0 -$strip_inner $height
    cross_pair_paint m7 $strip_inner 0 $strip_outer $height
    cross_pair_paint via6 -$strip_outer $band_bottom -$strip_inner $band_top
    cross_pair_paint via6 $strip_inner $band_bottom $strip_outer $band_top
    box values -${strip_outer}um 0um -${strip_inner}um ${height}um
    label p c m7
    port make 1
    box values ${strip_inner}um 0um ${strip_outer}um ${height}um
    label n c m7
    port make 2
}

cross_pair_draw
