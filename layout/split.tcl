# magic -dnull -noconsole -rcfile $MAGICRC ../../layout/split.tcl, run from build/layout, writes split.mag and split.gds there

# sizes (um) from cells/split.sch: a transistor finger, a segment of R2 or R3 (half of
# each), R1, and the side of each MIM plate
array set size {
    pair    {w 10   l 0.35}
    load    {w 12   l 0.35}
    mirror  {w 4    l 1}
    switch  {w 2    l 0.15}
    logic   {w 0.42 l 0.15}
    r_in    {w 2.85 l 34.5}
    r_null  {w 5.73 l 1.87}
    c_miller 30
    c_minus  10
}

# floorplan (um): zone A holds the resistors and the enable logic, zone B the op-amp, zone C the miller capacitor
set width   155.5
set height  101.5
set strap   3.0
set xb      57.0
set mirror_rows {8.3 14.3 20.3}
set sink_rows   {27.7 33.7}
set pair_y  46.0
set load_y  64.0
set out_y   84.0
set res_y   42.0
set res_x   {6.0 10.6 15.2 19.8 24.4 29.0}
set cap_x   {106.0 138.0}
set cap_y   {19.7 51.3 82.9}
set null_x  85.5
set null_y  80.0
set pin_y   {ib 16.5 en 8.0 vin 64.0 vref 40.6 vout 34.9 vfb 66.5}
set en_x    3.4
set en_n_x  2.5

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# stacked contacts from level a to level b (0 li, 1 metal1 ... 4 metal4)
proc via {x y a b} {
    set metal {locali metal1 metal2 metal3 metal4}
    set cut   {viali via1 via2 via3}
    set cuthalf {0.085 0.13 0.14 0.16}
    set below {0.085 0.17 0.19 0.2}
    set above {0.145 0.17 0.19 0.2}
    for {set level $a} {$level < $b} {incr level} {
        square [lindex $metal $level] $x $y [lindex $below $level]
        square [lindex $metal [expr {$level + 1}]] $x $y [lindex $above $level]
    }
    for {set level $a} {$level < $b} {incr level} {
        square [lindex $cut $level] $x $y [lindex $cuthalf $level]
    }
}

proc colvia {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port > 0} {
        port make $port
    }
}

proc pin {net index} {
    global pin_y
    set y [dict get $pin_y $net]
    tag $net metal3 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}] $index
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

# a transistor from the kit's generator, which contacts every finger's gate at both ends
proc mos {name type x y spec nf} {
    global dev
    dict with spec {}
    place [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0] $x $y
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
    set pad [expr {$w / 2.0 + 0.16 + ([string match pfet* $type] ? 0.045 : 0.0)}]
    set dev($name) [dict create x $x y $y w $w nf $nf pitch $pitch pad $pad]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc column {name j} {
    expr {[get $name x] + ($j - [get $name nf] / 2.0) * [get $name pitch]}
}

proc finger {name i} {
    expr {[get $name x] + ($i - ([get $name nf] - 1) / 2.0) * [get $name pitch]}
}

# centre of the gate bar on side 1 (top) or -1 (bottom)
proc bar_y {name side} {
    expr {[get $name y] + $side * ([get $name pad] + 0.22)}
}

# metal1 bar over the gate pads of fingers i0..i1
proc bar {name side i0 i1} {
    set y [get $name y]
    set pad [get $name pad]
    rect metal1 [expr {[finger $name $i0] - 0.155}] [expr {$y + $side * $pad}] \
        [expr {[finger $name $i1] + 0.155}] [expr {$y + $side * ($pad + 0.44)}]
}

# the bar, and a metal2 bus on it stretched from x1 to x2
proc gate {name side i0 i1 {x1 {}} {x2 {}}} {
    bar $name $side $i0 $i1
    set left [expr {[finger $name $i0] - 0.155}]
    set right [expr {[finger $name $i1] + 0.155}]
    set by [bar_y $name $side]
    for {set i $i0} {$i <= $i1} {incr i 2} {
        square via1 [finger $name $i] $by 0.13
        rect metal1 [expr {[finger $name $i] - 0.155}] [expr {$by - 0.16}] [expr {[finger $name $i] + 0.155}] [expr {$by + 0.16}]
    }
    if {$x1 eq {}} {set x1 $left}
    if {$x2 eq {}} {set x2 $right}
    rect metal2 [expr {min($x1, $left)}] [expr {$by - 0.22}] [expr {max($x2, $right)}] [expr {$by + 0.22}]
}

# each column to the metal2 strap of its net: nets names the net of every column,
# offsets gives each strap's height over the row's centre, reach stretches it
proc straps {name nets offsets {reach {}}} {
    set y [get $name y]
    set ends [dict create]
    set j 0
    foreach net $nets {
        if {[dict exists $offsets $net]} {
            set x [column $name $j]
            colvia $x [expr {$y + [dict get $offsets $net]}]
            dict lappend ends $net $x
        }
        incr j
    }
    dict for {net xs} $ends {
        if {[dict exists $reach $net]} {lappend xs {*}[dict get $reach $net]}
        hwire metal2 [expr {$y + [dict get $offsets $net]}] \
            [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
    }
}

# column joined to the gate bar on one side (diode, or a shorted dummy), reaching
# over the bar only towards the device's own fingers
proc bridge {name j side} {
    set x [column $name $j]
    set y [get $name y]
    set w [get $name w]
    set pad [get $name pad]
    rect metal1 [expr {$x - 0.115}] [expr {$y + $side * ($w / 2.0 - 0.3)}] \
        [expr {$x + 0.115}] [expr {$y + $side * ($pad + 0.44)}]
    set west [expr {$j == 0 ? $x : $x - 0.35}]
    set east [expr {$j == [get $name nf] ? $x : $x + 0.35}]
    rect metal1 $west [expr {$y + $side * $pad}] $east [expr {$y + $side * ($pad + 0.44)}]
}

# one-finger dummy beside a row, every terminal on one net, joined at the top
proc dummy {name type x y spec} {
    mos $name $type $x $y $spec 1
    bar $name 1 0 0
    bar $name -1 0 0
    bridge $name 0 1
    bridge $name 1 1
}

# single-finger device: gate bus on one side, source on a metal2 stub to the west,
# drain on a stub to the east
proc single {name type x y spec side} {
    mos $name $type $x $y $spec 1
    gate $name $side 0 0
    bar $name [expr {-$side}] 0 0
    foreach j {0 1} end [list [expr {$x - 1.0}] [expr {$x + 1.0}]] {
        colvia [column $name $j] $y
        hwire metal2 $y [column $name $j] $end 0.3
    }
}

# tap strip of type n or p along y, on local interconnect
proc tap {type x1 x2 y} {
    box values [um [expr {$x1 + 0.3}]] [um [expr {$y - 0.085}]] [um [expr {$x2 - 0.3}]] [um [expr {$y + 0.085}]]
    paint ${type}sc
    box values [um $x1] [um [expr {$y - 0.085}]] [um $x2] [um [expr {$y + 0.085}]]
    paint locali
    box values [um $x1] [um [expr {$y - 0.125}]] [um $x2] [um [expr {$y + 0.125}]]
    paint ${type}sd
}

proc res {name x y spec} {
    global dev
    dict with spec {}
    set kind [string map {. p} [format %.2f $w]]
    place [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind w $w l $l guard 0] $x $y
    set dev($name) [dict create x $x y $y head [expr {($l - 0.16) / 2.0 + 1.08}]]
}

# mim: (x, y) is the centre of the plate; the kit cell sits 0.73 um off it, its
# bottom-plate contact strip on the east side, or on the west side when flipped
proc mim {x y side {flip 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $side l $side]
    if {$flip} {
        place $cell [expr {$x - 0.73}] $y h
    } else {
        place $cell [expr {$x + 0.73}] $y
    }
}

snap internal
load split_draw
tech unlock *

# supply straps on metal4, with metal3 rails under them for zones A and B
rect metal4 0 [expr {$height - $strap}] $width $height
rect metal4 0 0 $width $strap
set vdd_rail [expr {$height - $strap / 2.0}]
set vss_rail [expr {$strap / 2.0}]
foreach y [list $vdd_rail $vss_rail] {
    hwire metal3 $y 1.8 85.0 2.4
    for {set x 3.0} {$x <= 84.0} {set x [expr {$x + 3.0}]} {
        via $x $y 3 4
        via $x [expr {$y - 0.7}] 3 4
        via $x [expr {$y + 0.7}] 3 4
    }
}

# output stage M7: sources on vdd, drains on vout
set nf 52
mos out pfet_01v8 $xb $out_y $size(load) $nf
set nets {}
for {set j 0} {$j <= $nf} {incr j} {lappend nets [expr {$j % 2 ? "vout" : "vdd"}]}
straps out $nets {vdd -3 vout 3} [list vdd [list [expr {$xb - 18}] [expr {$xb + 18}]] vout 90.6]
gate out 1 0 [expr {$nf - 1}] [expr {$xb + 12}]
gate out -1 0 [expr {$nf - 1}] 19.0 $null_x

# load pair M5/M6: drain columns alternate M5, M6 along the row. With 31 fingers each,
# a one-finger unit ends the row on either side, and alternation puts the two centroids
# 0.02 um apart where ABBA blocks would leave 1.3 um; M5's drains join its gate bars
set nf 62
mos load pfet_01v8 $xb $load_y $size(load) $nf
set nets {}
for {set j 0} {$j <= $nf} {incr j} {
    if {$j % 2} {
        lappend nets vdd
    } else {
        lappend nets [expr {$j % 4 == 0 ? "mirror" : "stage1"}]
    }
}
straps load $nets {vdd -3 stage1 0} [list vdd [list [expr {$xb - 18}] [expr {$xb + 18}]] stage1 [expr {$xb + 12}]]
set j 0
foreach net $nets {
    if {$net eq "mirror"} {
        bridge load $j 1
        bridge load $j -1
    }
    incr j
}
gate load 1 0 [expr {$nf - 1}]
gate load -1 0 [expr {$nf - 1}] [expr {$xb - 12}]
foreach side {-1 1} {
    set x [expr {$xb + $side * ([column load $nf] - $xb + 1.0)}]
    dummy load_dummy$side pfet_01v8 $x $load_y $size(load)
    colvia [column load_dummy$side 0] [expr {$load_y - 3}]
    hwire metal2 [expr {$load_y - 3}] [column load_dummy$side 0] [expr {$xb + $side * 18}] 0.4
}

# n-well of both stages, its tap ring on vdd
box values [um [expr {$xb - 23}]] [um 55.5] [um [expr {$xb + 23}]] [um 93.5]
sky130::nwell_draw
foreach x [list [expr {$xb - 18}] [expr {$xb + 18}]] {
    via $x 93.5 0 3
    vwire metal3 $x [expr {$load_y - 3}] $vdd_rail
    via $x [expr {$load_y - 3}] 2 3
    via $x [expr {$out_y - 3}] 2 3
}
via $xb 93.5 0 3
vwire metal3 $xb 93.5 $vdd_rail

# tap strip between the rows, for latch-up distance
tap n [expr {$xb - 23}] [expr {$xb + 23}] 74.0
foreach x [list [expr {$xb - 18}] [expr {$xb + 18}]] {
    via $x 74.0 0 3
}

# input pair M3/M4: sources on tail, units of two fingers on a shared drain in the
# order ABBA ABBA ABBA ABBA; A gates on the top bar, B gates on the bottom bar
set nf 32
mos pair nfet_01v8_lvt $xb $pair_y $size(pair) $nf
set nets {}
for {set j 0} {$j <= $nf} {incr j} {
    if {$j % 2 == 0} {
        lappend nets tail
    } else {
        lappend nets [expr {(($j - 1) / 2) % 4 in {0 3} ? "mirror" : "stage1"}]
    }
}
straps pair $nets {tail -3 mirror 0 stage1 3} \
    [list tail [list [expr {$xb - 6}] [expr {$xb + 6}]] mirror [expr {$xb - 12}] stage1 [expr {$xb + 12}]]
for {set unit 0} {$unit < 16} {incr unit} {
    set role [expr {$unit % 4 in {0 3} ? "A" : "B"}]
    set side [expr {$role eq "A" ? 1 : -1}]
    gate pair $side [expr {2 * $unit}] [expr {2 * $unit + 1}]
    bar pair [expr {-$side}] [expr {2 * $unit}] [expr {2 * $unit + 1}]
}
gate pair 1 0 1 42.0 [finger pair 31]
gate pair -1 2 3 42.0 [finger pair 29]
foreach side {-1 1} {
    set x [expr {$xb + $side * ([column pair $nf] - $xb + 1.0)}]
    dummy pair_dummy$side nfet_01v8_lvt $x $pair_y $size(pair)
}

# substrate ring of the pair, its dummies tied to it
box values [um [expr {$xb - 14.5}]] [um 38.8] [um [expr {$xb + 14.5}]] [um 53.3]
sky130::subconn_guard_draw
foreach side {-1 1} {
    set x [expr {$xb + $side * ([column pair $nf] - $xb + 1.0)}]
    set ring [expr {$xb + $side * 14.5}]
    rect metal1 [expr {min($x, $ring)}] [expr {[bar_y pair_dummy$side 1] - 0.15}] \
        [expr {max($x, $ring)}] [expr {[bar_y pair_dummy$side 1] + 0.15}]
    via $ring [bar_y pair_dummy$side 1] 0 1
}

# mirror and tail sink M1/M2: three rows of 24 fingers, sources on vss; M1 is the
# centre drain column of the middle row, joined to the gate bars
set nf 24
set row 0
foreach y $mirror_rows {
    mos mirror$row nfet_01v8 $xb $y $size(mirror) $nf
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {
        if {$j % 2 == 0} {
            lappend nets vss
        } elseif {$row == 1 && $j == $nf / 2 + 1} {
            lappend nets nbias
        } else {
            lappend nets tail
        }
    }
    straps mirror$row $nets {vss -1.2 tail 1.2} [list vss [list [expr {$xb - 14}] [expr {$xb + 14}]]]
    if {$row == 1} {
        bridge mirror$row [expr {$nf / 2 + 1}] 1
    }
    gate mirror$row 1 0 [expr {$nf - 1}] 36.0
    gate mirror$row -1 0 [expr {$nf - 1}] 36.0
    incr row
}
hwire metal2 [expr {[lindex $mirror_rows 2] - 1.2}] 4.0 [column mirror2 0] 0.4

# second-stage sink M8: two rows of 30 fingers, drains on vout
set nf 30
set row 0
foreach y $sink_rows {
    mos sink$row nfet_01v8 $xb $y $size(mirror) $nf
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {lappend nets [expr {$j % 2 ? "vout" : "vss"}]}
    straps sink$row $nets {vss -1.2 vout 1.2} [list vss [expr {$xb - 14}] vout 90.6]
    gate sink$row 1 0 [expr {$nf - 1}] 36.0
    gate sink$row -1 0 [expr {$nf - 1}] 36.0
    incr row
}
box values [um [expr {$xb - 23}]] [um 4.6] [um [expr {$xb + 23}]] [um 37.0]
sky130::subconn_guard_draw
tap p [expr {$xb - 23}] [expr {$xb + 23}] 24.0

# vertical wiring of zone B on metal3
foreach x [list [expr {$xb - 6}] $xb [expr {$xb + 6}]] {
    vwire metal3 $x [expr {$pair_y - 3}] [expr {[lindex $mirror_rows 0] + 1.2}]
    via $x [expr {$pair_y - 3}] 2 3
    foreach y $mirror_rows {
        via $x [expr {$y + 1.2}] 2 3
    }
}
foreach x [list [expr {$xb - 14}] [expr {$xb + 14}]] top [list 38.8 [expr {[lindex $sink_rows 1] - 1.2}]] {
    vwire metal3 $x $vss_rail $top
    foreach y [concat $mirror_rows $sink_rows] {
        via $x [expr {$y - 1.2}] 2 3
    }
    via $x 4.6 0 3
    via $x 24.0 0 3
}
via [expr {$xb - 14}] 38.8 0 3
set x 36.0
vwire metal3 $x [bar_y mirror0 -1] [bar_y sink1 1]
foreach y [concat $mirror_rows $sink_rows] {
    via $x [expr {$y - [get mirror0 pad] - 0.22}] 2 3
    via $x [expr {$y + [get mirror0 pad] + 0.22}] 2 3
}
set x [expr {$xb - 12}]
vwire metal3 $x $pair_y [bar_y load -1]
via $x $pair_y 2 3
via $x [bar_y load -1] 2 3
set x [expr {$xb + 12}]
vwire metal3 $x [expr {$pair_y + 3}] [bar_y out 1]
foreach y [list [expr {$pair_y + 3}] $load_y [bar_y out -1] [bar_y out 1]] {
    via $x $y 2 3
}

# miller capacitor C1: two columns of three plates, bottom plates (vout) joined on
# metal3, top plates (comp) on metal4; the top plates cross between the rows, clear
# of the west column's contact strips
foreach cx $cap_x {
    foreach cy $cap_y {
        mim $cx $cy $size(c_miller)
    }
}
set west [lindex $cap_x 0]
set east [lindex $cap_x 1]
rect metal3 [expr {$west - 15.7}] [expr {[lindex $cap_y 0] - 15.2}] \
    [expr {$east + 16.66}] [expr {[lindex $cap_y 2] + 15.2}]
foreach cx $cap_x {
    vwire metal4 $cx [lindex $cap_y 0] [lindex $cap_y 2] 4.0
}
foreach low [lrange $cap_y 0 1] high [lrange $cap_y 1 2] {
    hwire metal4 [expr {($low + $high) / 2.0}] $west $east 0.5
}
set comp_y [expr {$null_y + ([dict get $size(r_null) l] - 0.16) / 2.0 + 1.08}]
hwire metal4 $comp_y $null_x [expr {$west - 14}] 1.0
foreach y [concat [list [expr {$out_y + 3}]] [lmap row $sink_rows {expr {$row + 1.2}}]] {
    via 90.6 $y 2 3
}

# nulling resistor R1 beside the second stage: comp on top, stage1 below
res null $null_x $null_y $size(r_null)
via $null_x $comp_y 1 4
square metal3 $null_x $comp_y 0.3
via $null_x [bar_y out -1] 1 2

# R2/R3: dummy, R2, R3, R3, R2, dummy, dummies on vss. Each resistor is two segments
# in series that meet at the bottom, and both end at vminus on top. The split adds one
# contact head (about 115 ohm, 1.4 %) to each alike, so their ratio holds
set k 0
foreach x $res_x {
    res r$k $x $res_y $size(r_in)
    incr k
}
set head [dict get $dev(r0) head]
set top [expr {$res_y + $head}]
set bottom [expr {$res_y - $head}]
set vss_track [expr {[lindex $mirror_rows 2] - 1.2}]
foreach k {0 5} {
    set x [lindex $res_x $k]
    vwire metal1 $x $top $vss_track 0.8
    via $x $vss_track 1 2
}
hwire metal1 $bottom [lindex $res_x 2] [lindex $res_x 3] 1.0
hwire metal1 $top [lindex $res_x 3] [lindex $res_x 4] 1.0
foreach k {1 4} {
    via [lindex $res_x $k] $bottom 1 2
}
hwire metal2 $bottom [lindex $res_x 1] [lindex $res_x 4] 0.6

# vminus from the resistor heads to the pair's A gates; C2 below, top plate on vminus
set vminus_y [bar_y pair 1]
via [lindex $res_x 4] $top 1 3
vwire metal3 [lindex $res_x 4] $top $vminus_y
hwire metal3 $vminus_y [lindex $res_x 4] 42.0
via 42.0 $vminus_y 2 3
mim 25.0 11.0 $size(c_minus) 1
rect metal3 20.0 $vss_rail 29.0 8.0
hwire metal4 11.0 25.0 31.5 1.0
vwire metal4 31.5 11.0 $vminus_y 1.0
via 31.5 $vminus_y 3 4

# ports, the supplies as straps and the rest on the west edge
tag vdd metal4 0 [expr {$height - $strap}] $width $height 1
tag vss metal4 0 0 $width $strap 2
pin ib 3
pin en 4
pin vin 5
pin vref 6
pin vout 7
pin vfb 8

set y [dict get $pin_y vin]
hwire metal3 $y 0.2 [lindex $res_x 1]
vwire metal3 [lindex $res_x 1] $y $top
via [lindex $res_x 1] $top 1 3
set y [dict get $pin_y vfb]
hwire metal3 $y 0.2 [lindex $res_x 2]
vwire metal3 [lindex $res_x 2] $y $top
via [lindex $res_x 2] $top 1 3
set y [dict get $pin_y vref]
hwire metal3 $y 0.2 42.0
via 42.0 [bar_y pair -1] 2 3
vwire metal3 42.0 $y [bar_y pair -1]
set y [dict get $pin_y vout]
hwire metal3 $y 0.2 33.0
via 33.0 $y 2 3
hwire metal2 $y 33.0 [column sink1 1]

# enable logic: M9, M12 and M10 at the bottom of zone A, M11 and M13 in their own n-well at the top
set logic_y 12.0
single m9  nfet_01v8_lvt 7.0  $logic_y $size(switch) 1
single m12 nfet_01v8     10.5 $logic_y $size(logic) 1
single m10 nfet_01v8     14.0 $logic_y $size(logic) 1
box values [um 5.0] [um 9.2] [um 16.0] [um 14.8]
sky130::subconn_guard_draw
foreach x {9.5 13.0} {
    via $x $logic_y 1 2
    vwire metal1 $x $logic_y 9.2 0.3
    via $x 9.2 0 1
}
via 9.0 9.2 0 3
vwire metal3 9.0 9.2 $vss_rail

# nbias: M9's source, M10's drain, the mirror's bottom gate bus
set nbias_y [bar_y mirror0 -1]
vwire metal2 6.0 $logic_y 10.0 0.3
hwire metal2 10.0 6.0 16.5 0.3
vwire metal2 15.0 $logic_y 10.0 0.3
vwire metal2 16.5 10.0 $nbias_y 0.3
hwire metal2 $nbias_y 16.5 36.0 0.44

# ib to M9's drain
set y [dict get $pin_y ib]
vwire metal2 8.0 $logic_y $y 0.3
via 8.0 $y 2 3
hwire metal3 $y 0.2 8.0

# en: pin, M9 and M12 gates, then up the west side to M11 and M13
set y [dict get $pin_y en]
hwire metal3 $y 0.2 $en_x
via $en_x $y 2 3
vwire metal2 $en_x $y 87.0
via $en_x 14.0 2 3
hwire metal3 14.0 $en_x 10.5
foreach x {7.0 10.5} name {m9 m12} {
    vwire metal2 $x [bar_y $name 1] 14.0 0.3
    via $x 14.0 2 3
}

# en_n: M12's drain and M10's gate, up the west side to M11's drain
vwire metal2 11.5 $logic_y 15.5 0.3
vwire metal2 14.0 [bar_y m10 1] 15.5 0.3
hwire metal2 15.5 11.5 14.0 0.3
via 11.5 15.5 2 3
hwire metal3 15.5 $en_n_x 11.5
via $en_n_x 15.5 2 3
vwire metal2 $en_n_x 15.5 91.0

set top_y 89.0
single m11 pfet_01v8 12.0 $top_y $size(logic) -1
single m13 pfet_01v8 18.0 $top_y $size(logic) -1
box values [um 9.5] [um 86.0] [um 21.0] [um 92.5]
sky130::nwell_draw
foreach x {11.0 17.0} {
    via $x $top_y 1 2
    vwire metal1 $x $top_y 92.5 0.3
    via $x 92.5 0 1
}
foreach x {10.0 20.0} {
    via $x 92.5 0 3
    vwire metal3 $x 92.5 $vdd_rail
}
hwire metal2 87.0 $en_x 18.0 0.4
foreach x {12.0 18.0} name {m11 m13} {
    vwire metal2 $x [bar_y $name -1] 87.0 0.3
}
vwire metal2 13.0 $top_y 91.0 0.3
via 13.0 91.0 2 3
hwire metal3 91.0 $en_n_x 13.0
via $en_n_x 91.0 2 3

# stage1 from M13's drain to the output stage's bottom gate bus
vwire metal2 19.0 $top_y [bar_y out -1] 0.4

# inner net names
tag stage1 metal2 [expr {$xb + 11.6}] [expr {$load_y - 0.2}] [expr {$xb + 12.4}] [expr {$load_y + 0.2}]
tag mirror metal2 [expr {$xb - 12.4}] [expr {$pair_y - 0.2}] [expr {$xb - 11.6}] [expr {$pair_y + 0.2}]
tag tail metal3 [expr {$xb - 0.2}] 30.0 [expr {$xb + 0.2}] 30.8
tag vminus metal3 35.0 [expr {$vminus_y - 0.2}] 36.0 [expr {$vminus_y + 0.2}]
tag nbias metal2 20.0 [expr {$nbias_y - 0.2}] 21.0 [expr {$nbias_y + 0.2}]
tag comp metal4 [expr {$null_x + 0.5}] [expr {$comp_y - 0.3}] [expr {$null_x + 1.5}] [expr {$comp_y + 0.3}]
tag en_n metal2 [expr {$en_n_x - 0.2}] 50.0 [expr {$en_n_x + 0.2}] 51.0

tech revert

# one flat cell, so the .mag needs none of the generator cells beside it
select top cell
flatten split
load split
save split
gds write split
quit -noprompt
