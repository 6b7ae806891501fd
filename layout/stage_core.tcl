file mkdir build/layout
cd build/layout
# a stale copy would be loaded in place of a new cell
file delete -force stage_core.mag
drc off
load stage_core

# coordinates below are from the mdac's origin, shifted so that the core's lower-left corner is at (0, 0)
set origin_x 38.5
set origin_y 25.0

proc grid {value} {format %.3f [expr {round($value / 0.005) * 0.005}]}

proc spot {x1 y1 x2 y2} {
    global origin_x origin_y
    box values [grid [expr {min($x1, $x2) + $origin_x}]]um [grid [expr {min($y1, $y2) + $origin_y}]]um \
        [grid [expr {max($x1, $x2) + $origin_x}]]um [grid [expr {max($y1, $y2) + $origin_y}]]um
}
proc rect {layer x1 y1 x2 y2} {spot $x1 $y1 $x2 $y2; paint $layer}
proc hwire {layer y x1 x2 {width 0.4}} {rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]}
proc vwire {layer x y1 y2 {width 0.4}} {rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}

proc via {x y args} {
    foreach cut $args {
        set half [dict get {via1 0.13 via2 0.14 via3 0.16} $cut]
        spot [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        sky130::${cut}_draw
    }
}

proc place {cell name orientation x y} {
    global origin_x origin_y
    getcell $cell $orientation child 0 0 parent [grid [expr {$x + $origin_x}]]um [grid [expr {$y + $origin_y}]]um
    identify $name
}

# pins of the children in their own coordinates
set mdac_width 82.1
set mdac_height 56.6
set mdac_xp 37.38
set mdac_xn 28.5
set mdac_top {VINP 0.5 VINN 1.3 REFP 2.1 REFN 2.9 VCM 3.7 VOUTP 4.5 VOUTN 5.3}
set mdac_bottom {S 6.1 A 6.9 SELP 7.7 SELM 8.5 SEL0 9.3 SB 15.6 AB 16.4 SELPB 17.2 SELMB 18.0 SEL0B 18.8 VCMI 80.7 SE 81.5}
set ota_left {INP 50.0 INN 52.6 OUTP 44.0 OUTN 46.8 VBP 60.0}
set ota_bottom {AB 32.0 A 33.4 VBN 34.18 S 35.6 SB 36.8 SHB 37.6 VCM 38.38 SH 41.0}
set ota_height 94.0

# floorplan
# the ota's input pins sit halfway between xp and xn, so the two summing-node jogs are mirror images
set ota_x 87.5
set ota_y [expr {($mdac_xp + $mdac_xn) / 2 - ([dict get $ota_left INP] + [dict get $ota_left INN]) / 2}]
set top [expr {$ota_y + $ota_height + 2.0}]
set bottom -25.0
set west -38.5
set east [expr {$ota_x + 82.0}]

# upper comparator upright, lower one turned half a turn, so their substrate rings abut on the axis
# and the input arrays face each other
set axis 39.79
set column -19.5
place mdac_main xmdac 0 0 0
place ota_main xota 0 $ota_x $ota_y
place comparator_quarter xhi 0 $column [expr {$axis + 3.9}]
place comparator_quarter xlo 180 [expr {$column + 0.15}] [expr {$axis - 3.9}]

# summing nodes
set jog 83.0
foreach {from pin} [list $mdac_xp INN $mdac_xn INP] {
    set to [expr {$ota_y + [dict get $ota_left $pin]}]
    hwire m4 $from $mdac_width [expr {$jog + 0.3}] 0.6
    vwire m4 $jog $from $to 0.6
    hwire m4 $to [expr {$jog - 0.3}] $ota_x
}

# amplifier outputs up the channel, then back over the mdac to its output pins, with vcm between
# them because coupling from one output to the other loads each twice
set channel {VOUTP 84.2 VCM 85.1 VOUTN 86.0}
foreach {net pin} {VOUTP OUTP VOUTN OUTN} {
    set x [dict get $channel $net]
    set y [expr {$ota_y + [dict get $ota_left $pin]}]
    hwire m4 $y $x $ota_x
    via $x $y via3
    vwire m3 $x $y $top
}
foreach {net y} {VOUTP 61.0 VCM 62.0 VOUTN 63.0} {
    set pin [dict get $mdac_top $net]
    set x [dict get $channel $net]
    vwire m3 $pin $mdac_height [expr {$net eq "VCM" ? $top : $y}]
    via $pin $y via3
    hwire m4 $y $pin $x
    via $x $y via3
}

# vbp to the top edge
set vbp_x 86.8
set y [expr {$ota_y + [dict get $ota_left VBP]}]
hwire m2 $y $vbp_x $ota_x
vwire m2 $vbp_x [expr {$y - 0.2}] $top

# inputs and references, one riser each between the comparators and the mdac, a reference between
# the two inputs
set risers {VINN -3.8 REFP -2.7 VINP -1.6 REFN -0.5}
set riser_bottom [expr {$axis - 13.4}]
foreach {net x} $risers {vwire m3 $x $riser_bottom $top}
foreach {net y} {VINP 57.4 VINN 58.2 REFP 59.0 REFN 59.8} {
    set pin [dict get $mdac_top $net]
    vwire m3 $pin $mdac_height $y
    via $pin $y via2
    hwire m2 $y [dict get $risers $net] $pin 0.3
    via [dict get $risers $net] $y via2
}

# comparator tracks out to the risers, references crossed on the lower comparator
foreach {side tracks} {1 {6.2 REFN 6.8 REFP 7.4 VINP 9.2 VINN} -1 {6.2 REFP 6.8 REFN 7.4 VINP 9.2 VINN}} {
    foreach {local net} $tracks {
        set y [expr {$axis + $side * (3.9 + $local)}]
        set x [dict get $risers $net]
        hwire m2 $y [expr {$column + 14.7}] $x 0.3
        via $x $y via2
    }
}

# phases and controls, mdac pins straight down to the bottom edge, ota pins gathered by rows on metal2
set rows {VCM -20.8 S -21.6 SB -22.4 A -23.2 AB -24.0}
foreach {net x} $mdac_bottom {
    vwire m3 $x $bottom 0
    if {[dict exists $rows $net]} {
        via $x [dict get $rows $net] via2
        set row_start($net) $x
    }
}
set ota_via [expr {$ota_y - 0.54}]
foreach {net pin} $ota_bottom {
    set x [expr {$ota_x + $pin}]
    vwire m2 $x [expr {$ota_y - 0.75}] $ota_y 0.3
    via $x $ota_via via2
    if {[dict exists $rows $net]} {
        vwire m3 $x [dict get $rows $net] $ota_via 0.3
        via $x [dict get $rows $net] via2
        set row_end($net) $x
    } else {
        vwire m3 $x $bottom $ota_via 0.3
    }
}
set row_start(VCM) [dict get $channel VCM]
vwire m2 $row_start(VCM) [dict get $rows VCM] 62.0
via $row_start(VCM) 62.0 via2
vwire m3 $row_start(VCM) 61.6 62.4 0.42

# sb also runs up the west side to both evaluation pins
set sb_x -36.6
set row_start(SB) $sb_x
via $sb_x [dict get $rows SB] via2
vwire m3 $sb_x [dict get $rows SB] [expr {$axis + 36.61}]
hwire m3 [expr {$axis + 36.41}] [expr {$sb_x - 0.2}] [expr {$column + 0.15}]
vwire m3 $column [expr {$axis + 35.5}] [expr {$axis + 36.61}] 0.3
hwire m3 [expr {$axis - 36.49}] [expr {$sb_x - 0.2}] [expr {$column + 0.3}]
vwire m3 [expr {$column + 0.15}] [expr {$axis - 36.69}] [expr {$axis - 35.5}] 0.3
foreach {net y} $rows {hwire m2 $y $row_start($net) $row_end($net)}

# ground strap under the ota, drops from the mdac's ground strip, riser to the comparator rings
rect m1 -36.1 -20.0 $east $ota_y
foreach x {21.0 61.0} {
    rect m2 [expr {$x - 1.0}] -20.0 [expr {$x + 1.0}] 1.2
    foreach dx {-0.6 0 0.6} {via [expr {$x + $dx}] -19.2 via1}
}
vwire m2 -35.6 -20.0 [expr {$axis + 0.5}] 1.0
rect m1 -36.1 [expr {$axis - 0.5}] -34.2 [expr {$axis + 0.5}]
foreach y {-19.5 -18.9} {via -35.6 $y via1}
foreach dy {-0.25 0.25} {via -35.6 [expr {$axis + $dy}] via1}

# analog supply strap over the ota's rail, riser from the mdac's supply strip
rect m1 9.0 [expr {$ota_y + $ota_height}] $east $top
rect m2 9.0 55.4 11.0 $top
foreach x {9.5 10.5} {via $x [expr {$top - 1.0}] via1}

# digital supply on the west edge, tied to both n-taps
rect m2 $west [expr {$axis - 35.65}] [expr {$west + 1.0}] [expr {$axis + 35.65}]
rect m1 $west [expr {$axis + 35.15}] [expr {$column - 9.1}] [expr {$axis + 35.65}]
rect m1 $west [expr {$axis - 35.65}] [expr {$column + 0.15 - 9.1}] [expr {$axis - 35.15}]
foreach side {-1 1} {via [expr {$west + 0.5}] [expr {$axis + $side * 35.4}] via1}

# decisions out to the west edge
hwire m1 [expr {$axis + 3.9 + 20.8}] $west [expr {$column - 14.9}] 0.29
hwire m1 [expr {$axis - 3.9 - 20.8}] $west [expr {$column + 0.15 - 14.7}] 0.29

# ports in the order of the schematic
set index 0
foreach {net layer x y} [list \
    VINP m3 [dict get $risers VINP] $top  VINN m3 [dict get $risers VINN] $top \
    VOUTP m3 [dict get $channel VOUTP] $top  VOUTN m3 [dict get $channel VOUTN] $top \
    REFP m3 [dict get $risers REFP] $top  REFN m3 [dict get $risers REFN] $top \
    VCM m3 [dict get $mdac_top VCM] $top  VCMI m3 [dict get $mdac_bottom VCMI] $bottom \
    VBP m2 $vbp_x $top  VBN m3 [expr {$ota_x + [dict get $ota_bottom VBN]}] $bottom \
    S m3 [dict get $mdac_bottom S] $bottom  SB m3 [dict get $mdac_bottom SB] $bottom \
    SE m3 [dict get $mdac_bottom SE] $bottom  A m3 [dict get $mdac_bottom A] $bottom \
    AB m3 [dict get $mdac_bottom AB] $bottom  SH m3 [expr {$ota_x + [dict get $ota_bottom SH]}] $bottom \
    SHB m3 [expr {$ota_x + [dict get $ota_bottom SHB]}] $bottom \
    SELP m3 [dict get $mdac_bottom SELP] $bottom  SELPB m3 [dict get $mdac_bottom SELPB] $bottom \
    SELM m3 [dict get $mdac_bottom SELM] $bottom  SELMB m3 [dict get $mdac_bottom SELMB] $bottom \
    SEL0 m3 [dict get $mdac_bottom SEL0] $bottom  SEL0B m3 [dict get $mdac_bottom SEL0B] $bottom \
    HI_ABOVE_N m1 $west [expr {$axis + 3.9 + 20.8}]  LO_BELOW_N m1 $west [expr {$axis - 3.9 - 20.8}] \
    VDDA m1 [expr {$east - 1.0}] [expr {$top - 1.0}]  VDDD m2 $west [expr {$axis}] \
    VSS m1 [expr {$east - 1.0}] -19.2] {
    set x [expr {$x == $west ? $x + 0.1 : $x}]
    set y [expr {$y == $top ? $y - 0.1 : ($y == $bottom ? $y + 0.1 : $y)}]
    spot [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make [incr index]
}

save stage_core
quit -noprompt
