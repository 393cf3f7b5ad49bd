# DIMENSIONS (um)
set avss_low 0.6
set avss_high 1.6
set nmos_top 2.7          ;# NMOS diffusions end here, PMOS ones start at pmos_bottom
set pmos_bottom 6.4
set well_bottom 5.6
set avdd_low 8.0
set avdd_high 9.0
set well_top 9.3
set via 0.2               ;# drawn via area, Magic cuts a 0.19 square inside it
set vertical_width 0.4
set narrow_width 0.3      ;# late columns of the join gate
set track_width 0.3

# Horizontal Metal3 tracks in the gap, from the NMOS row up
set track_pitch 0.55
set first_track [expr {$nmos_top + 0.5}]
set track_order {join track track_m track_d hold_b join_b}

# Join gate and hold device of each side, mirrored about the centre line. The
# gate's NMOS and PMOS sit side by side at the array edge, so that top_x is a
# short Metal1 bar between them and late_x is drawn away from it.
set join_nmos 11.0
set join_pmos 12.45       ;# NMOS diffusion 0.31 from the well (NW.d), PMOS diffusion 0.31 inside it (NW.c)
set join_width 1.2        ;# W of all four join devices
set join_y 1.25           ;# keeps the PMOS well strip 0.34 above the array edge
set late_bridge 1.8
set hold_column 9.25
set track_port_column -1.25 ;# the NOR input MJ1, next to the centre line
set rail_end 10.25
set well_edge 14.4        ;# the join PMOS's well strip is 2.6 wide, see JOIN GATES

# Late capacitors: MIM sides from the schematic, bit 8 next to the centre line
set mim_sides {8 3.2 7 2.25 6 1.575 5 1.145}
set plate_margin 0.6      ;# MIM.c
set plate_gap 0.3
set first_plate 1.2
set cap_y 12.4
set stack_y 10.2          ;# late_x climbs to TopMetal1 here, 1.3 below the bit-6 MIM (MIM.i)
set top_edge 15.4

set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/late_join.gds"}]

# HELPERS
source [file join [file dirname [info script]] lib drawing.tcl]

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

# A terminal under 0.5 um has too little Metal1 for a via (M1.d, V1.c), so its
# Metal1 grows away from the gate contact and the via moves with it.

# DEVICES
# As in sr_latch: the PMOS keeps only its lower gate contact and the NMOS its
# upper one, and each device is generated in a scratch cell of its own. The
# join gate's PMOS lies below the gap, so its contact is on top.
set device_list {
    pmos 0.3 0.13 {}  pmos 0.6 0.13 {}  pmos 0.3 1 {}
    nmos 0.3 0.13 {}  nmos 0.6 0.13 {}  nmos 0.3 1 {}
    nmos 1.2 0.13 {}  pmos 1.2 0.13 _up
}
foreach {kind width length variant} $device_list {
    set name ${kind}_[string map {. p} $width]_[string map {. p} $length]$variant
    load scratch_$name -silent
    set contacts [expr {$kind eq "pmos" && $variant eq "" ? "topc 0 botc 1" : "topc 1 botc 0"}]
    magic::gencell sg13g2::sg13_lv_$kind $name w $width l $length nf 1 {*}$contacts \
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
load late_join -silent
select top cell
edit
box values 0 0 0 0

foreach net $track_order index {0 1 2 3 4 5} {
    set track_y($net) [expr {$first_track + $index * $track_pitch}]
}

# RAILS
rect m1 -$rail_end $avss_low $rail_end $avss_high
rect ptap [expr {-$rail_end + 0.3}] [expr {$avss_low + 0.2}] [expr {$rail_end - 0.3}] [expr {$avss_high - 0.2}]
rect ptapc [expr {-$rail_end + 0.5}] [expr {$avss_low + 0.3}] [expr {$rail_end - 0.5}] [expr {$avss_high - 0.3}]
rect m1 -$well_edge $avdd_low $well_edge $avdd_high
rect nwell -$well_edge $well_bottom $well_edge $well_top
rect ntap [expr {-$well_edge + 0.3}] [expr {$avdd_low + 0.2}] [expr {$well_edge - 0.3}] [expr {$avdd_high - 0.2}]
rect ntapc [expr {-$well_edge + 0.5}] [expr {$avdd_low + 0.3}] [expr {$well_edge - 0.5}] [expr {$avdd_high - 0.3}]
port_label avss m1 -1.0 $avss_low 1.0 $avss_high
port_label avdd m1 -1.0 $avdd_low 1.0 $avdd_high

# COLUMNS
# Each column: x, gate length, PMOS width, NMOS width, PMOS gate, NMOS gate,
# tab direction, PMOS left and right terminal, NMOS left and right terminal.
# A zero width leaves that device out. Widths are the schematic's. The shared
# control runs from track (MD1, MD2) through the NOR (MJ1, MJ2) and its
# inverter (MJB) to the NAND (MH1, MH2).
set columns {
    {-6.75 1    0.3 0.3 track   track   -1 avdd    track_m avss   track_m}
    {-3.75 1    0.3 0.3 track_m track_m -1 avdd    track_d avss   track_d}
    {-1.25 0.13 0.6 0.3 track   track    1 avdd    join_s  join   avss}
    { 0.75 0.13 0.6 0.3 track_d track_d -1 join_s  join    avss   join}
    { 2.75 0.13 0.6 0.3 join    join    -1 avdd    join_b  avss   join_b}
    { 4.75 0.13 0.3 0.6 track   track    1 hold_b  avdd    hold_b hold_s}
    { 6.75 0.13 0.3 0.6 track_d track_d -1 avdd    hold_b  hold_s avss}
}
# Per side, the hold device MH with late_x on its outer terminal
foreach side {-1 1} suffix {p n} {
    set hold_terminals [expr {$side == -1 ? "late_$suffix avdd" : "avdd late_$suffix"}]
    lappend columns [list [expr {$side * $hold_column}] 0.13 0.3 0 hold_b {} [expr {-$side}] \
        {*}$hold_terminals {} {}]
}

set track_ends [dict create]
set series_ends [dict create]

foreach column $columns {
    lassign $column x length pmos_width nmos_width pmos_gate nmos_gate tab_direction \
        p_left p_right n_left n_right
    set long [expr {$length > 0.5}]
    set terminal_offset [expr {$long ? 0.69 : 0.255}]
    set tab_reach [expr {$long ? 1.4 : 1.0}]
    set pmos_y [expr {$pmos_bottom + $pmos_width / 2.0}]
    set nmos_y [expr {$nmos_top - max($nmos_width, 0.3) / 2.0}]
    foreach kind {pmos nmos} width [list $pmos_width $nmos_width] y [list $pmos_y $nmos_y] {
        if {$width == 0} continue
        set name ${kind}_[string map {. p} $width]_[string map {. p} $length]
        getcell $name child 0 0 parent ${x}um [expr {$y - $channel_offset($name)}]um
    }

    # Gate links, tabs and via stacks
    set gates {}
    if {$pmos_gate eq $nmos_gate} {
        lappend gates $pmos_gate [expr {$nmos_top + 0.2}] [expr {$pmos_bottom - 0.2}]
    } else {
        if {$pmos_width > 0} { lappend gates $pmos_gate $track_y($pmos_gate) [expr {$pmos_bottom - 0.2}] }
        if {$nmos_width > 0} { lappend gates $nmos_gate [expr {$nmos_top + 0.2}] $track_y($nmos_gate) }
    }
    set tab_x [expr {$x + $tab_direction * ($tab_reach - 0.2)}]
    foreach {gate low high} $gates {
        set y $track_y($gate)
        rect m1 [expr {$x - 0.215}] [expr {min($low, $y - 0.2)}] [expr {$x + 0.215}] [expr {max($high, $y + 0.2)}]
        rect m1 $x [expr {$y - 0.2}] [expr {$x + $tab_direction * $tab_reach}] [expr {$y + 0.2}]
        cut v1 $tab_x $y
        rect m2 [expr {$tab_x - 0.15}] [expr {$y - 0.25}] [expr {$tab_x + 0.15}] [expr {$y + 0.25}]
        cut v2 $tab_x $y
        extend_track $gate $tab_x
    }
    if {$x == $track_port_column} {
        # The track port drops from the NOR's tab to the array edge
        rect m2 [expr {$tab_x - 0.15}] 0 [expr {$tab_x + 0.15}] $track_y(track)
        port_label track m2 [expr {$tab_x - 0.15}] 0 [expr {$tab_x + 0.15}] 0.4
    }

    # Terminals
    foreach edge {left right} facing {-1 1} {
        set column_nets($edge) {}
        foreach kind {pmos nmos} {
            set net [set [string index $kind 0]_$edge]
            set width [expr {$kind eq "pmos" ? $pmos_width : $nmos_width}]
            if {$width == 0 || $net eq ""} continue
            set terminal_x [expr {$x + $facing * $terminal_offset}]
            set y [expr {$kind eq "pmos" ? $pmos_y : $nmos_y}]
            switch -glob -- $net {
                avdd {
                    rect m1 [expr {$terminal_x - 0.13}] $y [expr {$terminal_x + 0.13}] [expr {$avdd_low + 0.1}]
                }
                avss {
                    rect m1 [expr {$terminal_x - 0.13}] [expr {$avss_high - 0.1}] [expr {$terminal_x + 0.13}] $y
                }
                *_s {
                    # Series node: a bar to the facing terminal of the next column
                    if {[dict exists $series_ends $net]} {
                        rect m1 [dict get $series_ends $net] [expr {$y - 0.15}] $terminal_x [expr {$y + 0.15}]
                    } else {
                        dict set series_ends $net $terminal_x
                    }
                }
                default {
                    set via_y [terminal_via $terminal_x $y $width [expr {$kind eq "pmos" ? 1 : -1}]]
                    lappend column_nets($edge) $net $via_y
                    set vertical_x($edge) $terminal_x
                }
            }
        }
    }

    # Drain columns on Metal2, each to its track
    foreach edge {left right} {
        if {$column_nets($edge) eq ""} continue
        set net [lindex $column_nets($edge) 0]
        set ys [lmap {name y} $column_nets($edge) {set y}]
        set vx $vertical_x($edge)
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {[string match late_* $net]} {
            # The hold device joins the late column on Metal2
            set hold_late($net) [list $vx $high]
            continue
        }
        set low [expr {min($low, $track_y($net))}]
        set high [expr {max($high, $track_y($net))}]
        cut v2 $vx $track_y($net)
        extend_track $net $vx
        rect m2 [expr {$vx - $vertical_width / 2}] [expr {$low - 0.25}] [expr {$vx + $vertical_width / 2}] [expr {$high + 0.15}]
    }
}

# JOIN GATES
# Both gate contacts face the gap. top_x joins the two inner terminals on a
# Metal1 bar kept below the contacts and drops straight to the array edge.
# late_x leaves the outer terminals on Metal2 columns that bridge above the
# gates, and the NMOS one climbs to the capacitors.
foreach side {-1 1} suffix {p n} {
    set inward [expr {-$side}]
    set nmos_x [expr {$side * $join_nmos}]
    set pmos_x [expr {$side * $join_pmos}]
    getcell nmos_1p2_0p13 child 0 0 parent ${nmos_x}um [expr {$join_y - $channel_offset(nmos_1p2_0p13)}]um
    getcell pmos_1p2_0p13_up child 0 0 parent ${pmos_x}um [expr {$join_y - $channel_offset(pmos_1p2_0p13_up)}]um
    set diffusion_low [expr {$join_y - $join_width / 2}]
    set diffusion_high [expr {$join_y + $join_width / 2}]
    # Magic reads p+ diffusion in any part of an n-well narrower than 2.28 um
    # back from GDS as the kit's pnpMPA, so the strip under this PMOS is wider.
    rect nwell [expr {$pmos_x + $inward * 0.715}] [expr {$diffusion_low - 0.31}] [expr {$side * $well_edge}] $well_bottom

    # Gates up to their tracks, tabs inwards
    foreach x [list $nmos_x $pmos_x] gate {join join_b} {
        set y $track_y($gate)
        set tab_x [expr {$x + $inward * 0.8}]
        rect m1 [expr {$x - 0.215}] [expr {$diffusion_high + 0.2}] [expr {$x + 0.215}] [expr {$y + 0.2}]
        rect m1 $x [expr {$y - 0.2}] [expr {$x + $inward * 1.0}] [expr {$y + 0.2}]
        cut v1 $tab_x $y
        rect m2 [expr {$tab_x - 0.15}] [expr {$y - 0.25}] [expr {$tab_x + 0.15}] [expr {$y + 0.25}]
        cut v2 $tab_x $y
        extend_track $gate $tab_x
    }

    # top_x
    set top_net top_$suffix
    set inner_contact [expr {$nmos_x - $inward * 0.125}]
    set outer_contact [expr {$pmos_x + $inward * 0.125}]
    set middle [expr {($nmos_x + $pmos_x) / 2}]
    rect m1 $inner_contact [expr {$diffusion_low - 0.15}] $outer_contact [expr {$diffusion_low + 0.2}]
    rect m1 [expr {$middle - 0.15}] 0 [expr {$middle + 0.15}] [expr {$diffusion_low - 0.15}]
    port_label $top_net m1 [expr {$middle - 0.15}] 0 [expr {$middle + 0.15}] 0.3

    # late_x
    set late_net late_$suffix
    set nmos_late [expr {$nmos_x + $inward * 0.255}]
    set pmos_late [expr {$pmos_x - $inward * 0.255}]
    set via_y [terminal_via $nmos_late $join_y $join_width -1]
    terminal_via $pmos_late $join_y $join_width -1
    rect m2 [expr {$nmos_late - $narrow_width / 2}] [expr {$via_y - 0.15}] [expr {$nmos_late + $narrow_width / 2}] [expr {$stack_y + 0.15}]
    rect m2 [expr {$pmos_late - $narrow_width / 2}] [expr {$via_y - 0.15}] [expr {$pmos_late + $narrow_width / 2}] [expr {$late_bridge + 0.15}]
    rect m2 $nmos_late [expr {$late_bridge - 0.15}] $pmos_late [expr {$late_bridge + 0.15}]
    lassign $hold_late($late_net) hold_x y
    rect m2 [expr {$hold_x + $inward * 0.15}] [expr {$y - 0.15}] $nmos_late [expr {$y + 0.15}]
    set late_column($late_net) $nmos_late
}

# TRACKS
dict for {net ends} $track_ends {
    lassign $ends low high
    set y $track_y($net)
    rect m3 [expr {$low - 0.2}] [expr {$y - $track_width / 2}] [expr {$high + 0.2}] [expr {$y + $track_width / 2}]
}

# LATE CAPACITORS
# Drawn by hand: the kit generator centres the MIM on the 5 nm grid, so 1.575
# and 1.145 would come out 1.58 and 1.15, and its 0.2 um contact inset leaves
# no Vmim cut in the 1.145 MIM at all. A contact of at least 1.14 um (TV1.a
# plus twice MIM.d) holds one cut, so the smallest MIM is contact throughout.
# No contact is taller than the 1.64 um strap, which would leave TopMetal1
# notches under TM1.b beside the spur.
foreach side {-1 1} suffix {p n} {
    set inner $first_plate
    set contacts {}
    foreach {bit mim} $mim_sides {
        set plate [expr {$mim + 2 * $plate_margin}]
        set outer [expr {$inner + $plate}]
        set centre [expr {($inner + $outer) / 2}]
        set mim_low [snap [expr {$cap_y - $mim / 2}]]
        set plate_low [expr {$mim_low - $plate_margin}]
        rect m5 [expr {$side * $inner}] $plate_low [expr {$side * $outer}] [expr {$plate_low + $plate}]
        rect mimcap [expr {$side * ($inner + $plate_margin)}] $mim_low \
            [expr {$side * ($outer - $plate_margin)}] [expr {$mim_low + $mim}]
        set inset [expr {max(0.2, ($mim - 1.64) / 2)}]
        if {$mim - 2 * $inset < 1.14} { set inset 0 }
        lappend contacts [list [expr {$side * ($inner + $plate_margin + $inset)}] [expr {$mim_low + $inset}] \
            [expr {$side * ($outer - $plate_margin - $inset)}] [expr {$mim_low + $mim - $inset}]]

        # Bottom plate tab up to the comparator edge
        set name "bot$suffix\[$bit\]"
        rect m5 [expr {$side * ($centre - 0.5)}] [expr {$plate_low + $plate - 0.1}] [expr {$side * ($centre + 0.5)}] $top_edge
        port_label $name m5 [expr {$side * ($centre - 0.5)}] [expr {$top_edge - 0.5}] [expr {$side * ($centre + 0.5)}] $top_edge
        set plate_inner($bit) $inner
        set plate_outer($bit) $outer
        set inner [expr {$outer + $plate_gap}]
    }

    # TOP PLATES
    # One TopMetal1 strap through the MIM contacts, a spur down to the join
    # gate's late column and an exit up to the comparator edge at the centre line.
    set late_net late_$suffix
    set stack_x $late_column($late_net)
    set strap_end [expr {$plate_outer(5) - $plate_margin + 0.25}]
    rect m6 [expr {$side * $first_plate}] [expr {$cap_y - 0.82}] [expr {$side * $strap_end}] [expr {$cap_y + 0.82}]
    rect m6 [expr {$side * $first_plate}] $cap_y [expr {$side * ($first_plate + 1.64)}] $top_edge
    port_label $late_net m6 [expr {$side * $first_plate}] [expr {$top_edge - 0.5}] [expr {$side * ($first_plate + 1.64)}] $top_edge
    # The spur covers the bit-6 MIM across its whole width (MIM.e)
    set spur_x [expr {$side * ($plate_inner(6) + $plate_outer(6)) / 2}]
    rect m6 [expr {$spur_x - 1.05}] [expr {$stack_y - 0.95}] [expr {$spur_x + 1.05}] $cap_y
    rect m2 [expr {$stack_x - 0.25}] [expr {$stack_y - 0.25}] [expr {$stack_x + 0.25}] [expr {$stack_y + 0.25}]
    foreach layer {m3 m4} { rect $layer [expr {$stack_x - 0.3}] [expr {$stack_y - 0.3}] [expr {$stack_x + 0.3}] [expr {$stack_y + 0.3}] }
    rect m5 [expr {$stack_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$stack_x + 0.5}] [expr {$stack_y + 0.5}]
    foreach layer {v2 v3 v4} { cut $layer $stack_x $stack_y }
    rect v5 [expr {$stack_x - 0.31}] [expr {$stack_y - 0.31}] [expr {$stack_x + 0.31}] [expr {$stack_y + 0.31}]
    foreach box $contacts { rect mimcc {*}$box }
}

# OUTPUT
select top cell
puts "late_join: [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
