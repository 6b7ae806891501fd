file mkdir build/layout
cd build/layout
# a stale copy would be loaded in place of a new cell
file delete -force mdac_main.mag
drc off
load mdac_main

# device cells, drawn before the units change because the generators read the box in lambda
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 4 l 0.15 nf 1 topc 1 botc 0 guard 1 gtc 0 gbc 0 viagr 100]
set pfet [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 0.35 nf 2 topc 0 botc 1 guard 1 gtc 0 gbc 0 viagl 100]

# sampling gates, two 3 um nmos fingers and three 4 um pmos fingers. the two nmos gates are
# contacted at opposite ends, because l = 0.15 leaves no room for two poly pads side by side
set nfet_sampling [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 3 l 0.15 nf 2 topc 1 botc 0 guard 1 gtc 0 gbc 0 viagr 100]
set pfet_sampling [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
    w 4 l 0.35 nf 3 topc 0 botc 1 guard 1 gtc 0 gbc 0 viagl 100]
set reset [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5 ccov +50]
units microns

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y} {
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# vias with the metal around them
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square metal3 $x $y 0.165
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square metal4 $x $y 0.165
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square metal5 $x $y 0.8
    square via4 $x $y 0.59
}

# gate line end on a vertical metal3 bus
proc gate_to_bus {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    via1 $x $y
    via2 $x $y
}

# buses remember their lowest and highest tap
proc tap {bus y} {
    global low high
    if {![info exists low($bus)] || $y < $low($bus)} {set low($bus) $y}
    if {![info exists high($bus)] || $y > $high($bus)} {set high($bus) $y}
}

set height 56.6
set yc 28.3

# bus columns
set inputs {VINP VINN REFP REFN VCM VOUTP VOUTN}
set column 0.5
foreach bus [concat $inputs {S A SELP SELM SEL0}] {
    set busx($bus) $column
    set column [expr {$column + 0.8}]
}
set xn 10.9
set xp [expr {$xn + 2.6}]
set column 15.6
foreach bus {SB AB SELPB SELMB SEL0B bfn bsp bsn bfp} {
    set busx($bus) $column
    set column [expr {$column + 0.8}]
}

# switch bank, one transmission gate a row
set rows {
    xdzpn  xdzpp  VCM   VCM   SEL0 SEL0B bsp
    xdmp   xdpp   REFN  REFP  SELM SELPB bsp
    xsspn  xsspp  VINP  VINP  S    SB    bsp
    xsfpn  xsfpp  VINP  VINP  S    SB    bfp
    xfbpn  xfbpp  VOUTP VOUTP A    AB    bfp
    xfbnn  xfbnp  VOUTN VOUTN A    AB    bfn
    xsfnn  xsfnp  VINN  VINN  S    SB    bfn
    xssnn  xssnp  VINN  VINN  S    SB    bsn
    xdpn   xdmn   REFN  REFP  SELP SELMB bsn
    xdznn  xdznp  VCM   VCM   SEL0 SEL0B bsn
}
set row_pitch 5.33

# strips of the input and of the plate, relative to each device's centre. the sampling devices
# are shifted so that their rings stay on the tap columns, and the shorter nmos is lowered so that
# its ring overlaps the one below, because rings 0.245 um apart would break the tap spacing
set plain [dict create ncell $nfet pcell $pfet dxn 0 dyn 0 dxp 0 \
    nin {-0.22} nplate {0.22} ngate_end 0.145 pin {-0.64 0.64} pplate {0} pgate_end 0.475]
set sampling [dict create ncell $nfet_sampling pcell $pfet_sampling dxn -0.26 dyn -0.345 dxp 0.32 \
    nin {-0.48 0.48} nplate {0} ngate_end 0.385 pin {-0.96 0.32} pplate {-0.32 0.96} pgate_end 0.795]

# input line from a bus to the strips of one device
proc input_line {bus xrow strips y} {
    global busx
    rect metal2 [expr {$busx($bus) - 0.2}] [expr {$y - 0.16}] [expr {$xrow + [lindex $strips end] + 0.13}] [expr {$y + 0.16}]
    foreach dx $strips {via1 [expr {$xrow + $dx}] $y}
    via2 $busx($bus) $y
    tap $bus $y
}

set y [expr {$yc + 4.5 * $row_pitch}]
foreach {nname pname nin pin ngate pgate plate} $rows {
    set kind [expr {$ngate eq "S" ? $sampling : $plain}]
    set xnrow [expr {$xn + [dict get $kind dxn]}]
    set xprow [expr {$xp + [dict get $kind dxp]}]
    set ynrow [expr {$y + [dict get $kind dyn]}]
    place [dict get $kind ncell] $nname $xnrow $ynrow
    place [dict get $kind pcell] $pname $xprow $y

    input_line $nin $xnrow [dict get $kind nin] [expr {$y + 0.8}]
    input_line $pin $xprow [dict get $kind pin] [expr {$y + 1.4}]

    set yplate [expr {$y - 1.2}]
    set strips [dict get $kind nplate]
    rect metal2 [expr {$xnrow + [lindex $strips 0] - 0.13}] [expr {$yplate - 0.16}] [expr {$busx($plate) + 0.2}] [expr {$yplate + 0.16}]
    foreach dx $strips {via1 [expr {$xnrow + $dx}] $yplate}
    foreach dx [dict get $kind pplate] {via1 [expr {$xprow + $dx}] $yplate}
    via2 $busx($plate) $yplate
    tap $plate $yplate

    set ygate [expr {$y + 2.12}]
    rect metal1 [expr {$busx($ngate) - 0.16}] [expr {$ygate - 0.115}] [expr {$xnrow + [dict get $kind ngate_end]}] [expr {$ygate + 0.115}]
    gate_to_bus $busx($ngate) $ygate
    tap $ngate $ygate

    # the sampling nmos has a gate pad at either end: the upper one drops from the gate line, the
    # lower one returns to the bus on metal2 below the plate line
    if {$ngate eq "S"} {
        rect metal1 [expr {$xnrow + 0.095}] [expr {$ynrow + 1.66}] [expr {$xnrow + 0.385}] $ygate
        set ygate [expr {$ynrow - 1.775}]
        set xpad [expr {$xnrow - 0.24}]
        rect metal1 [expr {$xpad - 0.16}] [expr {$ygate - 0.13}] [expr {$xpad + 0.16}] [expr {$ygate + 0.13}]
        rect metal2 [expr {$busx($ngate) - 0.185}] [expr {$ygate - 0.13}] [expr {$xpad + 0.16}] [expr {$ygate + 0.13}]
        square via1 $xpad $ygate 0.13
        via2 $busx($ngate) $ygate
        tap $ngate $ygate
    }

    set ygate [expr {$y - 2.14}]
    rect metal1 [expr {$xprow - [dict get $kind pgate_end]}] [expr {$y - 2.255}] [expr {$busx($pgate) + 0.16}] [expr {$y - 2.025}]
    gate_to_bus $busx($pgate) $ygate
    tap $pgate $ygate

    set y [expr {$y - $row_pitch}]
}
set bottom_row [expr {$y + $row_pitch}]

# tap columns: the guard rings of stacked devices leave small gaps in metal1
rect metal1 [expr {$xn + 0.675}] 0.5 [expr {$xn + 0.905}] [expr {$yc + 4.5 * $row_pitch + 2.605}]
rect metal1 [expr {$xp - 1.325}] [expr {$bottom_row - 2.63}] [expr {$xp - 1.095}] [expr {$height - 0.5}]

# capacitor array, 4 x 4 units inside a ring of dummies
set pitch_x 9.1
set pitch_y 8.88
set x0 [expr {$busx(bfp) + 5.0}]
proc ox {a} {global x0 pitch_x; return [expr {$x0 + $a * $pitch_x}]}
proc oy {b} {global yc pitch_y; return [expr {$yc + 2.5 * $pitch_y - $b * $pitch_y}]}
proc cx {a} {return [expr {[ox $a] - 0.73}]}

# the plate contact covers the left half of each unit, because via4 may not sit on it
proc vx {a} {return [expr {[ox $a] + 0.79}]}

# common centroid for all four capacitors, with stub directions that give every net two tracks
# and every row one track of each of its own nets
set pattern {
    {bsp up   bfp down bsp up   bfp down}
    {bsn up   bfn down bsn up   bfn down}
    {bfn down bsn up   bfn down bsn up}
    {bfp down bsp up   bfp down bsp up}
}

for {set b 0} {$b < 6} {incr b} {
    for {set a 0} {$a < 6} {incr a} {
        place $unit unit_${a}_$b [ox $a] [oy $b]
        rect metal4 [expr {[ox $a] - 0.8}] [expr {[oy $b] - 0.59}] [expr {[ox $a] + 1.38}] [expr {[oy $b] + 0.59}]
        if {$a == 0 || $a == 5 || $b == 0 || $b == 5} {
            # dummy: top plate shorted to its bottom plate
            rect metal4 [expr {[ox $a] + 1.3}] [expr {[oy $b] - 0.5}] [expr {[ox $a] + 3.0}] [expr {[oy $b] + 0.5}]
        }
    }
}

# ring bottom plates joined
for {set a 0} {$a < 5} {incr a} {
    foreach b {0 5} {
        rect metal3 [expr {[ox $a] + 3.3}] [expr {[oy $b] - 0.5}] [expr {[ox [expr {$a + 1}]] - 3.3}] [expr {[oy $b] + 0.5}]
    }
}
for {set b 0} {$b < 5} {incr b} {
    foreach a {0 5} {
        rect metal3 [expr {[cx $a] - 0.5}] [expr {[oy [expr {$b + 1}]] + 2.6}] [expr {[cx $a] + 0.5}] [expr {[oy $b] - 2.6}]
    }
}

# channel k between rows k and k + 1 holds an upper track at oy(k) - 4.04 and a lower one at oy(k) - 4.84,
# both 1.34 um from the neighboring plates (capm.11)
for {set r 0} {$r < 4} {incr r} {
    set b [expr {$r + 1}]
    for {set c 0} {$c < 4} {incr c} {
        set a [expr {$c + 1}]
        lassign [lrange [lindex $pattern $r] [expr {2 * $c}] [expr {2 * $c + 1}]] net direction
        if {$direction eq "up"} {
            rect metal3 [expr {[cx $a] - 0.5}] [expr {[oy $b] + 2.6}] [expr {[cx $a] + 0.5}] [expr {[oy $b] + 4.24}]
            set track([expr {$b - 1}],lower) $net
        } else {
            rect metal3 [expr {[cx $a] - 0.5}] [expr {[oy $b] - 4.24}] [expr {[cx $a] + 0.5}] [expr {[oy $b] - 2.6}]
            set track($b,upper) $net
        }
    }
}

# tracks run the full width of the core, drop to metal2 west of it and pass under the ring
set xdrop [expr {[ox 0] + 4.55}]
set xend [expr {[cx 4] + 0.5}]
foreach key [array names track] {
    lassign [split $key ,] k position
    set ytrack [expr {[oy $k] - ($position eq "upper" ? 4.04 : 4.84)}]
    rect metal3 [expr {$xdrop - 0.2}] [expr {$ytrack - 0.2}] $xend [expr {$ytrack + 0.2}]
    via2 $xdrop $ytrack
    set net $track($key)
    rect metal2 [expr {$busx($net) - 0.2}] [expr {$ytrack - 0.16}] [expr {$xdrop + 0.185}] [expr {$ytrack + 0.16}]
    via2 $busx($net) $ytrack
    tap $net $ytrack
}

# summing nodes on metal5 over the rows, joined east of the tracks
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        via4 [vx [expr {$c + 1}]] [oy [expr {$r + 1}]]
    }
}
set xjoin [expr {[ox 4] + 4.7}]
set xbridge [expr {[ox 4] + 1.2}]
foreach b {1 4} {
    rect metal5 [expr {[vx 1] - 0.8}] [expr {[oy $b] - 1.0}] [expr {$xjoin + 0.8}] [expr {[oy $b] + 1.0}]
}
foreach b {2 3} {
    rect metal5 [expr {[vx 1] - 0.8}] [expr {[oy $b] - 1.0}] [expr {$xbridge + 0.8}] [expr {[oy $b] + 1.0}]
}
rect metal5 [expr {$xjoin - 0.8}] [expr {[oy 4] - 1.0}] [expr {$xjoin + 0.8}] [expr {[oy 1] + 1.0}]
rect metal5 [expr {$xbridge - 0.8}] [expr {[oy 3] - 1.0}] [expr {$xbridge + 0.8}] [expr {[oy 2] + 1.0}]

# both leave on metal4 through the ring gaps, xn under the xp join
set yxp [expr {[oy 1] - 4.44}]
set yxn [expr {[oy 2] - 4.44}]
via4 $xjoin $yxp
via4 $xbridge $yxn

# summing node reset switches
set xstack [expr {[ox 5] + 4.8}]
set xreset [expr {[ox 5] + 6.6}]
set busx(VCMI) [expr {$xreset + 1.6}]
set busx(SE) [expr {$xreset + 2.4}]
set width [expr {$xreset + 3.0}]
foreach {name ynode xfrom} [list xsxp $yxp $xjoin xsxn $yxn $xbridge] {
    place $reset $name $xreset [expr {$ynode + 0.155}]

    set ydrain [expr {$ynode + 0.2}]
    rect metal4 [expr {$xfrom - 0.59}] [expr {$ydrain - 0.3}] $width [expr {$ydrain + 0.3}]
    via3 $xstack $ydrain
    square metal3 $xstack $ydrain 0.3
    via2 $xstack $ydrain
    rect metal2 $xstack [expr {$ydrain - 0.16}] [expr {$xreset - 0.09}] [expr {$ydrain + 0.16}]
    via1 [expr {$xreset - 0.22}] $ydrain

    set ysource [expr {$ynode - 0.2}]
    via1 [expr {$xreset + 0.22}] $ysource
    rect metal2 [expr {$xreset + 0.09}] [expr {$ysource - 0.16}] [expr {$busx(VCMI) + 0.2}] [expr {$ysource + 0.16}]
    via2 $busx(VCMI) $ysource
    tap VCMI $ysource

    set ygate [expr {$ynode + 0.775}]
    rect metal1 [expr {$xreset - 0.145}] [expr {$ygate - 0.115}] [expr {$busx(SE) + 0.16}] [expr {$ygate + 0.115}]
    gate_to_bus $busx(SE) $ygate
    tap SE $ygate
}
rect metal1 [expr {$xreset - 0.905}] 0.5 [expr {$xreset - 0.675}] [expr {$yxp + 0.155 + 1.105}]

# supplies
rect metal2 [expr {$xn - 0.3}] 0.4 [expr {$xreset - 0.5}] 1.2
via1 [expr {$xn + 0.79}] 0.8
via1 [expr {$xreset - 0.79}] 0.8
foreach a {0 5} {
    rect metal3 [expr {[cx $a] - 0.5}] 0.55 [expr {[cx $a] + 0.5}] [expr {[oy 5] - 2.6}]
    via2 [cx $a] 0.8
}
rect metal2 0 [expr {$height - 1.2}] [expr {$xp - 0.8}] [expr {$height - 0.4}]
via1 [expr {$xp - 1.21}] [expr {$height - 0.8}]

# vertical buses: inputs leave at the top edge, clocks at the bottom edge
foreach bus [array names busx] {
    set x $busx($bus)
    if {$bus in $inputs} {
        rect metal3 [expr {$x - 0.2}] [expr {$low($bus) - 0.3}] [expr {$x + 0.2}] $height
    } elseif {$bus in {bsp bfp bsn bfn}} {
        rect metal3 [expr {$x - 0.2}] [expr {$low($bus) - 0.3}] [expr {$x + 0.2}] [expr {$high($bus) + 0.3}]
    } else {
        rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$high($bus) + 0.3}]
    }
}

# ports in the order of the schematic
set index 0
foreach port {VINP VINN VOUTP VOUTN XP XN REFP REFN VCM VCMI S SB SE A AB SELP SELPB SELM SELMB SEL0 SEL0B VDDA VSS} {
    if {$port in {XP XN}} {
        set ynode [expr {$port eq "XP" ? $yxp : $yxn}]
        set spot [list metal4 [expr {$width - 0.6}] [expr {$ynode - 0.1}] $width [expr {$ynode + 0.5}]]
    } elseif {$port eq "VDDA"} {
        set spot [list metal2 0 [expr {$height - 1.2}] 1.0 [expr {$height - 0.4}]]
    } elseif {$port eq "VSS"} {
        set spot [list metal2 [expr {$xn - 0.3}] 0.4 [expr {$xn + 0.7}] 1.2]
    } elseif {$port in $inputs} {
        set spot [list metal3 [expr {$busx($port) - 0.2}] [expr {$height - 0.4}] [expr {$busx($port) + 0.2}] $height]
    } else {
        set spot [list metal3 [expr {$busx($port) - 0.2}] 0 [expr {$busx($port) + 0.2}] 0.4]
    }
    lassign $spot layer x1 y1 x2 y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $port c $layer
    port make [incr index]
}

writeall force mdac_main $nfet $pfet $nfet_sampling $pfet_sampling $unit $reset
quit -noprompt
