# magic -dnull -noconsole -rcfile $MAGICRC ../../layout/mixer.tcl, run from build/layout, writes mixer.mag and mixer.gds there

# sizes (um): the quad and RF halves are half of each schematic device
array set size {
    quad     {w 4    l 0.15 nf 2}
    quad_dum {w 4    l 0.15 nf 1}
    rf       {w 8    l 0.15 nf 3}
    rf_dum   {w 8    l 0.15 nf 1}
    tail     {w 14   l 0.25 nf 20}
    ref      {w 2    l 0.25 nf 1}
    off      {w 1    l 0.15 nf 1}
    inv_n    {w 0.42 l 0.15 nf 1}
    inv_p    {w 0.84 l 0.15 nf 1}
    pmirror  {w 4    l 0.5  nf 1}
    replica  {w 1    l 0.15 nf 1}
    r_load   {w 5.73 l 2.3}
    r_ladder {w 1    l 1.52}
    r_gate   {w 0.35 l 19.5}
    r_rep    {w 1    l 30}
    c_ladder {w 12.6 l 12.6}
    c_couple {w 4.1  l 4.1}
    c_shunt  {w 5.9  l 5.9}
}

# floorplan (um)
set island   11.5
set quad_y   0
set rf_y     -12
set tail_y   -27
set bias_y   -27
set lo_y     {lo_p 6.2 lo_n 7.0}
set gate_y   {gate_p -18.2 gate_n -19.0}
set drain_y  8.0
set vdd_y    23.5
set track_y  {ib -36.5 disable -37.3 en -38.1 pmirror -38.9 rf_bias -39.7 replica -40.5 vdd -41.3 vss -42.5}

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

# metal1 to metal2 on a diffusion column, narrow across the column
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

proc place {name cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

# a transistor from the kit's generator, with the finger pitch and pad rows
# that the generator draws, for wiring
proc mos {name type x y spec {guard 0}} {
    global dev
    dict with spec {}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard $guard]
    place $name $cell $x $y
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max($l + 0.29, 0.48)}]
    }
    set columns {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x + ($j - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$x + ($i - ($nf - 1) / 2.0) * $pitch}]
    }
    set shift [expr {$type eq "pfet" ? 0.045 : 0.0}]
    set pad [expr {$w / 2.0 + 0.16 + $shift}]
    set dev($name) [dict create x $x y $y w $w l $l nf $nf columns $columns gates $gates \
        pad $pad stack [expr {$pad + 0.24}] \
        ring_x [expr {($nf == 1 ? $l / 2.0 + 0.145 : $nf / 2.0 * $pitch) + 0.57}] \
        ring_y [expr {$w / 2.0 + 0.785 + $shift}]]

    # the generator contacts alternate fingers at alternate ends; poly bars join
    # every finger at both ends, because gate resistance is in no model here
    set polyhalf [expr {max($l / 2.0, 0.165)}]
    set padhalf [expr {max($l / 2.0 - 0.02, 0.145)}]
    set first [lindex $gates 0]
    set last [lindex $gates end]
    foreach side {1 -1} {
        if {$nf > 1} {
            rect poly [expr {$first - $polyhalf}] [expr {$y + $side * ($pad - 0.05)}] \
                [expr {$last + $polyhalf}] [expr {$y + $side * ($pad + 0.28)}]
        }
        rect metal1 [expr {$first - $padhalf}] [expr {$y + $side * $pad}] \
            [expr {$last + $padhalf}] [expr {$y + $side * ($pad + 0.44)}]
    }
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc column {name j} {
    return [lindex [get $name columns] $j]
}

# shorted dummy: gate, drain and source joined at the top, then to the strap below
proc dummy {name strap_y} {
    set x [get $name x]
    set y [get $name y]
    set edge [expr {[column $name 1] - $x + 0.115}]
    rect metal1 [expr {$x - $edge}] [expr {$y + [get $name w] / 2.0 - 0.3}] \
        [expr {$x + $edge}] [expr {$y + [get $name pad] + 0.23}]
    colvia [column $name 0] $strap_y
}

# single-finger device: source and drain to stubs at the ring sides, gate below;
# all three drop on metal3 to the tracks under the bias row
proc drop {name source gate drain {body 0}} {
    global track_y
    set x [get $name x]
    set y [get $name y]
    set ring [get $name ring_x]
    set left [expr {$x - $ring}]
    set right [expr {$x + $ring}]
    colvia [column $name 0] $y
    colvia [column $name 1] $y
    rect metal2 [expr {[column $name 0] + 0.13}] [expr {$y - 0.16}] $left [expr {$y + 0.16}]
    rect metal2 [expr {[column $name 1] - 0.13}] [expr {$y - 0.16}] $right [expr {$y + 0.16}]
    if {$body} {
        via $left $y 0 3
    } else {
        via $left $y 2 3
    }
    via $right $y 2 3
    set gy [expr {$y - [get $name stack]}]
    via $x $gy 1 3
    foreach {xx yy net} [list $left $y $source $x $gy $gate $right $y $drain] {
        set ty [dict get $track_y $net]
        vwire metal3 $xx $yy $ty
        via $xx $ty 2 3
    }
}

proc res {name x y spec {orient 0}} {
    global dev
    dict with spec {}
    set kind [expr {$w == 5.73 ? "5p73" : "0p35"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$kind w $w l $l guard 0]
    place $name $cell $x $y $orient
    set dev($name) [dict create head [expr {($l - 0.16) / 2.0 + 1.08}]]
}

# mim: (x, y) is the centre of the capacitor; the kit cell sits 0.73 um off it,
# its bottom-plate contact strip on the side facing the axis
proc mim {name x y spec {flip 0}} {
    global dev
    dict with spec {}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    if {$flip} {
        place $name $cell [expr {$x - 0.73}] $y h
    } else {
        place $name $cell [expr {$x + 0.73}] $y
    }
    set dev($name) [dict create top [expr {$w / 2.0 - 0.195}] \
        inner [expr {$w / 2.0 + 0.2}] outer [expr {$w / 2.0 + 1.66}] half [expr {$l / 2.0 + 0.2}]]
}

snap internal
load mixer_draw
tech unlock *

# quad: one isolated p-well a pair, dummies at both ends
foreach {side source a_gate a_drain b_gate b_drain} {
    -1 source_p lo_p drain_p lo_n drain_n
     1 source_n lo_p drain_n lo_n drain_p
} {
    set cx [expr {$side * $island}]
    foreach offset {-5 -3 -1 1 3 5} role {dum a b b a dum} {
        set name q${source}_[expr {$offset + 5}]
        if {$role eq "dum"} {
            mos $name nfet [expr {$cx + $offset}] $quad_y $size(quad_dum)
            dummy $name [expr {$quad_y - 1.2}]
            continue
        }
        mos $name nfet [expr {$cx + $offset}] $quad_y $size(quad)
        set drain [set ${role}_drain]
        set gate [set ${role}_gate]
        colvia [column $name 0] [expr {$quad_y - 1.2}]
        colvia [column $name 2] [expr {$quad_y - 1.2}]
        colvia [column $name 1] [expr {$quad_y + ($drain eq "drain_p" ? 0 : 1.2)}]
        set x [get $name x]
        set stack [get $name stack]
        via $x [expr {$quad_y + $stack}] 1 3
        via $x [expr {$quad_y - $stack}] 1 3
        set bus [dict get $lo_y $gate]
        vwire metal3 $x [expr {$quad_y - $stack}] $bus
        via $x $bus 2 3
    }

    # body ring on the pair's sources, deep n-well ring on vdd
    box values [um [expr {$cx - 6.6}]] [um [expr {$quad_y - 3.2}]] \
        [um [expr {$cx + 6.6}]] [um [expr {$quad_y + 3.2}]]
    sky130::subconn_guard_draw
    box values [um [expr {$cx - 8.35}]] [um [expr {$quad_y - 4.95}]] \
        [um [expr {$cx + 8.35}]] [um [expr {$quad_y + 4.95}]]
    sky130::deep_nwell_draw
    hwire metal2 [expr {$quad_y - 1.2}] [expr {$cx - 6.6}] [expr {$cx + 6.6}]
    via [expr {$cx - 6.6}] [expr {$quad_y - 1.2}] 0 2
    via [expr {$cx + 6.6}] [expr {$quad_y - 1.2}] 0 2
    set tie [expr {$cx + $side * 8.38}]
    via $tie $quad_y 0 3
    vwire metal3 $tie $quad_y $vdd_y
    via $tie $vdd_y 2 3
    tag $source metal2 [expr {$cx - 0.5}] [expr {$quad_y - 1.4}] [expr {$cx + 0.5}] [expr {$quad_y - 1.0}]

    # sources down to the RF pair
    foreach offset {2 4} {
        set x [expr {$cx - $side * $offset}]
        set strap [expr {$rf_y + ($source eq "source_p" ? 0 : 2.5)}]
        via $x [expr {$quad_y - 1.2}] 2 3
        vwire metal3 $x [expr {$quad_y - 1.2}] $strap
        via $x $strap 2 3
    }
}
hwire metal2 $quad_y -14.6 14.6
hwire metal2 [expr {$quad_y + 1.2}] -14.6 14.6
foreach {net y} $lo_y {
    hwire metal2 $y -17 17
}
tag lo_p metal2 -17.0 [expr {[dict get $lo_y lo_p] - 0.2}] -16.4 [expr {[dict get $lo_y lo_p] + 0.2}] 5
tag lo_n metal2 16.4 [expr {[dict get $lo_y lo_n] - 0.2}] 17.0 [expr {[dict get $lo_y lo_n] + 0.2}] 6

# drains up to the loads and the ladder
set cd_y 16.4
set r_y 13
mim cd1 0 $cd_y $size(c_ladder)
via -1 $quad_y 2 3
vwire metal3 -1 $quad_y $drain_y
via -1 $drain_y 2 4
vwire metal4 -1 $drain_y [expr {$cd_y - [dict get $dev(cd1) top] + 0.6}]
via 1 [expr {$quad_y + 1.2}] 2 3
vwire metal3 1 [expr {$quad_y + 1.2}] [expr {$cd_y - [dict get $dev(cd1) half] + 0.6}]
via 1 $drain_y 2 3
foreach {side drain out} {-1 drain_p out_p 1 drain_n out_n} {
    set x1 [expr {$side * 11.5}]
    set x2 [expr {$side * 16.5}]
    res r1$side $x1 $r_y $size(r_load)
    res r2$side $x2 $r_y $size(r_ladder)
    hwire metal2 $drain_y [expr {$side * 1}] $x2
    tag $drain metal2 [expr {$side * 4}] [expr {$drain_y - 0.2}] [expr {$side * 5}] [expr {$drain_y + 0.2}]
    foreach x [list $x1 $x2] name [list r1$side r2$side] {
        set head [dict get $dev($name) head]
        via $x $drain_y 1 2
        vwire metal1 $x $drain_y [expr {$r_y - $head}] 0.34
    }
    set head [dict get $dev(r1$side) head]
    vwire metal1 $x1 [expr {$r_y + $head}] $vdd_y 0.34
    via $x1 $vdd_y 1 2
    set head [dict get $dev(r2$side) head]
    vwire metal1 $x2 [expr {$r_y + $head}] [expr {$r_y + $head + 2}] 0.34
    tag $out metal1 [expr {$x2 - 0.17}] [expr {$r_y + $head + 1.6}] [expr {$x2 + 0.17}] [expr {$r_y + $head + 2.17}] \
        [expr {$out eq "out_p" ? 9 : 10}]
}
hwire metal2 $vdd_y -23.9 23.9 1.0
tag vdd metal2 -0.5 [expr {$vdd_y - 0.5}] 0.5 [expr {$vdd_y + 0.5}] 1

# RF pair: ABBA with dummies, in its own substrate ring
set tail_strap [expr {$rf_y - 2.5}]
foreach offset {-6.5 -3.9 -1.3 1.3 3.9 6.5} role {dum a b b a dum} {
    set name rf_[expr {int(($offset + 6.5) / 2.6)}]
    set x $offset
    if {$role eq "dum"} {
        mos $name nfet $x $rf_y $size(rf_dum)
        rect metal1 [expr {$x - 0.335}] [expr {$rf_y + 3.7}] [expr {$x + 0.335}] [expr {$rf_y + 4.39}]
        vwire metal1 $x [expr {$rf_y + 4.3}] [expr {$rf_y + 5.2}] 0.29
        via $x [expr {$rf_y + 5.2}] 0 1
        continue
    }
    mos $name nfet $x $rf_y $size(rf)
    set drain [expr {$role eq "a" ? $rf_y : $rf_y + 2.5}]
    foreach j {0 2} {
        colvia [column $name $j] $tail_strap
    }
    foreach j {1 3} {
        colvia [column $name $j] $drain
    }
    set stack [get $name stack]
    set bus [dict get $gate_y [expr {$role eq "a" ? "gate_p" : "gate_n"}]]
    via $x [expr {$rf_y + $stack}] 1 3
    via $x [expr {$rf_y - $stack}] 1 3
    vwire metal3 $x [expr {$rf_y + $stack}] $bus
    via $x $bus 2 3
}
hwire metal2 $tail_strap -5.4 5.4 0.5
hwire metal2 $rf_y -9.5 4.62 0.5
hwire metal2 [expr {$rf_y + 2.5}] -4.62 9.5 0.5
tag tail metal2 -0.6 [expr {$tail_strap - 0.25}] 0.6 [expr {$tail_strap + 0.25}]
box values [um -8.0] [um [expr {$rf_y - 5.2}]] [um 8.0] [um [expr {$rf_y + 5.2}]]
sky130::subconn_guard_draw
hwire metal2 [dict get $gate_y gate_p] -19.0 3.9
hwire metal2 [dict get $gate_y gate_n] -1.3 19.0

# attenuators, mirrored about the axis
foreach {side gate rf port} {-1 gate_p rf_p 7 1 gate_n rf_n 8} {
    set flip [expr {$side > 0}]
    set cx [expr {$side * 14.5}]
    set cc [expr {$side > 0 ? "ccn" : "ccp"}]
    set cs [expr {$side > 0 ? "csn" : "csp"}]
    mim $cc $cx -9.0 $size(c_couple) $flip
    mim $cs $cx -16.0 $size(c_shunt) $flip
    set rail [expr {$side * 19.0}]
    set bus [dict get $gate_y $gate]
    via $rail $bus 2 3
    vwire metal3 $rail $bus -9.0
    tag $gate metal2 [expr {$rail - $side * 0.2}] [expr {$bus - 0.2}] [expr {$rail - $side * 1.0}] [expr {$bus + 0.2}]

    # coupling bottom plate and shunt top plate on the gate
    hwire metal3 -9.0 [expr {$side * 22.0}] [expr {$cx + $side * ([dict get $dev($cc) inner] - 0.3)}]
    via $rail -16.0 3 4
    hwire metal4 -16.0 $rail [expr {$cx + $side * ([dict get $dev($cs) top] - 0.5)}]

    # shunt bottom plate to the RF ring
    hwire metal3 -16.0 [expr {$cx - $side * ([dict get $dev($cs) outer] - 0.3)}] [expr {$side * 8.0}] 0.6
    via [expr {$side * 8.0}] -16.0 0 3

    # rf input on the coupling top plate
    hwire metal4 -9.0 [expr {$cx + $side * ([dict get $dev($cc) top] - 0.5)}] [expr {$side * 22.6}]
    tag $rf metal4 [expr {$side * 22.0}] -9.2 [expr {$side * 22.8}] -8.8 $port

    # gate bias resistor along the edge
    set rx [expr {$side * 22.0}]
    set head [expr {([dict get $size(r_gate) l] - 0.16) / 2.0 + 1.08}]
    set ry [expr {-9.0 - $head}]
    res rg$side $rx $ry $size(r_gate)
    via $rx -9.0 1 3
    via $rx [expr {$ry - $head}] 1 3
    vwire metal3 $rx [expr {$ry - $head}] [dict get $track_y rf_bias]
    via $rx [dict get $track_y rf_bias] 2 3
}

# tail source: wide fingers, gate from both sides
mos tail nfet 0 $tail_y $size(tail) 1
set ring [get tail ring_x]
set stack [get tail pad]
for {set j 0} {$j <= [get tail nf]} {incr j} {
    if {$j % 2} {
        colvia [column tail $j] [expr {$tail_y + 3}]
    } else {
        colvia [column tail $j] [expr {$tail_y - 3}]
    }
}
hwire metal2 [expr {$tail_y + 3}] -5.4 5.4 0.6
hwire metal2 [expr {$tail_y - 3}] [expr {-$ring}] $ring 0.6
foreach side {-1 1} {
    via [expr {$side * $ring}] [expr {$tail_y - 3}] 0 2
    set x [expr {$side * 6.55}]
    rect metal1 [expr {$side * 5.2}] [expr {$tail_y + $stack}] $x [expr {$tail_y + $stack + 0.44}]
    rect metal1 [expr {$side * 5.2}] [expr {$tail_y - $stack}] $x [expr {$tail_y - $stack - 0.44}]
    vwire metal1 $x [expr {$tail_y + $stack + 0.2}] [expr {$tail_y - 8.0}] 0.3
    via $x [expr {$tail_y - 8.0}] 1 3
    vwire metal3 $x [expr {$tail_y - 8.0}] [dict get $track_y ib]
    via $x [dict get $track_y ib] 2 3
    set x [expr {$side * 3.0}]
    via $x [expr {$tail_y - 3}] 2 3
    vwire metal3 $x [expr {$tail_y - 3}] [dict get $track_y vss]
    via $x [dict get $track_y vss] 2 3
}
foreach x {-5.2 0 5.2} {
    via $x $tail_strap 2 3
    via $x [expr {$tail_y + 3}] 2 3
    vwire metal3 $x $tail_strap [expr {$tail_y + 3}]
}

# RF ring to the tail ring on local interconnect
foreach x {-4.5 4.5} {
    vwire locali $x [expr {$rf_y - 5.2}] [expr {$tail_y + [get tail ring_y]}] 0.5
}

# bias: mirror, enable inverter and replica
mos ref   nfet -9.0  $bias_y $size(ref) 1
mos mir   nfet -11.6 $bias_y $size(ref) 1
mos off   nfet -14.2 $bias_y $size(off) 1
mos inv_n nfet -16.8 $bias_y $size(inv_n) 1
mos inv_p pfet 9.0   $bias_y $size(inv_p) 1
mos mp2   pfet 11.8  $bias_y $size(pmirror) 1
mos mp3   pfet 14.6  $bias_y $size(pmirror) 1
mos rep   nfet 17.4  $bias_y $size(replica) 1
rect nwell 7.945 [expr {$bias_y - 3.095}] 15.83 [expr {$bias_y + 3.095}]
drop ref   vss ib ib 1
drop mir   vss ib pmirror 1
drop off   vss disable ib 1
drop inv_n vss en disable 1
drop inv_p vdd en disable 1
drop mp2   vdd pmirror pmirror 1
drop mp3   vdd pmirror rf_bias 1
drop rep   replica rf_bias rf_bias

res rrep 0 -45 $size(r_rep) 90
set head [dict get $dev(rrep) head]
vwire metal1 [expr {-$head}] -45 [dict get $track_y vss] 0.34
via [expr {-$head}] [dict get $track_y vss] 1 2
vwire metal1 $head -45 [dict get $track_y replica] 0.34
via $head [dict get $track_y replica] 1 2

foreach {net y} $track_y {
    set width [expr {$net eq "vss" ? 0.8 : ($net eq "vdd" ? 0.6 : 0.4)}]
    set reach [expr {$net eq "vdd" ? 23.5 : ($net eq "rf_bias" ? 22.0 : 18.4)}]
    hwire metal2 $y [expr {-$reach}] $reach $width
    if {$net in {disable pmirror rf_bias replica}} {
        tag $net metal2 -5.0 [expr {$y - 0.2}] -4.0 [expr {$y + 0.2}]
    }
}
foreach x {-23.5 23.5} {
    vwire metal3 $x $vdd_y [dict get $track_y vdd]
    via $x $vdd_y 2 3
    via $x [dict get $track_y vdd] 2 3
}
set y [dict get $track_y vss]
tag vss metal2 -1.0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}] 2
set y [dict get $track_y ib]
tag ib metal2 -18.4 [expr {$y - 0.2}] -17.6 [expr {$y + 0.2}] 3
set y [dict get $track_y en]
tag en metal2 -18.4 [expr {$y - 0.2}] -17.6 [expr {$y + 0.2}] 4

tech revert

# one flat cell: the extraction then finds each isolated p-well under its devices,
# and the .mag needs none of the generator cells beside it
select top cell
flatten mixer
load mixer
save mixer
gds write mixer
quit -noprompt
