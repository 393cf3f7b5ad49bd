# DIMENSIONS (um)
set track_pitch 0.7
set track_half 0.1            ;# Metal3 tracks, minimum width
set trunk_half 0.15           ;# Metal4 trunks
set strap_half 0.1            ;# Metal2 straps, minimum width
set via_half 0.1
set first_track 0.6           ;# from a row's via level to its nearest track
set via_drop 0.35             ;# S/D via centre below the diffusion edge
set gate_rise 0.22            ;# gate contact centre above the diffusion edge
set tap_gap 0.32              ;# diffusion to tap
set unit_gap 0.4              ;# between units that share a well
set well_margin 0.31          ;# NW.c
set well_apart 1.8            ;# NW.b1, wells of different nets

# Metal4 trunks from the centre outwards, each pair mirrored, just outside the latch
# NMOS row. The capacitors lie beyond them, their plates over the outer two.
set int_trunk 7.9
set vdd_trunk 8.5
set out_trunk 9.1
set mim_side 4.6              ;# integrating capacitor, as the schematic's C1 and C2
set cap_half [expr {$mim_side / 2 + 0.6}]   ;# Metal5 plate, 0.6 enclosure
set mim_half [expr {$mim_side / 2}]
set cap_x [expr {$int_trunk + 0.5 + 0.3 + $cap_half}]

set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/comparator.gds"}]

# HELPERS
source [file join [file dirname [info script]] lib drawing.tcl]

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generated cell per device size, with the channel centre measured so that
# units can be placed by it. Source and drain vias are drawn here, below the device.
array set device_cell {}
array set device_offset {}
proc device {type w l {options {}}} {
    global device_cell device_offset
    set key "$type $w $l $options"
    if {![info exists device_cell($key)]} {
        set name [magic::gencell_makecell sg13g2::$type w $w l $l nf 1 doports 0 \
            viasrc 0 viadrn 0 botc 0 {*}$options]
        load $name
        box values -100um -100um 100um 100um
        select clear
        select area nmos,pmos,hvpmos
        set channel [select bbox]
        select clear
        set device_cell($key) $name
        set device_offset($key) [expr {([lindex $channel 1] + [lindex $channel 3]) / 2.0}]
        load comparator
    }
    return [list $device_cell($key) $device_offset($key)]
}

# A unit is one device with a tap on its source side. side = 1 puts the drain on
# the left, -1 mirrors it. Returns drain, source and tap x.
proc unit {name type w l x y side via_y} {
    global via_drop gate_rise tap_gap via_half
    lassign [device $type $w $l] cell offset
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um [expr {$y - $offset}]um
    identify $name

    set contact [expr {$l / 2 + 0.19}]
    set drain_x [expr {$x - $side * $contact}]
    set source_x [expr {$x + $side * $contact}]
    if {$type eq "sg13_hv_pmos"} {
        set gap 0.42
        lassign {hvnsd hvnsc} tap tap_contact
    } elseif {$type eq "sg13_lv_nmos"} {
        set gap $tap_gap
        lassign {psd psc} tap tap_contact
    } else {
        set gap $tap_gap
        lassign {nsd nsc} tap tap_contact
    }
    set tap_x [expr {$x + $side * ($l / 2 + 0.34 + $gap + 0.18)}]
    set tap_half [expr {max($w, 0.72) / 2}]   ;# pSD.k, 0.25 um2 of implant

    # Tap beside the source
    rect $tap [expr {$tap_x - 0.18}] [expr {$y - $tap_half}] [expr {$tap_x + 0.18}] [expr {$y + $tap_half}]
    rect $tap_contact [expr {$tap_x - 0.08}] [expr {$y - $tap_half + 0.07}] \
        [expr {$tap_x + 0.08}] [expr {$y + $tap_half - 0.07}]
    rect m1 [expr {$tap_x - 0.15}] [expr {$y - $tap_half + 0.07}] \
        [expr {$tap_x + 0.15}] [expr {$y + $tap_half - 0.07}]

    # Drain and source down to the via level, source joined to the tap there
    foreach sd [list $drain_x $source_x] {
        rect m1 [expr {$sd - 0.15}] [expr {$via_y - 0.15}] [expr {$sd + 0.15}] $y
    }
    rect m1 [expr {$source_x - $side * 0.15}] [expr {$via_y - 0.15}] [expr {$tap_x + $side * 0.15}] \
        [expr {min($y, $via_y + 0.15)}]
    rect m1 [expr {$source_x - $side * 0.15}] [expr {$via_y - 0.15}] [expr {$tap_x + $side * 0.15}] \
        [expr {$via_y + 0.15}]
    rect m1 [expr {$tap_x - 0.15}] [expr {$via_y - 0.15}] [expr {$tap_x + 0.15}] $y
    return [list $drain_x $source_x $tap_x]
}

proc via1 {x y} { global via_half; square via1 $x $y $via_half }

# Metal2 strap from a via level to a track, with its Via2
proc strap {x from_y track_y end_y} {
    global strap_half via_half
    set low [expr {min($from_y, $end_y) - 0.15}]
    set high [expr {max($from_y, $end_y) + 0.15}]
    rect m2 [expr {$x - $strap_half}] $low [expr {$x + $strap_half}] $high
    square via2 $x $track_y $via_half
}

proc track {x1 x2 y} {
    global track_half
    rect m3 [expr {$x1 - 0.2}] [expr {$y - $track_half}] [expr {$x2 + 0.2}] [expr {$y + $track_half}]
}

proc trunk {x y1 y2} {
    global trunk_half
    rect m4 [expr {$x - $trunk_half}] [expr {min($y1, $y2) - $trunk_half}] \
        [expr {$x + $trunk_half}] [expr {max($y1, $y2) + $trunk_half}]
}

proc via3 {x y} { global via_half; square via3 $x $y $via_half }

load comparator -silent
edit

# ROW GEOMETRY
# Rows from the bottom: reset NMOS, latch NMOS, latch PMOS, input PMOS, tail keeper,
# tail switch with the clock buffer.
# Each channel between rows lists its tracks from the bottom up. The two nets of
# a pair run side by side between tracks of one supply, so both see the same
# neighbours; a track written a/b is cut at the centre line.
set rows {
    reset  0.3  0.13
    nlatch 2.0  0.7
    platch 0.75 0.5
    input  1.1  0.6
    keeper 0.3  30
    tail   1.0  0.8
}
set channels {
    {outn/outp ip/in avss}
    {clk_int avss outp outn avss}
    {avss outp outn avdd ip in avdd}
    {avdd outp outn avdd ip in avdd tail}
    {avdd inp inn avdd tail}
    {avss avdd clkb clk_int}
    {clk_int/clk clkb}
}
set y 0.0
set channel 0
foreach {row w l} $rows {
    set nets [lindex $channels $channel]
    foreach net $nets {
        set track_y($channel,[llength [array names track_y "$channel,*"]]) $y
        set y [expr {$y + $track_pitch}]
    }
    set via_y($row) [expr {$y - $track_pitch + $first_track}]
    set row_y($row) [expr {$via_y($row) + $w / 2 + $via_drop}]
    set gate_y($row) [expr {$row_y($row) + $w / 2 + $gate_rise}]
    set y [expr {$gate_y($row) + $first_track}]
    set pitch($row) [expr {$l + 1.76}]
    set below($row) $channel
    incr channel
    set above($row) $channel
}
foreach net [lindex $channels end] {
    set track_y($channel,[llength [array names track_y "$channel,*"]]) $y
    set y [expr {$y + $track_pitch}]
}
# The latch PMOS sit in wells of their own, a well apart
set pitch(platch) [expr {0.5 + 1.36 + 2 * $well_margin + $well_apart}]

# Track of a net in a channel: the nearest to the row that reaches it
proc track_of {net channel from} {
    global channels
    set nets [lindex $channels $channel]
    set found {}
    for {set i 0} {$i < [llength $nets]} {incr i} {
        if {$net in [split [lindex $nets $i] /]} { lappend found $i }
    }
    if {$found eq ""} { error "no track of $net in channel $channel" }
    return "$channel,[expr {$from eq "above" ? [lindex $found end] : [lindex $found 0]}]"
}

# ROWS OF UNITS
# ABBA with a dummy at each end. By default left-half units have the drain
# outwards and right-half units mirror them, so the taps face the centre line.
proc row_units {row type w l names {sides {1 1 1 -1 -1 -1}}} {
    global pitch row_y via_y
    set result {}
    foreach name $names position {-2.5 -1.5 -0.5 0.5 1.5 2.5} side $sides {
        set x [expr {$position * $pitch($row)}]
        lassign [unit $name $type $w $l $x $row_y($row) $side $via_y($row)] drain source tap
        lappend result $name [list $x $drain $source $tap $side]
    }
    return $result
}

# Dummy whose every terminal is one net: metal over the whole unit
proc tied_dummy {row w l spec} {
    global row_y via_y gate_y
    lassign $spec x drain source tap side
    set y $row_y($row)
    rect m1 [expr {$drain - $side * 0.15}] [expr {$via_y($row) - 0.15}] \
        [expr {$tap + $side * 0.15}] [expr {$y + $w / 2 + 0.33}]
    # The gate's Metal2 landing has no strap here, so it is grown to M2.d
    rect m2 [expr {$x - 0.25}] [expr {$gate_y($row) - 0.2}] [expr {$x + 0.25}] [expr {$gate_y($row) + 0.2}]
}

# Reset NMOS: M7 (ip) and M8 (in) outside, M9 (outn) and M10 (outp) inside
set reset_names {DR1 M7 M9 M10 M8 DR2}
array set reset [row_units reset sg13_lv_nmos 0.3 0.13 $reset_names]
# Latch NMOS: M5 drives outn, M6 outp
array set nlatch [row_units nlatch sg13_lv_nmos 2.0 0.7 {DN1 M5a M6a M6b M5b DN2}]
# Latch PMOS: M3 from ip to outn, M4 from in to outp. M3 turns its drain inwards,
# so that its ip tap faces the dummy and not M4's outp drain, which would couple
# ip to outp with no mirror.
array set platch [row_units platch sg13_lv_pmos 0.75 0.5 {DP1 M3a M4a M4b M3b DP2} {-1 -1 1 -1 1 1}]
# Input pair: M1 drains ip, M2 drains in
array set input [row_units input sg13_lv_pmos 1.1 0.6 {DI1 M1a M2a M2b M1b DI2}]

foreach name {DR1 DR2} { tied_dummy reset 0.3 0.13 $reset($name) }
foreach name {DN1 DN2} { tied_dummy nlatch 2.0 0.7 $nlatch($name) }
foreach name {DP1 DP2} { tied_dummy platch 0.75 0.5 $platch($name) }
# The input-row dummies share the tail well, so their gates stay on tail: an avdd
# gate would leave a real device in the netlist for LVS.
foreach name {DI1 DI2} { tied_dummy input 1.1 0.6 $input($name) }

# Keeper row: MK across the whole cell, drain on the left. Its gate via covers 3% of
# the gate at the source end, so the tail riser crosses bare Metal1. MK has no tap:
# its well joins the tail row's, whose ties lie within 20 um of every part of it (LU.a).
lassign [device sg13_hv_pmos 0.3 30 {viagate -3}] cell offset
box values 0 0 0 0
getcell $cell child 0 0 parent 0um [expr {$row_y(keeper) - $offset}]um
identify MK
set mk_drain [expr {-15 - 0.19}]
set mk_source [expr {15 + 0.19}]
set mk_gate 14.38             ;# centre of the gate via
foreach sd [list $mk_drain $mk_source] {
    rect m1 [expr {$sd - 0.15}] [expr {$via_y(keeper) - 0.15}] [expr {$sd + 0.15}] $row_y(keeper)
}

# Tail row: MT's drain on the centre line. The clock buffer is placed to its right at
# the row's pitch for l = 0.5, PMOS in MT's well clear of the thick oxide, then NMOS.
set y $row_y(tail)
lassign [unit MT sg13_hv_pmos 1.0 0.8 -0.59 $y -1 $via_y(tail)] mt_drain mt_source mt_tap
set buffer_nets {
    MB1P sg13_lv_pmos 1.7  clkb    avdd clk
    MB2P sg13_lv_pmos 3.96 clk_int avdd clkb
    MB1N sg13_lv_nmos 6.63 clkb    avss clk
    MB2N sg13_lv_nmos 8.89 clk_int avss clkb
}
foreach {name type x drain_net source_net gate_net} $buffer_nets {
    set buffer($name) [unit $name $type 0.3 0.5 $x $y 1 $via_y(tail)]
}
set clkb_trunk 5.8            ;# between the PMOS well and MB1N

# WELLS
proc well {x1 y1 x2 y2} { rect nwell $x1 $y1 $x2 $y2 }
proc unit_span {spec l margin} {
    lassign $spec x drain source tap side
    set a [expr {$x - $side * ($l / 2 + 0.34 + $margin)}]
    set b [expr {$tap + $side * (0.18 + $margin)}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}
foreach name {DP1 M3a M4a M4b M3b DP2} {
    lassign [unit_span $platch($name) 0.5 $well_margin] x1 x2
    well $x1 [expr {$row_y(platch) - 0.375 - $well_margin}] $x2 [expr {$row_y(platch) + 0.375 + $well_margin}]
}
lassign [unit_span $input(DI1) 0.6 $well_margin] x1
lassign [unit_span $input(DI2) 0.6 $well_margin] x2 x3
well [expr {min($x1, $x2)}] [expr {$row_y(input) - 0.55 - $well_margin}] [expr {max($x1, $x3)}] [expr {$row_y(input) + 0.55 + $well_margin}]
well [expr {$mt_tap - 0.18 - 0.62}] [expr {$row_y(tail) - 0.5 - 0.62}] \
    [expr {[lindex $buffer(MB2P) 2] + 0.18 + $well_margin}] [expr {$row_y(tail) + 0.5 + 0.62}]
well [expr {$mt_tap - 0.18 - 0.62}] $row_y(keeper) \
    [expr {[lindex $buffer(MB2P) 2] + 0.18 + $well_margin}] $row_y(tail)

# SOURCE, DRAIN AND GATE STRAPS
# Every strap is listed with its net and track, so that tracks and trunks can be
# drawn from the list.
set connections {}
# A strap of one net of a pair runs on to the farther of the pair's two tracks, so
# that mirrored devices carry straps of equal length past the same tracks.
set mirror {ip in in ip outp outn outn outp inp inn inn inp}
proc reach {net channel from} {
    global mirror track_y
    set key [track_of $net $channel $from]
    set end $track_y($key)
    if {[dict exists $mirror $net]} {
        set other $track_y([track_of [dict get $mirror $net] $channel $from])
        set end [expr {$from eq "above" ? min($end, $other) : max($end, $other)}]
    }
    return [list $key $end]
}
proc connect {net x row} {
    global connections track_y via_y below
    lassign [reach $net $below($row) above] key end
    via1 $x $via_y($row)
    strap $x $via_y($row) $track_y($key) $end
    lappend connections $net $x $key
}
proc gate {net x from_y row} {
    global connections track_y above
    lassign [reach $net $above($row) below] key end
    strap $x $from_y $track_y($key) $end
    lappend connections $net $x $key
}
proc gates {net row spec} {
    global gate_y
    gate $net [lindex $spec 0] $gate_y($row) $row
}

foreach {name drain_net} {M7 ip M9 outn M10 outp M8 in} {
    connect $drain_net [lindex $reset($name) 1] reset
    connect avss [lindex $reset($name) 2] reset
    gates clk_int reset $reset($name)
}
foreach {name drain_net gate_net} {M5a outn outp M5b outn outp M6a outp outn M6b outp outn} {
    connect $drain_net [lindex $nlatch($name) 1] nlatch
    connect avss [lindex $nlatch($name) 2] nlatch
    gates $gate_net nlatch $nlatch($name)
}
foreach {name drain_net source_net gate_net} {M3a outn ip outp M3b outn ip outp M4a outp in outn M4b outp in outn} {
    connect $drain_net [lindex $platch($name) 1] platch
    connect $source_net [lindex $platch($name) 2] platch
    gates $gate_net platch $platch($name)
}
foreach {name drain_net gate_net} {M1a ip inp M1b ip inp M2a in inn M2b in inn} {
    connect $drain_net [lindex $input($name) 1] input
    connect tail [lindex $input($name) 2] input
    gates $gate_net input $input($name)
}
foreach {row names net} {reset {DR1 DR2} avss nlatch {DN1 DN2} avss platch {DP1 DP2} avdd input {DI1 DI2} tail} {
    foreach name $names {
        upvar 0 $row units
        connect $net [lindex $units($name) 2] $row
    }
}
connect tail $mk_drain keeper
connect avdd $mk_source keeper
gate avss $mk_gate $gate_y(keeper) keeper
connect avdd $mt_source tail
gate clk_int -0.59 [expr {$row_y(tail) + 0.5 + $gate_rise}] tail
foreach {name type x drain_net source_net gate_net} $buffer_nets {
    lassign $buffer($name) drain source
    connect $drain_net $drain tail
    connect $source_net $source tail
    gate $gate_net $x [expr {$row_y(tail) + 0.15 + $gate_rise}] tail
}

# TAIL ON THE CENTRE LINE
# A Metal2 trunk from the merged centre tap of the input row up to MT's drain, with
# MK's drain joined on the tail track under the keeper
set input_tap_x 0.0
via1 $input_tap_x $via_y(input)
via1 $mt_drain $via_y(tail)
rect m2 -0.1 [expr {$via_y(input) - 0.15}] 0.1 [expr {$via_y(tail) + 0.15}]
set tail_track [track_of tail $below(keeper) above]
square via2 0.0 $track_y($tail_track) $via_half
lappend connections tail 0.0 $tail_track

# TRACKS AND TRUNKS
# Supply tracks span both trunks. Both tracks of a pair span the same width about
# the centre line, so that each crosses the same straps and trunks as its mirror.
set ground_x [expr {$cap_x + $cap_half + 0.5}]
set trunks [list clk_int {0.0} clkb $clkb_trunk outn [expr {-$out_trunk}] outp $out_trunk \
    avdd [list [expr {-$vdd_trunk}] $vdd_trunk] ip [expr {-$int_trunk}] in $int_trunk \
    avss [list [expr {-$ground_x}] $ground_x]]

foreach {net x key} $connections { lappend points($net|$key) $x }
foreach key [array names track_y] {
    lassign [split $key ,] channel index
    foreach net [split [lindex $channels $channel $index] /] {
        if {[dict exists $trunks $net]} {
            foreach x [dict get $trunks $net] {
                lappend points($net|$key) $x
                via3 $x $track_y($key)
                lappend trunk_reach($x) $track_y($key)
            }
        }
    }
}
foreach name [array names points] {
    lassign [split $name |] net key
    set low [tcl::mathfunc::min {*}$points($name)]
    set high [tcl::mathfunc::max {*}$points($name)]
    lassign [split $key ,] channel index
    if {[dict exists $mirror $net] && ![string match */* [lindex $channels $channel $index]]} {
        foreach other [array names points "[dict get $mirror $net]|$channel,*"] {
            lappend points($name) {*}$points($other)
        }
        set high [tcl::mathfunc::max {*}[lmap x $points($name) {expr {abs($x)}}]]
        set low [expr {-$high}]
    }
    track $low $high $track_y($key)
    set track_span($name) [list $low $high]
}

# INTEGRATING CAPACITORS
# Mirrored about the centre line. Each top plate leaves on TopMetal1 over the
# whole MIM to a Metal5 island on its node's trunk; each bottom plate reaches the
# avss trunk through a Metal5 tab, with the Via4 more than 0.81 from the MIM (MIM.i).
set cap_y [expr {($row_y(platch) + $row_y(input)) / 2}]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $mim_side l $mim_side doports 0]
load comparator
foreach side {-1 1} name {C1 C2} {
    set x [expr {$side * $cap_x}]
    box values 0 0 0 0
    getcell $cap_cell child 0 0 parent ${x}um ${cap_y}um
    identify $name
    set island [expr {$side * $int_trunk}]
    rect m6 [expr {$x + $side * ($mim_half + 0.15)}] [expr {$cap_y - $mim_half - 0.15}] \
        [expr {$island - $side * 0.82}] [expr {$cap_y + $mim_half + 0.15}]
    square v5 $island $cap_y 0.31
    square m5 $island $cap_y 0.5
    square via4 $island $cap_y 0.1
    lappend trunk_reach($island) $cap_y
    set tab [expr {$side * $ground_x}]
    rect m5 [expr {$x + $side * ($cap_half - 0.01)}] [expr {$cap_y - 0.5}] \
        [expr {$tab + $side * 0.5}] [expr {$cap_y + 0.5}]
    square via4 $tab $cap_y 0.1
    lappend trunk_reach($tab) $cap_y
}

foreach x [array names trunk_reach] {
    trunk $x [tcl::mathfunc::min {*}$trunk_reach($x)] [tcl::mathfunc::max {*}$trunk_reach($x)]
}

# PORTS
proc trunk_label {name x} {
    global trunk_reach
    set y [tcl::mathfunc::min {*}$trunk_reach($x)]
    port_label $name m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}
proc track_label {name key end} {
    global track_span track_y
    lassign $track_span($name|$key) low high
    set x [expr {$end eq "low" ? $low - 0.2 : $high - 0.1}]
    set y $track_y($key)
    port_label $name m3 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}
track_label inp [track_of inp $above(input) below] low
track_label inn [track_of inn $above(input) below] high
track_label clk [track_of clk $above(tail) below] high
trunk_label outp $out_trunk
trunk_label outn -$out_trunk
trunk_label avdd -$vdd_trunk
trunk_label avss -$ground_x
trunk_label ip -$int_trunk
trunk_label in $int_trunk
port_label tail m2 -0.1 [expr {$via_y(input) + 0.5}] 0.1 [expr {$via_y(input) + 0.8}]

# OUTPUT
select top cell
puts "comparator: [box width] x [box height] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
