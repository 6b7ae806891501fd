# the generators read the box in internal units, so every cell is made before the units change
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_03v3_nvt w 1.5 l 0.9 nf 1 guard 0 botc 0]
set switch [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 3 l 0.3 nf 8 guard 0]
set latch_nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 2 nf 2 guard 0 botc 0]
set latch_pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 6 l 1.5 nf 2 guard 0 topc 0]
set reset [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0]
set buffer_pmos [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0 botc 0]
set first_nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 guard 0 topc 0 botc 0]
set second_nmos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 0]

cellname create comparator_quarter_devices
load comparator_quarter_devices
select top cell
units microns

# places a generated cell by the centre of its diffusion; a cell's origin is its bounding-box
# centre, which sits off the diffusion centre when the gate has a contact at one end only
proc place {cell x y {shift 0} {orientation 0}} {
    getcell $cell $orientation child 0 0 parent $x [expr {$y + $shift}]
}

# input array
# each string is a column of unit fingers sharing diffusion, positions 1 and 2 in the upper half and
# 3 and 4 in the lower one. the two reference strings swap columns between the halves to share
# one centroid.
set pitch 2.4
set upper {D Sp Sn Sp Sn Rp Rn Sn Sp Sn Sp D}
set lower {D Sp Sn Sp Sn Rn Rp Sn Sp Sn Sp D}
for {set column 0} {$column < 12} {incr column} {
    set x [expr {($column - 5.5) * $pitch}]
    foreach y {4.975 3.785 0.595 -0.595} {
        place $unit [expr {$x + 0.155}] $y 0 90
    }
}

# latch, evaluation switches and buffers, mirrored about x = 0
foreach side {-1 1} {
    place $switch [expr {$side * 3.5}] 13.9
    place $latch_nmos [expr {$side * 3.5}] 18.4 0.155
    place $latch_pmos [expr {$side * 3.5}] 25.8 -0.18
    place $reset [expr {$side * 3.72}] 30.2 -0.18
    place $buffer_pmos [expr {$side * 7.0}] 21.8
    place $first_nmos [expr {$side * 7.0}] 19.3
    place $buffer_pmos [expr {$side * 8.3}] 21.8
    place $second_nmos [expr {$side * 8.3}] 20.05
}

flatten comparator_quarter
load comparator_quarter
select top cell
units microns

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc vertical {layer x y0 y1 {width 0.3}} {
    rect $layer [expr {$x - $width / 2}] $y0 [expr {$x + $width / 2}] $y1
}

proc horizontal {layer y x0 x1 {width 0.3}} {
    rect $layer $x0 [expr {$y - $width / 2}] $x1 [expr {$y + $width / 2}]
}

proc tap {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect m1 $x0 $y0 $x1 $y1
    rect $contact [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

# array tracks on metal2
# contact rows of the strings: leg 5.57, node 1 4.38, node 2 3.19 and 1.19, node 3 0, VSS -1.19
set leg {Sp leg_p Rp leg_p Sn leg_n Rn leg_n}
set gate {Sp INP Sn INN Rp REFN Rn REFP}
set left -14.7
set right 14.85
foreach {net y x0 x1} [list \
        VSS -1.79 $left $right \
        n_3 -0.45 -10.96 10.96 p_3 0.45 -10.96 10.96 \
        n_2 1.79 -10.96 10.96 p_2 2.59 -10.96 10.96 \
        n_1 3.93 -10.96 10.96 p_1 4.83 -10.96 10.96 \
        REFN 6.2 $left $right REFP 6.8 $left $right INP 7.4 $left $right \
        leg_p 8.0 -10.96 10.96 leg_n 8.6 -10.96 10.96 INN 9.2 $left $right \
        REFP_lower -2.39 $left -0.175 REFN_lower -2.99 2.225 $right] {
    horizontal m2 $y $x0 $x1
    set track($net) $y
}

for {set column 0} {$column < 12} {incr column} {
    set x [expr {($column - 5.5) * $pitch}]
    set lane [expr {$x + 1.025}]
    set top [lindex $upper $column]
    set bottom [lindex $lower $column]
    if {$top eq "D"} {
        # dummy column: every contact and the gate to VSS
        vertical m1 $x $track(VSS) 5.57
        vertical m1 $lane $track(VSS) 5.09 0.23
        horizontal m1 $track(VSS) $x [expr {$lane + 0.16}] 0.32
        via1 $x $track(VSS)
        via1 $lane $track(VSS)
        continue
    }
    set own [string index $top 1]
    # every leg jog runs past both leg tracks, which gives the two legs the same metal1
    vertical m1 $x 5.57 9.4
    via1 $x $track([dict get $leg $top])
    vertical m1 $x -1.19 $track(VSS)
    via1 $x $track(VSS)
    if {[string index $top 0] eq "S"} {
        vertical m1 $x 4.38 $track(${own}_1)
        via1 $x $track(${own}_1)
        vertical m1 $x 3.19 1.19
        via1 $x $track(${own}_2)
        vertical m1 $x 0 $track(${own}_3)
        via1 $x $track(${own}_3)
        vertical m1 $lane -0.71 $track([dict get $gate $top]) 0.23
        via1 $lane $track([dict get $gate $top])
    } else {
        vertical m1 $lane 3.67 $track([dict get $gate $top]) 0.23
        via1 $lane $track([dict get $gate $top])
        vertical m1 $lane 0.71 $track([dict get $gate $bottom]_lower) 0.23
        via1 $lane $track([dict get $gate $bottom]_lower)
    }
}

# second node of the reference strings, where they change columns
set middle_left [expr {-0.5 * $pitch}]
set middle_right [expr {0.5 * $pitch}]
vertical m1 $middle_left 3.19 2.19
horizontal m1 2.19 [expr {$middle_left - 0.15}] [expr {$middle_right + 0.15}]
vertical m1 $middle_right 2.19 1.19
via1 $middle_right 3.19
via2 $middle_right 3.19
via1 $middle_left 1.19
via2 $middle_left 1.19
vertical m3 $middle_right 1.04 3.34
horizontal m3 1.19 [expr {$middle_left - 0.15}] [expr {$middle_right + 0.15}]

# lower reference gates join the upper ones round the array
via2 $left $track(REFP_lower)
via2 $left $track(REFP)
vertical m3 $left $track(REFP_lower) $track(REFP)
via2 $right $track(REFN_lower)
via2 $right $track(REFN)
vertical m3 $right $track(REFN_lower) $track(REFN)

# array substrate ring
tap mvpsd mvpsc -14.95 -3.9 -14.45 10.1
tap mvpsd mvpsc 14.6 -3.9 15.1 10.1
tap mvpsd mvpsc -14.95 -3.9 15.1 -3.4
tap mvpsd mvpsc -14.95 9.6 15.1 10.1
via1 $left $track(VSS)
via1 $right $track(VSS)

# substrate tap under the switches, n-well and its tap
tap psd psc -9.5 11.15 9.5 11.65
vertical m1 -12 10.1 11.6 0.4
vertical m1 12 10.1 11.6 0.4
horizontal m1 11.4 -12.2 -9.5 0.4
horizontal m1 11.4 9.5 12.2 0.4
rect nwell -9.6 20.9 9.6 31.95
tap nsd nsc -9.3 31.25 9.3 31.75

foreach side {-1 1} {
    set own [expr {$side < 0 ? "p" : "n"}]
    set latch [expr {$side * 3.5}]

    # evaluation switch: even contacts to the leg, odd contacts to the foot
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {$latch + 0.59 * ($k - 4)}]
        if {$k % 2 == 0} {
            via1 $x 13.15
        } else {
            via1 $x 14.65
        }
    }
    horizontal m2 13.15 [expr {$latch - 2.52}] [expr {$latch + 2.52}]
    horizontal m2 14.65 [expr {$latch - 2.45}] [expr {$latch + 2.45}]
    # both risers start at the lower leg track, for equal metal3 on the two legs
    via2 $latch 13.15
    vertical m3 $latch $track(leg_p) 13.15
    via2 $latch $track(leg_$own)
    foreach dx {-2.29 2.29} {
        vertical m2 [expr {$latch + $dx}] 14.65 16.8
        via1 [expr {$latch + $dx}] 16.8
    }

    # latch node: nmos drain, pmos drain, reset drain and the first buffer's gate
    via1 $latch 18.4
    via1 $latch 25.8
    via1 $latch 30.2
    vertical m2 $latch 18.4 30.2
    horizontal m2 20.8 $latch [expr {$side * 6.65}]
    via1 [expr {$side * 6.65}] 20.8

    # gate of this side's latch pair, reached by the other side's node
    rect m1 [expr {$side * 1.4}] 20.56 [expr {$side * 5.6}] 22.6
    if {$side < 0} {
        horizontal m2 21.84 $latch 1.86
        via1 1.7 21.84
    } else {
        horizontal m2 21.32 $latch -1.86
        via1 -1.7 21.32
    }

    # supplies of the pmos
    vertical m1 [expr {$latch + $side * 1.79}] 28.2 31.5
    via1 [expr {$latch - $side * 1.79}] 28.4
    vertical m2 [expr {$latch - $side * 1.79}] 28.4 31.5
    via1 [expr {$latch - $side * 1.79}] 31.5
    vertical m1 [expr {$side * 3.94}] 30.4 31.5 0.23

    # evaluation phase to the switch gates and the reset gate
    horizontal m1 12.125 0 [expr {$latch + $side * 2.3}] 0.23
    horizontal m1 15.675 0 [expr {$latch + $side * 2.3}] 0.23
    horizontal m1 29.38 0 [expr {$side * 3.72}] 0.23

    # buffers: gates joined in poly with a contact beside the joint, drains joined in metal1
    foreach {center nmos_top} {7.0 20.43 8.3 20.38} {
        set x [expr {$side * $center}]
        set pad [expr {$x - $side * 0.35}]
        vertical poly $x $nmos_top 21.17 0.15
        rect poly $x 20.635 [expr {$pad - $side * 0.165}] 20.965
        rect pc [expr {$pad - 0.085}] 20.715 [expr {$pad + 0.085}] 20.885
        rect li [expr {$pad - 0.085}] 20.635 [expr {$pad + 0.085}] 20.965
        rect mcon [expr {$pad - 0.085}] 20.715 [expr {$pad + 0.085}] 20.885
        rect m1 [expr {$pad - 0.145}] 20.655 [expr {$pad + 0.145}] 20.945
        set drain [expr {$x + $side * 0.22}]
        set source [expr {$x - $side * 0.22}]
        vertical m1 $drain 20.2 21.4 0.23
        vertical m1 $source 22.2 31.5 0.23
        vertical m1 $source 11.4 [expr {$nmos_top - 0.3}] 0.23
    }
    horizontal m1 20.8 [expr {$side * 7.22}] [expr {$side * 7.95}] 0.29
    horizontal m1 20.8 [expr {$side * 8.52}] [expr {$side * 15.1}] 0.29
}

# evaluation phase on metal3 along the axis
foreach y {12.125 15.675 29.38} {
    via1 0 $y
    via2 0 $y
}
vertical m3 0 12.125 31.95

# ports
foreach name {INP INN REFP REFN} {
    box values -14.7 [expr {$track($name) - 0.15}] -14.2 [expr {$track($name) + 0.15}]
    label $name c m2
    port make
}
foreach {name layer x0 y0 x1 y1} {
    EVAL m3 -0.15 31.45 0.15 31.95
    ABOVE_N m1 -15.1 20.655 -14.6 20.945
    BELOW_N m1 14.6 20.655 15.1 20.945
    VDDD m1 -9.3 31.25 -8.8 31.75
    VSS m1 -14.95 0 -14.45 0.5
} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

file mkdir build/layout
save build/layout/comparator_quarter.mag
quit -noprompt
