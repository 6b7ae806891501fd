drc off
cellname create ota_main_draft
load ota_main_draft

proc grid {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}
proc hwire {layer y x1 x2 {width 0.4}} {rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]}
proc vwire {layer x y1 y2 {width 0.4}} {rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}

# stacked vias centred on a point
proc via {x y args} {
    foreach cut $args {
        set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $cut]
        box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
            [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
        sky130::${cut}_draw
    }
}

# kit generators and the geometry of their fingers
set generated {}
proc place {gen x y orient args} {
    global generated
    if {![dict exists $generated [list $gen {*}$args]]} {
        dict set generated [list $gen {*}$args] [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    }
    box values 0 0 0 0
    getcell [dict get $generated [list $gen {*}$args]] $orient child 0 0 parent [grid $x]um [grid $y]um
}

# finger pitch, row pitch and ring size as sky130::mos_draw works them out
proc fet {name gen x y w l nf m args} {
    global geo
    place $gen $x $y 0 w $w l $l nf $nf m $m guard 1 viagl 70 viagr 70 viagt 70 viagb 70 {*}$args
    set gate_to_pad [expr {[string match p* $gen] ? 0.32 : 0.275}]
    set finger [expr {($nf > 1 ? max($l, 0.19) : $l) + 0.58}]
    set pitch [expr {$finger - 0.29}]
    set height [expr {$w + 2 * ($gate_to_pad + 0.165)}]
    set geo($name) [dict create x $x y $y w $w nf $nf m $m pitch $pitch pad $gate_to_pad \
        half [expr {$l / 2.0 - 0.02}] row [expr {$height + 0.21}] \
        ringx [expr {(($nf - 1) * $pitch + $finger + 0.85) / 2}] \
        ringy [expr {(($m - 1) * ($height + 0.21) + $height + 0.69) / 2}]]
}
proc param {name key} {dict get $::geo($name) $key}
proc strip_x {name k} {expr {[param $name x] + ($k - [param $name nf] / 2.0) * [param $name pitch]}}
proc gate_x {name k} {expr {[strip_x $name $k] + [param $name pitch] / 2.0}}
proc row_y {name {row 0}} {expr {[param $name y] + ($row - ([param $name m] - 1) / 2.0) * [param $name row]}}
proc pad_y {name row side} {expr {[row_y $name $row] + $side * ([param $name w] / 2.0 + [param $name pad])}}

# a dummy finger takes its gate from its own outer strip, because lvs drops a dummy only when
# every terminal is on one net
proc dummy {name row f k} {
    set inner [expr {$k ? -1 : 1}]
    set ypad [pad_y $name $row -1]
    rect m1 [expr {[strip_x $name $k] - $inner * 0.115}] [expr {$ypad - 0.115}] [gate_x $name $f] \
        [expr {[row_y $name $row] - [param $name w] / 2 + 0.1}]
}
proc left {name} {expr {[param $name x] - [param $name ringx]}}
proc right {name} {expr {[param $name x] + [param $name ringx]}}
proc top {name} {expr {[param $name y] + [param $name ringy]}}
proc bottom {name} {expr {[param $name y] - [param $name ringy]}}
proc source_strips {n} {
    set ks 0
    for {set k 1} {$k < $n} {incr k 2} {lappend ks $k}
    lappend ks $n
}

# source track across a device, tied to its ring at both sides
proc sources {name y ks} {
    hwire m2 $y [left $name] [right $name]
    foreach x [list {*}[lmap k $ks {strip_x $name $k}] [left $name] [right $name]] {via $x $y via1}
}

# drain strips 2, 4, ... onto the xp track (A) or the xn track (B), which drop to the m3 at -12 and 12
proc drains {name pattern yxp yxn} {
    set xps {}
    set xns {}
    for {set j 1} {$j <= [string length $pattern]} {incr j} {
        set x [strip_x $name [expr {2 * $j}]]
        if {[string index $pattern [expr {$j - 1}]] eq "A"} {
            via $x $yxp via1
            lappend xps $x
        } else {
            via $x $yxn via1
            lappend xns $x
        }
    }
    hwire m2 $yxp -12.19 [lindex $xps end]
    hwire m2 $yxn [lindex $xns 0] 12.19
    via -12.0 $yxp via2
    via 12.0 $yxn via2
}

# floorplan
set ylo 67.33
set yhi 83.26
set ypair 52.6
set yctrl 55.69
set ydrive 40.0
set ytrim 43.185
set yload 37.2
set yshort 31.2
set yres 29.0
set yswitch 27.0
set ymiller 13.5
set ysense 8.5
set yswitched 17.5
set yfirst 13.5

# current sources, 5 um fingers of l = 2
# the vbp diode in the bias cell must be drawn from the same finger, because at 5 um the kit's pfet
# carries 9 % more current per um than at 20 um
# two rings that share a side keep every p-diffusion of the array within 15 um of an n-tap
fet arraylo pfet_01v8 0 $ylo 5 2 34 2 viagt 0
fet arrayhi pfet_01v8 0 $yhi 5 2 34 3 viagb 0
fet ctrlp pfet_01v8 -26.5 $yctrl 5 2 8 1
fet ctrln pfet_01v8 26.5 $yctrl 5 2 8 1

# input pair, 10 fingers each and a dummy at either end. 5 um fingers would lose 5 % of the
# transconductance in the kit's model
fet pair pfet_01v8_lvt 0 $ypair 10 1 22 1 viagt 0 viagb 0

# second stage
fet drivep nfet_01v8_lvt -31.0 $ydrive 10 1 12 1
fet driven nfet_01v8_lvt 31.0 $ydrive 10 1 12 1

# loads
fet loads nfet_01v8 0 $yload 2 2 12 2
fet trims nfet_01v8 0 $ytrim 1 1 10 1 viagl 0 viagr 0 viagt 100 viagb 100
fet steal nfet_01v8 -12.2 $ytrim 2 2 3 1
fet diode nfet_01v8 12.2 $ytrim 1 1 3 1 viagl 0 viagr 0 viagt 100 viagb 100

# cmfb switches, single fingers in one row
set switches {
    s2tp -6.6 PH2 VBN topp     s1tp -5.4 PH1 topp cmfb    dummyp -4.2 PH1B cmfb cmfb
    s2bp -2.4 PH2 VCM botp     s1bp -1.2 PH1 botp OUTP    shortn 0 SH OUTP OUTN
    s1bn 1.2 PH1 OUTN botn     s2bn 2.4 PH2 botn VCM
    dummyn 4.2 PH1B cmfb cmfb  s1tn 5.4 PH1 cmfb topn     s2tn 6.6 PH2 topn VBN
}
foreach {name x gate source drain} $switches {
    set w [expr {$name eq "shortn" ? 4 : 1.5}]
    place nfet_01v8_lvt $x $yswitch 0 w $w l 0.15 nf 1 m 1 guard 0
}

# output short, pmos half, on its side
place pfet_01v8_lvt 0 $yshort 90 w 8 l 0.35 nf 1 m 1 guard 1 viagl 70 viagr 70 viagt 70 viagb 70

# nulling resistors
foreach side {-1 1} {
    place res_high_po_1p41 [expr {$side * 24}] $yres 0 l 3.12 guard 1 viagl 70 viagr 70 viagt 70 viagb 70
}

# capacitors, bottom plate contacts facing out except on the miller pair
place cap_mim_m3_1 -28.5 $ymiller 0 w 20 l 20
place cap_mim_m3_1 28.5 $ymiller h w 20 l 20
place cap_mim_m3_1 -12.5 $ysense h w 7.07 l 7.07
place cap_mim_m3_1 12.5 $ysense 0 w 7.07 l 7.07
place cap_mim_m3_1 -4.5 $yswitched h w 5 l 5
place cap_mim_m3_1 4.5 $yswitched 0 w 5 l 5

# array gate bars, strapped over the outermost live fingers
set ybars 59.9
foreach name {arraylo arrayhi} {
    set x1 [expr {[gate_x $name 1] - [param $name half]}]
    set x2 [expr {[gate_x $name 32] + [param $name half]}]
    hwire m1 [pad_y $name 0 -1] $x1 $x2 0.23
    for {set r 0} {$r < [param $name m]} {incr r} {
        set next [expr {$r + 1 < [param $name m] ? [pad_y $name [expr {$r + 1}] -1] : [pad_y $name $r 1]}]
        rect m1 $x1 [expr {[pad_y $name $r 1] - 0.115}] $x2 [expr {$next + 0.115}]
        dummy $name $r 0 0
        dummy $name $r 33 34
    }
}
foreach f {1 32} {
    vwire m1 [gate_x arraylo $f] [pad_y arraylo 0 -1] [pad_y arrayhi 2 1] 0.5
}

# array sources up to the rail, drains down to the bars
set ytop 94.0
for {set k 0} {$k <= 34} {incr k} {
    set x [strip_x arraylo $k]
    if {$k % 2 || $k == 0 || $k == 34} {
        vwire m2 $x [row_y arraylo 0] $ytop 0.4
    } else {
        vwire m2 $x [expr {$ybars - 0.38}] [row_y arrayhi 2] 0.4
    }
    foreach name {arraylo arrayhi} {
        for {set r 0} {$r < [param $name m]} {incr r} {via $x [row_y $name $r] via1}
    }
}
foreach {first last} {2 10 24 32} {
    hwire m2 $ybars [expr {[strip_x arraylo $first] - 0.2}] [expr {[strip_x arraylo $last] + 0.2}] 0.76
}
hwire m2 $ybars [expr {-[param pair ringx] - 0.2}] [expr {[param pair ringx] + 0.2}] 0.76

# supply rail
foreach layer {m1 m2} {rect $layer -41 [expr {[top arrayhi] - 0.115}] 41 $ytop}
for {set x -40} {$x <= 40} {incr x 2} {via $x [expr {$ytop - 0.5}] via1}

# bias to the control sources and the port
foreach side {-1 1} name {ctrlp ctrln} {
    set x [expr {$side * 35.2}]
    vwire m2 $x [pad_y $name 0 1] [pad_y arraylo 0 -1]
    via $x [pad_y arraylo 0 -1] via1
    hwire m2 [pad_y $name 0 1] $x [expr {$side * 32.9}] 0.36
    via [expr {$side * 32.9}] [pad_y $name 0 1] via1
    vwire m1 [expr {$side * 27}] [top $name] [bottom arraylo]
}
hwire m2 60.0 -41 -35.2

# control current sources
foreach name {ctrlp ctrln} side {-1 1} {
    hwire m1 [pad_y $name 0 1] [expr {[gate_x $name 1] - [param $name half]}] [expr {[gate_x $name 6] + [param $name half]}] 0.23
    dummy $name 0 0 0
    dummy $name 0 7 8
    sources $name 56.9 [source_strips 8]
    set xctrl [expr {$side * 17.5}]
    hwire m2 54.5 [strip_x $name [expr {$side < 0 ? 2 : 6}]] $xctrl
    foreach k {2 4 6} {via [strip_x $name $k] 54.5 via1}
    via $xctrl 54.5 via2
    vwire m3 $xctrl 43.8 54.5 0.4
    via $xctrl 43.8 via2
}

# input pair in ABBA groups, one drain strip per letter, gates of A from the bottom pads and of B
# from the top pads
set pattern ABBAABBAAB
sources pair $ypair [source_strips 22]
drains pair $pattern 49.5 55.7
for {set j 1} {$j <= 10} {incr j} {
    set side [expr {[string index $pattern [expr {$j - 1}]] eq "A" ? -1 : 1}]
    foreach f [list [expr {2 * $j - 1}] [expr {2 * $j}]] {via [gate_x pair $f] [pad_y pair 0 $side] via1}
}
hwire m2 [pad_y pair 0 -1] -14.39 [expr {[gate_x pair 20] + 0.48}]
hwire m2 [pad_y pair 0 1] -13.39 [expr {[gate_x pair 20] + 0.48}]
dummy pair 0 0 0
dummy pair 0 21 22
via -14.2 [pad_y pair 0 -1] via2
vwire m3 -14.2 [pad_y pair 0 -1] 50.2
via -13.2 [pad_y pair 0 1] via2
vwire m3 -13.2 52.4 [pad_y pair 0 1]
foreach side {-1 1} {
    set x [expr {$side * [param pair ringx]}]
    vwire m2 $x 56.5 $ybars
    via $x 56.5 via1
}

# pair outputs down to the loads
foreach x {-12.0 12.0} {vwire m3 $x 34.9 55.7 0.4}

# second stage
foreach name {drivep driven} side {-1 1} {
    foreach ypad [list [pad_y $name 0 1] [pad_y $name 0 -1]] {
        hwire m1 $ypad [expr {[gate_x $name 1] - [param $name half]}] [expr {[gate_x $name 10] + [param $name half]}] 0.23
    }
    foreach {f k} {0 0 11 12} {
        rect m1 [expr {[strip_x $name $k] - 0.115 * ($k ? -1 : 1)}] [expr {[pad_y $name 0 1] + 0.115}] \
            [gate_x $name $f] [expr {[row_y $name] + [param $name w] / 2 - 0.2}]
    }
    sources $name 37.0 [source_strips 12]
    hwire m2 37.0 [expr {$side * 40.3}] [expr {$side > 0 ? [left $name] : [right $name]}]
    vwire m2 [expr {$side * 40.3}] 0.5 37.15
    hwire m2 43.0 [strip_x $name 2] [strip_x $name 10]
    foreach k {2 4 6 8 10} {via [strip_x $name $k] 43.0 via1}
    via [expr {$side * 34}] 43.0 via2
    set xgate [gate_x $name [expr {$side < 0 ? 10 : 1}]]
    via $xgate [pad_y $name 0 1] via1
    hwire m2 45.1 $xgate [expr {$side * 11.9}]
    via [expr {$side * 12.0}] 45.1 via2
}

# outputs down the sides onto the miller plates
foreach side {-1 1} {
    via [expr {$side * 34}] $ybars via2
    vwire m3 [expr {$side * 34}] 23.5 $ybars 0.4
}

# load rows
set x1 [expr {[gate_x loads 1] - [param loads half]}]
set x2 [expr {[gate_x loads 10] + [param loads half]}]
hwire m1 [pad_y loads 0 -1] $x1 $x2 0.23
rect m1 $x1 [expr {[pad_y loads 0 1] - 0.115}] $x2 [expr {[pad_y loads 1 -1] + 0.115}]
hwire m1 [pad_y loads 1 1] $x1 $x2 0.23
foreach f {1 10} {vwire m1 [gate_x loads $f] [pad_y loads 0 -1] [pad_y loads 1 1] 0.5}
foreach row {0 1} {
    dummy loads $row 0 0
    dummy loads $row 11 12
}
foreach row {0 1} pattern {ABBAB BAABA} yt {{35.655 35.055 36.255} {38.745 39.345 38.145}} {
    lassign $yt yvss yxp yxn
    sources loads $yvss [source_strips 12]
    drains loads $pattern $yxp $yxn
}
foreach side {-1 1} {
    vwire m2 [expr {$side * [param loads ringx]}] 0.5 35.655
}

# trims, xp strips up, xn strips down, sources to the ring
foreach k {0 4 8} {via [strip_x trims $k] $ytrim via1; vwire m2 [strip_x trims $k] $ytrim 45.1 0.3}
foreach k {2 6 10} {via [strip_x trims $k] $ytrim via1; vwire m2 [strip_x trims $k] 41.3 $ytrim 0.3}
foreach k {1 3 5 7 9} {via [strip_x trims $k] $ytrim via1; vwire m2 [strip_x trims $k] $ytrim [top trims] 0.3; via [strip_x trims $k] [top trims] via1}
hwire m2 45.1 -11.9 [strip_x trims 8]
hwire m2 41.3 [strip_x trims 2] 12.19
via 12.0 41.3 via2
via -12.0 45.1 via2
hwire m1 [pad_y trims 0 1] -7.0 7.0 0.23
foreach side {-1 1} {via [expr {$side * 6.9}] [pad_y trims 0 1] via1}

# control node
hwire m2 43.8 -17.5 -6.9 0.5
hwire m2 43.8 6.9 17.5 0.5
foreach k {0 2} {via [strip_x steal $k] 43.635 via1}
sources steal 42.735 {1 3}
hwire m1 [pad_y steal 0 1] [expr {[gate_x steal 0] - [param steal half]}] [expr {[gate_x steal 2] + [param steal half]}] 0.23
hwire m1 [pad_y diode 0 1] [expr {[strip_x diode 0] - 0.115}] [expr {[gate_x diode 2] + [param diode half]}] 0.23
foreach k {0 2} {vwire m1 [strip_x diode $k] [row_y diode] [pad_y diode 0 1] 0.23}
via 13.5 [pad_y diode 0 1] via1
foreach k {1 3} {via [strip_x diode $k] $ytrim via1; vwire m2 [strip_x diode $k] [bottom diode] $ytrim; via [strip_x diode $k] [bottom diode] via1}

# load rings tied together
vwire m1 0 [expr {[top loads] - 0.115}] [expr {[bottom trims] + 0.115}]
vwire m1 -9.725 [expr {[top loads] - 0.115}] [expr {[bottom steal] + 0.115}]
vwire m1 9.86 [expr {[top loads] - 0.115}] [expr {[bottom diode] + 0.115}] 0.28

# switch bridges and gate stubs
foreach {name x gate source drain} $switches {
    set w [expr {$name eq "shortn" ? 4 : 1.5}]
    rect m1 [expr {$x - 0.145}] [expr {$yswitch + $w / 2 + 0.16}] [expr {$x + 0.145}] [expr {$yswitch + $w / 2 + 0.48}]
    set pads($name) [list $x [expr {$yswitch - $w / 2 - 0.275}]]
}
foreach {x1 x2} {-6.38 -5.62  -5.18 -3.98  -2.18 -1.42  -0.98 -0.22  0.22 0.98  1.42 2.18  3.98 5.18  5.62 6.38} {
    rect m1 [expr {$x1 - 0.115}] [expr {$yswitch - 0.4}] [expr {$x2 + 0.115}] [expr {$yswitch + 0.4}]
}
# the phase wires cross under the switched capacitors in metal 1, below a metal-2 shield (see the
# shields further down), and come up to metal 2 at yhop; sh stays on metal 2 between the capacitors
set ystub 19.9
set yhop 14.3
foreach {name xstub} {s2tp -7.6 s1tp -5.4 dummyp -4.2 s2bp -1.9 s1bp -1.2 shortn 0
                      s1bn 1.2 s2bn 1.9 dummyn 4.2 s1tn 5.4 s2tn 7.6} {
    lassign $pads($name) x y
    vwire m1 $x $ystub $y 0.23
    hwire m1 $ystub $x $xstub 0.26
    if {$name eq "shortn"} {
        via $xstub $ystub via1
    } else {
        vwire m1 $xstub $yhop $ystub 0.26
    }
}

# phase tracks, ports at the bottom edge
foreach {net y xs port} {
    PH1 1.7 {-5.4 -1.2 1.2 5.4} -5.4
    PH2 2.3 {-7.6 -1.9 1.9 7.6} -7.6
    PH1B 2.9 {-4.2 4.2} -4.2
    VCM 3.5 {-2.62 2.62} -2.62
} {
    hwire m1 $y [lindex $xs 0] [lindex $xs end] 0.3
    foreach x $xs {
        vwire m2 $x $y [expr {$net eq "VCM" ? $yswitch : $yhop}] 0.3
        via $x $y via1
        if {$net ne "VCM"} {via $x $yhop via1}
    }
    vwire m2 $port 0 $y 0.3
    set port_x($net) $port
}
foreach x {-2.62 2.62} {via $x $yswitch via1}
vwire m2 0 0 $ystub 0.3
set port_x(SH) 0

# vbn to the switches and the port
foreach x {-6.82 6.82} {
    via $x $yswitch via1
    via $x [pad_y loads 0 -1] via1
    vwire m2 $x [expr {$x < 0 ? 0 : $yswitch}] [pad_y loads 0 -1] 0.3
}
set port_x(VBN) -6.82

# switch nets down to the capacitors
foreach {x ybottom} {-6.0 21.55  6.0 21.55  -4.6 22.3  4.6 22.3  -1.8 20.1  1.8 20.1  -0.6 23.1  0.6 23.1} {
    via $x $yswitch via1 via2
    vwire m3 $x $ybottom $yswitch
}
foreach x {-6.0 6.0} {
    via $x 21.55 via3
    vwire m4 $x 19.6 21.55
}
foreach x {-4.6 4.6 -9.5} {via $x 22.3 via3}
hwire m4 22.3 -9.7 4.8
vwire m4 0 8.5 22.3
hwire m4 8.5 -8.63 8.63 0.6
foreach x {-0.6 0.6} {via $x 23.1 via3}
hwire m4 23.1 -17.83 -0.4
hwire m4 23.1 0.4 17.83

# output short and its well
via -0.6 [expr {$yshort - 0.32}] via1 via2
via 0.6 [expr {$yshort + 0.32}] via1 via2
vwire m3 -0.6 $yswitch [expr {$yshort - 0.32}]
vwire m3 0.6 $yswitch [expr {$yshort + 0.32}]
via 0 [expr {$yshort + 0.89}] via1
vwire m2 0 [expr {$yshort + 0.89}] 32.6
via 0 32.6 via2
vwire m3 0 32.6 [expr {$ytop - 0.5}]
via 0 [expr {$ytop - 0.5}] via2
via -4.32 $yshort via1
rect m1 4.205 [expr {$yshort - 0.155}] 4.5 [expr {$yshort + 0.155}]
hwire m2 $yshort -4.32 -3.4
vwire m2 -3.4 20.9 $yshort 0.3
via -3.4 20.9 via1
vwire m1 -3.4 $yhop 20.9 0.26
via -3.4 $yhop via1
vwire m2 -3.4 0 $yhop 0.3
set port_x(SHB) -3.4

# shields under the switched capacitors' bottom plates, on vcm and at the left end on vbn.
# a clock edge that reaches a plate moves the charge that the capacitor carries to the next phase,
# and the bare phase wires shifted the output common mode by about 10 mV.
rect m2 -6.37 14.78 -0.47 20.35
rect m2 0.47 14.78 8.15 20.35
rect m2 -8.15 14.78 -6.67 20.35

# first-stage short on the axis between the switched capacitors, gate on the sh track
place nfet_01v8_lvt 0 $yfirst 0 w 1 l 0.15 nf 1 m 1 botc 0
via 0 [expr {$yfirst + 0.62}] via1

# its ring down to the ground rail in local interconnect, under the phase tracks
vwire li 0 0.5 [expr {$yfirst - 1.13}] 0.3

# its strips out to the xp and xn drops
set ystrips [expr {$yfirst - 0.155}]
foreach side {-1 1} {
    set x [expr {$side * 12.0}]
    hwire m1 $ystrips [expr {$side * 0.22}] $x 0.3
    via $x $ystrips via1
    vwire m2 $x $ystrips 34.2
    via $x 34.2 via2
    vwire m3 $x 34.2 34.9
}

# steal gate to cmfb
via -9.5 [pad_y steal 0 1] via1 via2
vwire m3 -9.5 22.3 [pad_y steal 0 1]

# miller and sense plates
foreach side {-1 1} {
    hwire m3 $ysense [expr {$side * 17.57}] [expr {$side * 16.965}] 0.6
    vwire m4 [expr {$side * 24}] 23.0 26.565
    via [expr {$side * 24}] 26.4 via1 via2 via3
    rect m3 [expr {$side * 23.8}] 26.05 [expr {$side * 24.2}] 26.75
}

# nulling resistors to the driver gates
foreach side {-1 1} name {drivep driven} {
    set x [expr {$side * 25.0}]
    via [expr {$side * 24}] [expr {$yres + 2.5}] via1
    hwire m2 [expr {$yres + 2.5}] [expr {$side * 24}] $x 0.3
    via $x [pad_y $name 0 -1] via1
    vwire m2 $x [expr {$yres + 2.5}] [pad_y $name 0 -1] 0.3
    rect m1 [expr {$side * 25.39}] [expr {$yres + 4.09}] [expr {$side * 25.18}] [expr {[bottom $name] + 0.115}]
}

# ground rail and substrate tap
rect m1 -41 0 41 1.0
box values -40.5um 0.415um 40.5um 0.585um
sky130::subconn_draw
for {set x -40} {$x <= 40} {incr x 1} {via $x 0.5 mcon}
foreach x {-40.3 40.3 -14.31 14.31} {via $x 0.5 via1}

# left edge ports
via -34 44.0 via3
hwire m4 44.0 -41 -34
via 34 46.8 via3
hwire m4 46.8 -41 34
via -14.2 50.0 via3
hwire m4 50.0 -41 -14.2
via -13.2 52.6 via3
hwire m4 52.6 -41 -13.2
vwire m2 -9.0 0 1.5 0.3
set port_x(PH2B) -9.0

flatten ota_main
load ota_main

# ports in the order of the schematic
set index 0
foreach {net layer x y} [list \
    INP m4 -40.8 50.0  INN m4 -40.8 52.6  OUTP m4 -40.8 44.0  OUTN m4 -40.8 46.8 \
    VCM m2 $port_x(VCM) 0.2  VBP m2 -40.8 60.0  VBN m2 $port_x(VBN) 0.2 \
    PH1 m2 $port_x(PH1) 0.2  PH1B m2 $port_x(PH1B) 0.2  PH2 m2 $port_x(PH2) 0.2 \
    PH2B m2 $port_x(PH2B) 0.2  SH m2 $port_x(SH) 0.2  SHB m2 $port_x(SHB) 0.2 \
    VDDA m1 0 [expr {$ytop - 0.2}]  VSS m1 0 0.2] {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $net c $layer
    port make [incr index]
}

# lower-left corner on the origin
select top cell
select area
move e 41um
select clear

file mkdir build/layout
save build/layout/ota_main.mag
quit -noprompt
