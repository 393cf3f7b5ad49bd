# DIMENSIONS (um)
set pitch 5.1             ;# unit pitch of the array, one driver under each bottom-plate channel
set first_column 2.55     ;# channel between the centre dummy column and the first unit column
set half_width [expr {$first_column + 8 * $pitch + $pitch / 2}]
set avss_low 0.6
set avss_high 2.6
set nmos_top 4.2          ;# NMOS diffusions end here, so every gate link is the same length
set pmos_bottom 5.8
set well_bottom 5.0       ;# 0.8 round the PMOS, 0.8 clear of the NMOS diffusion
set vref_low 10.4
set vref_high 12.4        ;# 2 um of Metal1, sized under RAILS
set well_top 12.7
set top_edge 13.2
set drain_offset 0.27     ;# output via column, towards the centre line
set input_offset 0.8      ;# input via column, away from the centre line
set output_width 0.4
set input_width 0.3
set via 0.2               ;# drawn via1 area, Magic cuts a 0.19 square inside it

# Widths from xschem/cdac_driver.sch, bit 0 first
set pmos_widths {0.3 0.3 0.3 0.3 0.3 0.5 1 2 4}
set nmos_widths {0.15 0.15 0.15 0.15 0.15 0.15 0.25 0.5 1}

set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/cdac_driver.gds"}]

# HELPERS
source [file join [file dirname [info script]] lib drawing.tcl]

proc via1 {x y} {
    global via
    rect v1 [expr {$x - $via / 2}] [expr {$y - $via / 2}] [expr {$x + $via / 2}] [expr {$y + $via / 2}]
}

# Diffusions under 0.3 um are drawn as dogbones by the generator, whose
# contacts sit 0.03 farther out.
proc contact_offset {width} {
    return [expr {$width < 0.3 ? 0.285 : 0.255}]
}

# A drain under 0.5 um has too little Metal1 for a via (M1.d, V1.c), so its
# Metal1 grows away from the gate contact and the via moves with it.
proc drain_via {x y width outward} {
    if {$width < 0.5} {
        rect m1 [expr {$x - 0.15}] [expr {$y - $outward * 0.1}] [expr {$x + 0.15}] [expr {$y + $outward * 0.35}]
        set y [expr {$y + $outward * 0.1}]
    }
    via1 $x $y
}

proc diffusion_height {width} {
    return [expr {max($width, 0.3) * 1.0}]
}

# DEVICES
# The PMOS keeps only its lower gate contact and the NMOS its upper one, so the
# sources run straight out to the rails and the gates meet in the gap. Each
# device is generated in a scratch cell of its own, because gencell in batch
# places an instance of its second and later cells in whatever cell is loaded.
foreach kind {pmos nmos} widths [list $pmos_widths $nmos_widths] {
    foreach width [lsort -unique -real $widths] {
        set name ${kind}_[string map {. p} $width]
        if {$name in [cellname list allcells]} continue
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
}
load cdac_driver -silent
select top cell
edit
box values 0 0 0 0

# RAILS
# The bit-8 pull-up moves 256C (4.2 pF) to 0.8 V with a tau of 5 to 14 ns,
# under 1 mA for each side at its peak. The rail is fed at the centre line,
# where bit 8 sits, and 2 um of Metal1 gives at most 3 ohm to either end,
# 0.3% of that driver's 1.3 kohm.
rect m1 -$half_width $avss_low $half_width $avss_high
rect ptap [expr {-$half_width + 0.3}] [expr {$avss_low + 0.4}] [expr {$half_width - 0.3}] [expr {$avss_high - 0.4}]
rect ptapc [expr {-$half_width + 0.5}] [expr {$avss_low + 0.6}] [expr {$half_width - 0.5}] [expr {$avss_high - 0.6}]
rect m1 -$half_width $vref_low $half_width $vref_high
rect nwell -$half_width $well_bottom $half_width $well_top
rect ntap [expr {-$half_width + 0.3}] [expr {$vref_low + 0.3}] [expr {$half_width - 0.3}] [expr {$vref_high - 0.3}]
rect ntapc [expr {-$half_width + 0.5}] [expr {$vref_low + 0.5}] [expr {$half_width - 0.5}] [expr {$vref_high - 0.5}]
port_label avss m1 -1.0 $avss_low 1.0 $avss_high
port_label vref m1 -1.0 $vref_low 1.0 $vref_high

# DRIVERS
# Bit 8 sits next to the centre line and bit 0 at the outer end. The N side is
# drawn at +x and the P side as its mirror image.
set gate_middle [expr {($nmos_top + $pmos_bottom) / 2}]
foreach side {-1 1} prefix {p n} {
    for {set bit 8} {$bit >= 0} {incr bit -1} {
        set x [expr {$side * ($first_column + (8 - $bit) * $pitch)}]
        set pmos_width [lindex $pmos_widths $bit]
        set nmos_width [lindex $nmos_widths $bit]
        set pmos_y [expr {$pmos_bottom + [diffusion_height $pmos_width] / 2.0}]
        set nmos_y [expr {$nmos_top - [diffusion_height $nmos_width] / 2.0}]
        foreach kind {pmos nmos} width [list $pmos_width $nmos_width] y [list $pmos_y $nmos_y] {
            set name ${kind}_[string map {. p} $width]
            getcell $name child 0 0 parent ${x}um [expr {$y - $channel_offset($name)}]um
        }

        # Sources out to the rails
        set source_x [expr {$x + $side * 0.27}]
        rect m1 [expr {$source_x - 0.13}] $pmos_y [expr {$source_x + 0.13}] [expr {$vref_low + 0.1}]
        rect m1 [expr {$source_x - 0.13}] [expr {$avss_high - 0.1}] [expr {$source_x + 0.13}] $nmos_y

        # Gate link and input tab
        set input_x [expr {$x + $side * $input_offset}]
        rect m1 [expr {$x - 0.215}] [expr {$nmos_top + 0.2}] [expr {$x + 0.215}] [expr {$pmos_bottom - 0.2}]
        rect m1 $x [expr {$gate_middle - 0.2}] [expr {$x + $side * 1.0}] [expr {$gate_middle + 0.2}]
        via1 $input_x $gate_middle
        rect m2 [expr {$input_x - $input_width / 2}] 0 [expr {$input_x + $input_width / 2}] [expr {$gate_middle + 0.2}]
        port_label "d$prefix\[$bit\]" m2 [expr {$input_x - $input_width / 2}] 0 [expr {$input_x + $input_width / 2}] 0.4

        # Output from both drains up past the vref rail
        set output_x [expr {$x - $side * $drain_offset}]
        drain_via [expr {$x - $side * [contact_offset $pmos_width]}] $pmos_y $pmos_width 1
        drain_via [expr {$x - $side * [contact_offset $nmos_width]}] $nmos_y $nmos_width -1
        rect m2 [expr {$output_x - $output_width / 2}] [expr {$nmos_y - 0.25}] \
            [expr {$output_x + $output_width / 2}] $top_edge
        port_label "bot$prefix\[$bit\]" m2 [expr {$output_x - $output_width / 2}] [expr {$top_edge - 0.4}] \
            [expr {$output_x + $output_width / 2}] $top_edge
    }
}

# OUTPUT
select top cell
puts "cdac_driver: [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
