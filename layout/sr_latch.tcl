# DIMENSIONS (um)
set column_pitch 2.0
set first_column 1.2      ;# keeps the two innermost gate tabs 0.4 apart
set half_width 9.0
set avss_low 0.6
set avss_high 1.6
set nmos_top 2.7          ;# NMOS diffusions end here, PMOS ones start at pmos_bottom
set pmos_bottom 5.4
set well_bottom 4.6
set avdd_low 7.0
set avdd_high 8.0
set well_top 8.3
set top_edge 8.6
set terminal_offset 0.255 ;# source and drain contacts from the gate centre
set tab_offset 0.8        ;# gate via column from the gate centre
set via 0.2               ;# drawn via area, Magic cuts a 0.19 square inside it
set track_width 0.3
set vertical_width 0.4

# Horizontal Metal3 tracks in the gap between the NMOS and PMOS rows
set input_track 3.4       ;# sb on the left, rb on the right
set qt_track 4.0
set qb_track 4.6

set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/sr_latch.gds"}]

# HELPERS
source [file join [file dirname [info script]] lib drawing.tcl]

proc net_label {name layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
}

# A terminal under 0.5 um has too little Metal1 for a via (M1.d, V1.c), so its
# Metal1 grows away from the gate contact and the via moves with it.

# DEVICES
# As in cdac_driver: the PMOS keeps only its lower gate contact and the NMOS its
# upper one, and each device is generated in a scratch cell of its own.
set device_list {pmos 0.6 pmos 1 nmos 0.3 nmos 0.5 nmos 0.6}
foreach {kind width} $device_list {
    set name ${kind}_[string map {. p} $width]
    load scratch_$name -silent
    set contacts [expr {$kind eq "pmos" ? "topc 0 botc 1" : "topc 1 botc 0"}]
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l 0.13 nf 1 {*}$contacts \
        viasrc 0 viadrn 0 viagate 0 doports 0
    cellname rename [lsearch -inline [cellname list allcells] sg13_lv_${kind}_*] $name

    # The generator centres the cell on its outline, not on the channel
    load $name
    box values -10um -10um 10um 10um
    select area $kind
    lassign [select bbox] left bottom right top
    set channel_offset($name) [expr {($bottom + $top) / 2.0}]
    select clear
}
load sr_latch -silent
select top cell
edit
box values 0 0 0 0

# RAILS
rect m1 -$half_width $avss_low $half_width $avss_high
rect ptap [expr {-$half_width + 0.3}] [expr {$avss_low + 0.2}] [expr {$half_width - 0.3}] [expr {$avss_high - 0.2}]
rect ptapc [expr {-$half_width + 0.5}] [expr {$avss_low + 0.3}] [expr {$half_width - 0.5}] [expr {$avss_high - 0.3}]
rect m1 -$half_width $avdd_low $half_width $avdd_high
rect nwell -$half_width $well_bottom $half_width $well_top
rect ntap [expr {-$half_width + 0.3}] [expr {$avdd_low + 0.2}] [expr {$half_width - 0.3}] [expr {$avdd_high - 0.2}]
rect ntapc [expr {-$half_width + 0.5}] [expr {$avdd_low + 0.3}] [expr {$half_width - 0.5}] [expr {$avdd_high - 0.3}]
port_label avss m1 -1.0 $avss_low 1.0 $avss_high
port_label avdd m1 -1.0 $avdd_low 1.0 $avdd_high

# COLUMNS
# Each half from the outer edge inwards: input inverter, NAND input device,
# NAND cross-coupled device, and the inverter on the NAND output (the dummy on
# qt, the output buffer on qb). Terminals are named by the side they face,
# out or in. Each row: PMOS width, NMOS width, gate net, gate track,
# PMOS out, PMOS in, NMOS out, NMOS in. Widths are the schematic's, for MI1/MI2,
# MP1/MN1, MP2/MN2 and MP6/MN6 on the left and their mirrors MI3/MI4, MP3/MN3,
# MP4/MN4 and MP5/MN5 on the right.
set left_columns {
    {0.6 0.3 s  input_track avdd sb   avss sb}
    {0.6 0.6 sb input_track qt   avdd qt   n1}
    {0.6 0.6 qb qb_track    qt   avdd n1   avss}
    {1   0.5 qt qt_track    qd   avdd qd   avss}
}
set right_columns {
    {0.6 0.3 r  input_track avdd rb   avss rb}
    {0.6 0.6 rb input_track qb   avdd qb   n2}
    {0.6 0.6 qt qt_track    qb   avdd n2   avss}
    {1   0.5 qb qb_track    q    avdd q    avss}
}

set gate_middle_low [expr {$nmos_top + 0.2}]
set gate_middle_high [expr {$pmos_bottom - 0.2}]
set track_ends [dict create]

foreach side {-1 1} columns [list $left_columns $right_columns] {
    set inward [expr {-$side}]
    set index 3
    foreach column $columns {
        lassign $column pmos_width nmos_width gate gate_track p_out p_in n_out n_in
        set x [expr {$side * ($first_column + $index * $column_pitch)}]
        incr index -1
        set pmos_y [expr {$pmos_bottom + $pmos_width / 2.0}]
        set nmos_y [expr {$nmos_top - max($nmos_width, 0.3) / 2.0}]
        foreach kind {pmos nmos} width [list $pmos_width $nmos_width] y [list $pmos_y $nmos_y] {
            set name ${kind}_[string map {. p} $width]
            getcell $name child 0 0 parent ${x}um [expr {$y - $channel_offset($name)}]um
        }

        # Gate link, tab and via stack
        set track_y [set $gate_track]
        set tab_direction [expr {$gate in {s r} ? -$inward : $inward}]
        set tab_x [expr {$x + $tab_direction * $tab_offset}]
        rect m1 [expr {$x - 0.215}] $gate_middle_low [expr {$x + 0.215}] $gate_middle_high
        rect m1 $x [expr {$track_y - 0.2}] [expr {$x + $tab_direction * 1.0}] [expr {$track_y + 0.2}]
        cut v1 $tab_x $track_y
        if {$gate in {s r}} {
            rect m2 [expr {$tab_x - 0.15}] 0 [expr {$tab_x + 0.15}] [expr {$track_y + 0.2}]
            port_label $gate m2 [expr {$tab_x - 0.15}] 0 [expr {$tab_x + 0.15}] 0.4
        } else {
            rect m2 [expr {$tab_x - 0.15}] [expr {$track_y - 0.25}] [expr {$tab_x + 0.15}] [expr {$track_y + 0.25}]
            cut v2 $tab_x $track_y
            extend_track $gate $tab_x
        }

        # Terminals
        set vertical_low 1e9
        set vertical_high -1e9
        set vertical_net ""
        foreach kind {pmos pmos nmos nmos} facing {-1 1 -1 1} net [list $p_out $p_in $n_out $n_in] {
            set terminal_x [expr {$x + $facing * $inward * $terminal_offset}]
            set y [expr {$kind eq "pmos" ? $pmos_y : $nmos_y}]
            switch -- $net {
                avdd {
                    rect m1 [expr {$terminal_x - 0.13}] $y [expr {$terminal_x + 0.13}] [expr {$avdd_low + 0.1}]
                }
                avss {
                    rect m1 [expr {$terminal_x - 0.13}] [expr {$avss_high - 0.1}] [expr {$terminal_x + 0.13}] $y
                }
                n1 - n2 {
                    # Series node: a bar to the facing terminal of the next column
                    if {$facing == 1} {
                        rect m1 $terminal_x [expr {$y - 0.15}] [expr {$terminal_x + $inward * ($column_pitch - 2 * $terminal_offset)}] [expr {$y + 0.15}]
                    }
                }
                default {
                    set width [expr {$kind eq "pmos" ? $pmos_width : $nmos_width}]
                    set via_y [terminal_via $terminal_x $y $width [expr {$kind eq "pmos" ? 1 : -1}]]
                    set vertical_low [expr {min($vertical_low, $via_y)}]
                    set vertical_high [expr {max($vertical_high, $via_y)}]
                    set vertical_net $net
                    set vertical_x $terminal_x
                }
            }
        }

        # Drain column on Metal2, down to its track or up to the top edge
        if {$vertical_net in {q qd}} {
            set vertical_high [expr {$top_edge - 0.25}]
        } else {
            set track_y [set [expr {$vertical_net eq "qt" ? "qt_track" : $vertical_net eq "qb" ? "qb_track" : "input_track"}]]
            set vertical_low [expr {min($vertical_low, $track_y)}]
            set vertical_high [expr {max($vertical_high, $track_y)}]
            cut v2 $vertical_x $track_y
            extend_track $vertical_net $vertical_x
        }
        rect m2 [expr {$vertical_x - $vertical_width / 2}] [expr {$vertical_low - 0.25}] \
            [expr {$vertical_x + $vertical_width / 2}] [expr {$vertical_high + 0.25}]
        if {$vertical_net eq "q"} {
            port_label q m2 [expr {$vertical_x - $vertical_width / 2}] [expr {$top_edge - 0.4}] \
                [expr {$vertical_x + $vertical_width / 2}] $top_edge
        }
    }
}

# TRACKS
# sb and rb share a height, one on each side. qt and qb cross the centre line
# on their own heights.
dict for {net ends} $track_ends {
    lassign $ends low high
    set y [set [expr {$net eq "qt" ? "qt_track" : $net eq "qb" ? "qb_track" : "input_track"}]]
    rect m3 [expr {$low - 0.2}] [expr {$y - $track_width / 2}] [expr {$high + 0.2}] [expr {$y + $track_width / 2}]
    if {$net in {qt qb}} {
        net_label $net m3 [expr {$low - 0.2}] [expr {$y - $track_width / 2}] [expr {$low + 0.2}] [expr {$y + $track_width / 2}]
    }
}

# OUTPUT
select top cell
puts "sr_latch: [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
