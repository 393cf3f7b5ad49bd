# DIMENSIONS (um)
set pitch 5.1             ;# 4.4 Metal5 plate + 0.7, so a Via4 beside the plate stays 0.81 from the MIM (MIM.i)
set row_pitch 4.64        ;# no Via4 between rows, so plates 0.24 apart (M5.e); less strap over open substrate
set centroid_gap 3.5      ;# extra width of the channel at each side's centroid, seven tracks at 0.55
set plate_half 2.2        ;# Metal5 plate, MIM 3.2 with 0.6 enclosure
set strap 1.64            ;# TopMetal1 minimum width
set inner_strap 3.46      ;# covers the MIM, so no strap edge lies over it; 1.64 to the next strap (TM1.b)
set edge_half 0.84        ;# strap half-width on the sides that face dummies, just the MIM contact
set join_half 0.95        ;# top-row strap, as tall as the TopVia2 of the exit
set contact_cover 60      ;# MIM contact 1.68 um
set half_pad 0.82         ;# TopMetal1 over a ring dummy's 1.14 um MIM contact, minimum width
set tie 3.0               ;# TopVia1 of each ring dummy, outwards from its centre, 1.12 clear of its MIM contact
set tie_band 3.8          ;# outer edge of the avss Metal5 band round the ring, from the ring units' centres
set track 0.3
set column_track_width 0.4  ;# in the channel's middle, under the Via4s of the units on both sides
set track_pitch 0.55
set via 0.2
set via_offset 2.51       ;# Via4 centre from the unit centre, 0.81 clear of the MIM edge at 1.6
set tab_low -2.0          ;# tabs sit low in the row so that no track reaches under the row-31 strap
set tab_high -1.7
set dummy_column 7        ;# terminating unit's place, now a dummy
set dummy_row 16
set dummy_clear 3.04      ;# top_p strap 1.64 from the dummy unit's own 2.8 um contact metal (TM1.b)
set dummy_via 2.5         ;# TopVia1 1.17 from the MIM contact
set bus_pitch 0.8
set bus_width 0.4
set rows 32
set columns 16

# Column bits from the side's outer edge inwards. The two mixed columns at the
# centroid carry 32C down to 1C in bands of rows, and the dummy in the place of the
# terminating unit (T), whose plate keeps the T track to avss.
set column_bits {8 7 8 6 8 7 8 mixed mixed 8 7 8 6 8 7 8}
set centroid_tracks {T 1 0 2 3 4 5}   ;# outer to inner; T, 2C, 1C first so that row 15 and 16 tabs never cross

# The edge columns 0 and 15 see dummies on one side and read light. In these
# rows they take the bit of the track across their inner channel, and columns
# 1 and 14 give back as many units to the track beyond theirs, so the light
# units are shared by bits 8 and 7 roughly as their weights.
set borrow_columns {0 1 14 15}
set borrow_rows {1 4 7 10 12 14 17 19 21 24 27 30}

set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/cdac.gds"}]

# HELPERS
source [file join [file dirname [info script]] lib drawing.tcl]

proc column_u {column} {
    global pitch centroid_gap columns
    set u [expr {($columns - $column) * $pitch}]
    if {$column <= 7} { set u [expr {$u + $centroid_gap}] }
    return $u
}

proc row_y {row} {
    global row_pitch
    return [expr {$row * $row_pitch}]
}

proc mixed_bit {column row} {
    if {$row == 15} { return [expr {$column == 7 ? 1 : 0}] }
    if {$row == 16} { return [expr {$column == 7 ? "T" : 1}] }
    if {$row == 14 || $row == 17} { return 2 }
    if {$row >= 12 && $row <= 19} { return 3 }
    if {$row >= 8 && $row <= 23} { return 4 }
    return 5
}

proc direction {column} {
    return [expr {$column < 8 ? 1 : -1}]
}

# Column whose track a unit uses: its own, or the next one inwards of the side's centroid
proc track_column {column row} {
    global borrow_columns borrow_rows
    if {$column in $borrow_columns && $row in $borrow_rows} {
        return [expr {$column + [direction $column]}]
    }
    return $column
}

proc unit_bit {column row} {
    global column_bits
    set bit [lindex $column_bits [track_column $column $row]]
    if {$bit eq "mixed"} { set bit [mixed_bit $column $row] }
    return $bit
}

# UNIT CELL
load cdac -silent
magic::gencell sg13g2::cap_cmim unit w 3.2 l 3.2 ccov $contact_cover doports 0
cellname rename [lsearch -inline [cellname list allcells] cap_cmim_*] cdac_unit

# Ring dummies keep the unit's MIM and plate but take a minimum MIM contact at
# the edge away from the array, so their avss TopMetal1 sits farther from the
# active straps.
load cdac_dummy -silent
rect m5 -$plate_half -$plate_half $plate_half $plate_half
rect mimcap -1.6 -1.6 1.6 1.6
rect m6 0.26 -$half_pad 1.9 $half_pad
rect mimcc 0.26 -0.57 1.4 0.57
load cdac
edit
box values 0 0 0 0

set ring_u [expr {[column_u 0] + $pitch}]
set centroid_u [expr {([column_u 7] + [column_u 8]) / 2.0}]
set top_row_y [row_y [expr {$rows - 1}]]
set ring_top_y [row_y $rows]
set ring_bottom_y [row_y -1]

# PLACEMENT
# Active units and the centre column as the kit cell, the ring as its dummy
# turned so that its contact faces outwards.
set ring_positions [list 0]
foreach side {-1 1} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend ring_positions [expr {$side * [column_u $column]}]
        for {set row 0} {$row < $rows} {incr row} {
            getcell cdac_unit child 0 0 parent [expr {$side * [column_u $column]}]um [row_y $row]um
        }
    }
    lappend ring_positions [expr {$side * $ring_u}]
}
set ring_positions [lsort -real $ring_positions]
foreach x $ring_positions {
    foreach y [list $ring_bottom_y $ring_top_y] turn {90 270} {
        if {$x == 0} {
            getcell cdac_unit child 0 0 parent ${x}um ${y}um
        } else {
            getcell cdac_dummy $turn child 0 0 parent ${x}um ${y}um
        }
    }
}
for {set row 0} {$row < $rows} {incr row} {
    foreach x [list [expr {-$ring_u}] $ring_u] turn {180 0} {
        getcell cdac_dummy $turn child 0 0 parent ${x}um [row_y $row]um
    }
    getcell cdac_unit child 0 0 parent 0um [row_y $row]um
}

# DUMMY WIRING
# Dummy plates merge on Metal5 along the ring and the centre column, and a
# Metal5 band round the ring carries avss. Each ring dummy ties its top plate
# to the band through a short TopMetal1 tab pointing away from the array, so
# no avss TopMetal1 runs along the active straps. Centre units join on a
# TopMetal2 strap that ends on the centre dummies of the ring.
set half_strap [expr {$strap / 2}]
set band_low [expr {$ring_bottom_y - $tie_band}]
set band_high [expr {$ring_top_y + $tie_band}]
set band_u [expr {$ring_u + $tie_band}]
foreach y [list $ring_bottom_y $ring_top_y] outward {-1 1} {
    foreach left [lrange $ring_positions 0 end-1] right [lrange $ring_positions 1 end] {
        rect m5 $left [expr {$y - $plate_half}] $right [expr {$y + $plate_half}]
    }
    rect m5 [expr {-$band_u}] [expr {$y + $outward * $plate_half}] $band_u [expr {$y + $outward * $tie_band}]
    foreach x $ring_positions {
        rect m6 [expr {$x - $half_strap}] [expr {$y + $outward * 0.26}] [expr {$x + $half_strap}] [expr {$y + $outward * ($tie + 0.63)}]
        rect v5 [expr {$x - 0.31}] [expr {$y + $outward * $tie - 0.31}] [expr {$x + 0.31}] [expr {$y + $outward * $tie + 0.31}]
    }
}
foreach x [list [expr {-$ring_u}] 0 $ring_u] {
    rect m5 [expr {$x - $plate_half}] $ring_bottom_y [expr {$x + $plate_half}] $ring_top_y
}
foreach outward {-1 1} {
    rect m5 [expr {$outward * ($ring_u + $plate_half)}] $band_low [expr {$outward * $band_u}] $band_high
}
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    foreach outward {-1 1} {
        set x [expr {$outward * $ring_u}]
        rect m6 [expr {$x + $outward * 0.26}] [expr {$y - $half_strap}] [expr {$x + $outward * ($tie + 0.63)}] [expr {$y + $half_strap}]
        rect v5 [expr {$x + $outward * $tie - 0.31}] [expr {$y - 0.31}] [expr {$x + $outward * $tie + 0.31}] [expr {$y + 0.31}]
    }
}
for {set row -1} {$row <= $rows} {incr row} {
    rect v6 -0.95 [expr {[row_y $row] - 0.95}] 0.95 [expr {[row_y $row] + 0.95}]
}
rect m7 -1.0 [expr {$ring_bottom_y - 1.0}] 1.0 [expr {$ring_top_y + 1.0}]
port_label avss m5 [expr {-$band_u}] [expr {$band_low}] [expr {-$band_u + 1.0}] [expr {$band_low + 1.0}]

# SUBSTRATE TIE
# A ptap at each outer corner of the band, stacked up to the band's Metal5,
# so the substrate under the array is avss.
foreach x [list [expr {-$ring_u - $tie}] [expr {$ring_u + $tie}]] {
    foreach y [list [expr {$ring_bottom_y - $tie}] [expr {$ring_top_y + $tie}]] {
        rect ptap [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
        rect ptapc [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        foreach metal {m1 m2 m3 m4} cut {v1 v2 v3 v4} {
            rect $metal [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
            rect $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

# TOP PLATES
# One TopMetal1 strap per column, joined on the top row, leaving on TopMetal2
# over the ring at the side's centroid. The dummy centre column keeps the two
# sides' straps apart. Straps cover the whole MIM towards their neighbours,
# because Magic passes a strap edge's fringe through the MIM to the substrate,
# and stay at the MIM contact on the sides that face dummies.
foreach side {-1 1} name {top_p top_n} {
    for {set column 0} {$column < $columns} {incr column} {
        set u [column_u $column]
        set outer [expr {$column == 0 ? $edge_half : $inner_strap / 2}]
        set inner [expr {$column == $columns - 1 ? $edge_half : $inner_strap / 2}]
        set low [expr {[row_y 0] - $edge_half}]
        set high [expr {$top_row_y + $edge_half}]
        if {$column == $dummy_column} {
            # The strap parts round the dummy's own pad, and its lower part reaches
            # the top row through the next column's strap.
            set cut [expr {[row_y $dummy_row]}]
            rect m6 [expr {$side * ($u + $outer)}] $low [expr {$side * ($u - $inner)}] [expr {$cut - $dummy_clear}]
            rect m6 [expr {$side * ($u + $outer)}] [expr {$cut + $dummy_clear}] [expr {$side * ($u - $inner)}] $high
            set next [column_u [expr {$column - 1}]]
            rect m6 [expr {$side * ($u + $outer)}] [expr {[row_y 0] - $half_pad}] \
                [expr {$side * ($next - $inner_strap / 2)}] [expr {[row_y 0] + $half_pad}]
        } else {
            rect m6 [expr {$side * ($u + $outer)}] $low [expr {$side * ($u - $inner)}] $high
        }
    }
    rect m6 [expr {$side * [column_u 0]}] [expr {$top_row_y - $join_half}] \
        [expr {$side * [column_u [expr {$columns - 1}]]}] [expr {$top_row_y + $join_half}]
    set x [expr {$side * $centroid_u}]
    set exit_y [expr {$band_high + 2.0}]
    rect v6 [expr {$x - 0.95}] [expr {$top_row_y - 0.95}] [expr {$x + 0.95}] [expr {$top_row_y + 0.95}]
    rect m7 [expr {$x - 1.0}] [expr {$top_row_y - 1.0}] [expr {$x + 1.0}] $exit_y
    port_label $name m7 [expr {$x - 1.0}] [expr {$exit_y - 2.0}] [expr {$x + 1.0}] $exit_y
}

# DUMMY IN THE TERMINATING UNIT'S PLACE
# The top plates' own parasitic stands in for the terminating unit, so its unit
# keeps its place in the centroid as a dummy: the plate already reaches avss on
# the T track, and the MIM ties to it through a TopMetal1 pad and a TopVia1 on
# a Metal5 landing in the centroid channel.
foreach side {-1 1} {
    set u [column_u $dummy_column]
    set y [row_y $dummy_row]
    set via_u [expr {$u - $dummy_via}]
    rect m6 [expr {$side * ($via_u - 0.75)}] [expr {$y - $half_pad}] [expr {$side * ($u + 0.84)}] [expr {$y + $half_pad}]
    rect v5 [expr {$side * ($via_u - 0.31)}] [expr {$y - 0.31}] [expr {$side * ($via_u + 0.31)}] [expr {$y + 0.31}]
    rect m5 [expr {$side * ($via_u - 0.5)}] [expr {$y - 0.5}] [expr {$side * ($u - $plate_half + 0.1)}] [expr {$y + 0.5}]
}

# BOTTOM PLATES
# Each unit reaches its bit's Metal4 track in the channel beside it through a
# Metal5 tab and a Via4. Tracks run down to one Metal3 bus per bit below the ring.
proc bus_y {bit} {
    global ring_bottom_y plate_half bus_pitch
    return [expr {$ring_bottom_y - $plate_half - 1.0 - (8 - $bit) * $bus_pitch}]
}

proc tab {side from_u to_u y} {
    global tab_low tab_high
    rect m5 [expr {$side * $from_u}] [expr {$y + $tab_low}] [expr {$side * $to_u}] [expr {$y + $tab_high}]
}

proc via4 {side u y} {
    global via tab_low tab_high
    set middle [expr {$y + ($tab_low + $tab_high) / 2}]
    rect v4 [expr {$side * ($u - $via / 2)}] [expr {$middle - $via / 2}] \
        [expr {$side * ($u + $via / 2)}] [expr {$middle + $via / 2}]
}

foreach side {-1 1} prefix {botp botn} {
    array unset tracks
    array unset track_top
    array unset column_track
    array unset track_width

    # Single-bit columns: track outwards left of the centroid, inwards right of it
    for {set column 0} {$column < $columns} {incr column} {
        set bit [lindex $column_bits $column]
        if {$bit eq "mixed"} continue
        set u [expr {[column_u $column] + [direction $column] * $pitch / 2}]
        lappend tracks($bit) $u
        set track_top($u) [expr {$top_row_y + $tab_high}]
        set track_width($u) $column_track_width
        set column_track($column) $u
    }

    # Each unit tabs across to the track it uses, in either channel beside it
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $column_bits $column] eq "mixed"} continue
        for {set row 0} {$row < $rows} {incr row} {
            set y [row_y $row]
            set u $column_track([track_column $column $row])
            set toward [expr {$u > [column_u $column] ? 1 : -1}]
            set via_u [expr {[column_u $column] + $toward * $via_offset}]
            tab $side [expr {[column_u $column] + $toward * 2.0}] [expr {$via_u + $toward * 0.15}] $y
            via4 $side $via_u $y
        }
    }

    # Mixed columns: one bar across the channel where both units share a bit
    set outer_edge [expr {[column_u 7] - 2.0}]
    set inner_edge [expr {[column_u 8] + 2.0}]
    foreach name $centroid_tracks index {0 1 2 3 4 5 6} {
        set track_u($name) [expr {$centroid_u + (3 - $index) * $track_pitch}]
        set track_top($track_u($name)) -1e9
        set track_width($track_u($name)) $track
        if {$name ne "T"} { lappend tracks($name) $track_u($name) }
    }
    for {set row 0} {$row < $rows} {incr row} {
        set y [row_y $row]
        set outer_bit [unit_bit 7 $row]
        set inner_bit [unit_bit 8 $row]
        if {$outer_bit eq $inner_bit} {
            tab $side $inner_edge $outer_edge $y
        } else {
            tab $side $outer_edge [expr {$track_u($outer_bit) - 0.15}] $y
            tab $side $inner_edge [expr {$track_u($inner_bit) + 0.15}] $y
        }
        foreach bit [lsort -unique [list $outer_bit $inner_bit]] {
            via4 $side $track_u($bit) $y
            set track_top($track_u($bit)) [expr {max($track_top($track_u($bit)), $y + $tab_high)}]
        }
    }

    # Terminating unit's track ends on the bottom ring's Metal5, which is avss
    set u $track_u(T)
    rect m4 [expr {$side * ($u - $track / 2)}] [expr {$ring_bottom_y - 0.15}] \
        [expr {$side * ($u + $track / 2)}] $track_top($u)
    rect v4 [expr {$side * ($u - $via / 2)}] [expr {$ring_bottom_y - $via / 2}] \
        [expr {$side * ($u + $via / 2)}] [expr {$ring_bottom_y + $via / 2}]

    # Tracks and buses
    for {set bit 0} {$bit <= 8} {incr bit} {
        set y [bus_y $bit]
        foreach u $tracks($bit) {
            rect m4 [expr {$side * ($u - $track_width($u) / 2)}] [expr {$y - $bus_width / 2}] \
                [expr {$side * ($u + $track_width($u) / 2)}] $track_top($u)
            rect v3 [expr {$side * ($u - $via / 2)}] [expr {$y - $via / 2}] \
                [expr {$side * ($u + $via / 2)}] [expr {$y + $via / 2}]
        }
        set low [expr {[tcl::mathfunc::min {*}$tracks($bit)] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$tracks($bit)] + 1.0}]
        rect m3 [expr {$side * $low}] [expr {$y - $bus_width / 2}] [expr {$side * $high}] [expr {$y + $bus_width / 2}]
        port_label "$prefix\[$bit\]" m3 [expr {$side * ($high - $bus_width)}] [expr {$y - $bus_width / 2}] \
            [expr {$side * $high}] [expr {$y + $bus_width / 2}]
    }
}

# OUTPUT
select top cell
puts "cdac: [box width] x [box height] (internal units)"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
