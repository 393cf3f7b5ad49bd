# DIMENSIONS (um)
set box_length 6.1        ;# isolbox l and w of the schematic, outer edge of the n-well ring
set box_width 4.6
set ring 1.05             ;# n-well ring of the kit's isolbox PCell
set channel 0.25
set finger 1.6            ;# one main finger, half of w = 3.2
set neck 0.96             ;# dummy width, 0.3 of the main width
set in_diff 0.34          ;# end diffusion: contact, 0.07 enclosure, 0.11 to the gate
set out_diff 0.41         ;# inner diffusion: 0.11 to the main gate, contact, 0.07 enclosure, 0.07 to the dummy gate beside the neck
set nrow_x 1.85
set nrow_y 1.50
set prow_y 6.80

set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/sample_tg.gds"}]
set folder [file normalize [file dirname $output]]
file mkdir $folder

# HELPERS
source [file join [file dirname [info script]] lib drawing.tcl]

proc net_label {name layer x1 y1 x2 y2 {port 0}} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    label $name c $layer
    if {$port} { port make }
}

# Via1 with its Metal1 and Metal2 pads, long in x or y
proc via1 {x y {long y}} {
    set a [expr {$long eq "y" ? 0.105 : 0.145}]
    set b [expr {$long eq "y" ? 0.145 : 0.105}]
    rect m1 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect m2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2, long in x or y, or square where the Metal2 pad stands alone (M2.d)
proc via2 {x y {long y}} {
    set a [expr {$long eq "y" ? 0.105 : $long eq "x" ? 0.145 : 0.19}]
    set b [expr {$long eq "y" ? 0.145 : $long eq "x" ? 0.105 : 0.19}]
    rect m2 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect m3 [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc poly_contact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# One kit transistor from the generator, placed with its origin at x y
proc device {name type w l x y {gate top}} {
    set top [expr {$gate eq "top"}]
    magic::gencell sg13g2::$type $name w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}] \
        viasrc 0 viadrn 0 viagate 0 doports 0
    cellname rename [lsearch -inline [cellname list allcells] ${type}_*] tg_$name
    lappend ::placed tg_$name $x $y
}

# MAIN ROW
# in | main | out | dummy | out | main | in. The dummy gate crosses a neck of
# the out diffusion at the bottom of the row, so its channel is 0.96 wide and
# both its sides are the main fingers' own out diffusions. Above the neck the
# two out diffusions stand 0.07 clear of the dummy's poly.
proc main_row {x y kind} {
    global channel finger neck in_diff out_diff
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set g1 [expr {$x + $in_diff}]
    set dummy [expr {$g1 + $channel + $out_diff}]
    set g2 [expr {$dummy + $channel + $out_diff}]
    set end [expr {$g2 + $channel + $in_diff}]
    set top [expr {$y + $finger}]

    rect $diff $x $y [expr {$dummy - 0.07}] $top
    rect $diff [expr {$dummy + $channel + 0.07}] $y $end $top
    rect $diff [expr {$dummy - 0.07}] $y [expr {$dummy + $channel + 0.07}] [expr {$y + $neck}]

    # Gates: both main fingers join in a poly bar below the row, contacted under the dummy
    set bar_low [expr {$y - 0.76}]
    set bar_high [expr {$y - 0.46}]
    foreach gate [list $g1 $g2] {
        rect poly $gate $bar_low [expr {$gate + $channel}] [expr {$top + 0.18}]
    }
    rect poly $g1 $bar_low [expr {$g2 + $channel}] $bar_high
    rect poly $dummy [expr {$y - 0.18}] [expr {$dummy + $channel}] [expr {$top + 0.2}]
    set middle [expr {$dummy + $channel / 2}]
    poly_contact $middle [expr {$y - 0.61}]
    poly_contact $middle [expr {$top + 0.35}]

    # Diffusion contacts: in at both ends, out on the two inner diffusions
    foreach left [list [expr {$x + 0.07}] [expr {$g2 + $channel + 0.11}]] {
        rect $contact $left [expr {$y + 0.07}] [expr {$left + 0.16}] [expr {$top - 0.07}]
        rect m1 $left [expr {$y - 0.28}] [expr {$left + 0.16}] [expr {$top - 0.02}]
    }
    rect m1 [expr {$x + 0.07}] [expr {$y - 0.28}] [expr {$g2 + $channel + 0.27}] [expr {$y - 0.12}]
    foreach left [list [expr {$g1 + $channel + 0.11}] [expr {$dummy + $channel + 0.14}]] {
        rect $contact $left [expr {$y + 0.20}] [expr {$left + 0.16}] [expr {$top - 0.07}]
        rect m1 $left [expr {$y + 0.15}] [expr {$left + 0.16}] [expr {$top - 0.02}]
    }
    rect m1 [expr {$g1 + $channel + 0.11}] [expr {$top - 0.18}] [expr {$dummy + $channel + 0.30}] [expr {$top - 0.02}]
}

# LAYOUT
# The generator also places each new cell in the edit cell, so the cells are
# made in a scratch cell and placed once from the list.
load tg_scratch -silent
box values 0 0 0 0
set placed {}
device body_n sg13_lv_nmos 0.3 0.13 5.70 -1.2     ;# MBN
device body_t sg13_lv_nmos 0.3 0.13 4.50 -1.2     ;# MBT
device body_p sg13_lv_pmos 0.5 0.13 4.95 6.565 bottom  ;# MBP, gate faces the track_b bar
device inverter_n sg13_lv_nmos 0.5 0.13 2.00 -1.2  ;# MI1
device inverter_p sg13_lv_pmos 1.0 0.13 -0.30 -2.3 ;# MI2
load sample_tg -silent
select top cell
edit
foreach {cell x y} $placed {
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# ISOLATION BOX
# nBuLay under the whole box, an n-well ring of the PCell's 1.05 um, and the
# ring's tie on its left side only, so that gate poly can cross the other sides.
set hole_left $ring
set hole_right [expr {$box_length - $ring}]
set hole_bottom $ring
set hole_top [expr {$box_width - $ring}]
rect dnwell 0.40 0.40 [expr {$box_length - 0.40}] [expr {$box_width - 0.40}]
rect nwell 0 0 $box_length $hole_bottom
rect nwell 0 $hole_top $box_length $box_width
rect nwell 0 0 $hole_left $box_width
rect nwell $hole_right 0 $box_length $box_width
rect pwell $hole_left $hole_bottom $hole_right $hole_top
rect ntap 0.24 0.24 0.81 [expr {$box_width - 0.24}]
rect ntapc 0.445 0.50 0.605 [expr {$box_width - 0.50}]
rect m1 0.40 0.45 0.65 [expr {$box_width - 0.45}]

# Body tie inside the box, on the side away from in, 0.39 from the ring (nmosi.c)
rect ptap 4.36 1.60 4.66 3.00
rect ptapc 4.43 1.70 4.59 2.90
rect m1 4.40 1.65 4.62 2.95

main_row $nrow_x $nrow_y n

# PMOS WELL
# Tied to in, 1.5 um above the box because Magic puts nBuLay under every
# tapped n-well (NBL.b). MBP sits beside the row, the tap at the far end.
rect nwell 1.00 6.10 5.70 9.10
rect ntap 1.29 6.85 1.59 8.35
rect ntapc 1.36 6.95 1.52 8.25
rect m1 1.33 6.90 1.55 8.30
main_row $nrow_x $prow_y p
rect m1 1.33 8.30 2.08 8.46

# SUBSTRATE TIE AND MI2 WELL
rect ptap 1.40 -2.40 6.10 -2.10
rect ptapc 1.50 -2.33 6.00 -2.17
rect m1 1.40 -2.40 6.10 -2.10
rect nwell -1.015 -3.80 0.415 -1.585
rect ntap -0.75 -3.55 0.05 -3.25
rect ntapc -0.68 -3.48 -0.02 -3.32
rect m1 -0.73 -3.53 0.03 -3.27

# WIRING
# in: left edge to the NMOS row on Metal2, up to the PMOS row on Metal3, and
# down to MBT on Metal3 from the far end of the NMOS row
set in_x [expr {$nrow_x + 0.15}]
set far_in_x [expr {$nrow_x + 2 * $in_diff + 3 * $channel + 2 * $out_diff - 0.15}]
set upper 7.60
via1 $in_x 2.30
rect m2 -1.30 2.20 [expr {$in_x + 0.145}] 2.40
via2 $in_x 2.30
via1 $in_x $upper
via2 $in_x $upper square
rect m3 [expr {$in_x - 0.105}] 2.155 [expr {$in_x + 0.105}] [expr {$upper + 0.145}]
via1 $far_in_x 1.30 x
via2 $far_in_x 1.30 square
rect m3 [expr {$far_in_x - 0.105}] -1.40 [expr {$far_in_x + 0.105}] 1.405
via2 $far_in_x -1.295 x
rect m2 [expr {$far_in_x - 0.105}] -1.46 4.39 -1.13
via1 4.245 -1.295 x
rect m1 4.09 -1.50 4.40 -1.19
rect m1 4.00 6.52 4.825 6.68
net_label in m2 -1.30 2.20 -1.10 2.40 1

# out: inner diffusions of both rows on Metal3, then right edge on Metal2
set out_x [expr {$nrow_x + $in_diff + 2 * $channel + $out_diff + 0.22}]
foreach y [list 2.30 $upper] {
    via1 $out_x $y
    via2 $out_x $y square
}
rect m3 [expr {$out_x - 0.105}] 2.155 [expr {$out_x + 0.105}] [expr {$upper + 0.145}]
via2 $out_x 4.90 x
rect m2 $out_x 4.80 $box_length 5.00
net_label out m2 [expr {$box_length - 0.2}] 4.80 $box_length 5.00 1

# track_b: inverter output, MBN gate, up a Metal3 trunk to the strap between
# the NMOS dummy gate and the PMOS main gates, and along to MBP
set gate_x [expr {$nrow_x + $in_diff + $channel + $out_diff + $channel / 2}]
set pmos_bar [expr {$prow_y - 0.61}]
via1 -0.045 -2.20
via2 -0.045 -2.20 square
rect m3 -0.145 -2.39 0.055 4.445
via2 -0.045 -0.45 x
via2 -0.045 4.30 x
rect m2 -0.045 4.20 $gate_x 4.40
via1 $gate_x 4.30 x
rect m1 [expr {$gate_x - 0.08}] 3.37 [expr {$gate_x + 0.08}] [expr {$pmos_bar + 0.08}]
rect m1 $gate_x [expr {$pmos_bar - 0.08}] 5.08 [expr {$pmos_bar + 0.08}]
via1 1.745 -1.30
rect m2 1.64 -1.445 1.85 -0.35
rect m2 -0.045 -0.55 5.805 -0.35
rect m2 5.595 -1.075 5.805 -0.35
via1 5.70 -0.925 x
rect m1 5.54 -1.03 5.86 -0.74
net_label track_b m1 [expr {$gate_x - 0.08}] 4.60 [expr {$gate_x + 0.08}] 4.80

# track: inverter gates, MBT gate and the NMOS main gates on Metal1, the PMOS
# dummy gate over a Metal3 trunk at the left
set top_track [expr {$prow_y + $finger + 0.85}]
rect m1 -1.30 -0.905 4.63 -0.745
rect m1 -0.38 -1.755 -0.22 -0.745
rect m1 [expr {$gate_x - 0.08}] -0.905 [expr {$gate_x + 0.08}] [expr {$nrow_y - 0.53}]
via1 -1.00 -0.825
rect m2 -1.105 -1.20 -0.895 -0.50
via2 -1.00 -0.825
rect m3 -1.10 -0.97 -0.90 [expr {$top_track + 0.145}]
via2 -1.00 $top_track x
rect m2 -1.00 [expr {$top_track - 0.10}] $gate_x [expr {$top_track + 0.10}]
via1 $gate_x $top_track
rect m1 [expr {$gate_x - 0.13}] [expr {$prow_y + $finger + 0.27}] [expr {$gate_x + 0.13}] [expr {$top_track + 0.145}]
net_label track m1 -1.30 -0.905 -1.10 -0.745 1

# body: tie, MBT and MBN on Metal1, up a Metal3 trunk to MBP
set body_top [expr {$prow_y - 0.14}]
rect m1 4.625 -1.375 5.575 -1.215
via1 5.205 -1.295 x
via2 5.205 -1.295
rect m2 5.10 -1.85 5.31 -1.15
rect m3 5.105 -1.485 5.305 [expr {$body_top + 0.19}]
via1 4.51 2.75
rect m2 4.405 2.65 5.305 2.85
via2 5.205 2.75 x
via1 5.205 $body_top
via2 5.205 $body_top square
net_label body m1 4.40 2.00 4.62 2.20

# avdd: ring tie and MI2 over Metal2
via1 0.525 0.60
rect m2 -1.30 0.50 0.67 0.70
rect m2 -0.655 -2.245 -0.455 0.70
via1 -0.555 -2.10
rect m1 -0.685 -3.27 -0.425 -1.965
net_label avdd m2 -1.30 0.50 -1.10 0.70 1

# avss: MI1 and MBN down to the substrate tie
rect m1 2.125 -2.10 2.385 -1.115
rect m1 5.825 -2.10 6.085 -1.215
net_label avss m1 5.80 -2.40 6.10 -2.10 1

# ISOLBOX RECOGNITION
# Magic has no type for the kit's diode recognition layer (99/31) or its text
# layer (63/0), which KLayout needs to find the isolbox. Both go into a small
# GDS cell read back with gds readonly, so that Magic writes it unchanged.
proc gds_record {type data} {
    return [binary format Su [expr {4 + [string length $data]}]][binary format H4 $type]$data
}

proc gds_text {string} {
    if {[string length $string] % 2} { append string "\0" }
    return $string
}

proc gds_box {layer x1 y1 x2 y2} {
    set points {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        append points [binary format I [expr {round($x * 1000)}]][binary format I [expr {round($y * 1000)}]]
    }
    lassign $layer number datatype
    return "[gds_record 0800 {}][gds_record 0D02 [binary format S $number]][gds_record 0E02 [binary format S $datatype]][gds_record 1003 $points][gds_record 1100 {}]"
}

set mark_file [file join $folder sample_tg_isolbox_mark.gds]
set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
set data [gds_record 0002 [binary format S 600]][gds_record 0102 $stamp][gds_record 0206 [gds_text marks]]
append data [gds_record 0305 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
append data [gds_record 0502 $stamp][gds_record 0606 [gds_text sample_tg_isolbox_mark]]
foreach {x1 y1 x2 y2} [list 0 0 $box_length $hole_bottom  0 $hole_top $box_length $box_width \
                           0 $hole_bottom $hole_left $hole_top  $hole_right $hole_bottom $box_length $hole_top] {
    append data [gds_box {99 31} $x1 $y1 $x2 $y2]
}
set anchor [binary format II [expr {round($box_length * 500)}] [expr {round($ring * 500)}]]
append data [gds_record 0C00 {}][gds_record 0D02 [binary format S 63]][gds_record 1602 [binary format S 0]]
append data [gds_record 1003 $anchor][gds_record 1906 [gds_text isolbox]][gds_record 1100 {}]
append data [gds_record 0700 {}][gds_record 0400 {}]
set channel_out [open $mark_file wb]
puts -nonewline $channel_out $data
close $channel_out

gds readonly true
gds read $mark_file
load sample_tg
select top cell
edit
getcell sample_tg_isolbox_mark child 0 0 parent 0 0

# OUTPUT
select top cell
puts "sample_tg: [box width] x [box height] (internal units)"
gds write $output

quit -noprompt
