# magic -dnull -noconsole -rcfile $MAGICRC ../../layout/ifbuf.tcl, run from build/layout, writes ifbuf.mag and ifbuf.gds there

# sizes (um): each pair device as two halves of six fingers, the tail as the schematic's 2 um units
array set size {
    pair      {w 8    l 0.2  nf 6}
    pair_dum  {w 8    l 0.2  nf 1}
    tail      {w 2    l 0.25 nf 50}
    ref       {w 2    l 0.25 nf 1}
    off       {w 1    l 0.15 nf 1}
    inv_n     {w 0.42 l 0.15 nf 1}
    inv_p     {w 0.84 l 0.15 nf 1}
    r_load    {w 5.73 l 8.25}
    c_out     {w 7.1  l 7.1  cover 10}
    c_neutral {w 3.7  l 3.7  cover 20}
}

# floorplan (um)
set edge      16.7
set top       24.2
set bottom    -33.0
set band      3.0
set pair_y    0
set strap_y   {tail -2.5 out_n 0 out_p 2.5}
set bus_y     {in_p -6.6 in_n -8.1 out_n 6.6 out_p 8.6}
set r_y       14.4
set tail_rows {-11.4 -15.0 -18.6}
set bias_y    -24.0
set track_y   {ib -26.8 disable -27.6 en -28.4 vdd -29.2 vss -31.5}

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

    # a metal3 landing with no wire of its own needs the layer's minimum area
    if {$a < 3 && $b > 3} {
        square metal3 $x $y 0.25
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

# single-finger device: source and drain to stubs at the ring sides, gate below;
# all three drop on metal3 to the tracks under the bias row, vss to the strap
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
        if {$net eq "vss"} {
            via $xx $ty 3 4
        } else {
            via $xx $ty 2 3
        }
    }
}

proc res {name x y spec {orient 0}} {
    global dev
    dict with spec {}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 w $w l $l guard 0]
    place $name $cell $x $y $orient
    set dev($name) [dict create head [expr {($l - 0.16) / 2.0 + 1.08}]]
}

# mim: (x, y) is the centre of the capacitor; the kit cell sits 0.73 um off it,
# its bottom-plate contact strip on the side facing the axis. The top plate is
# contacted along a central strip only: extraction counts metal4 over the
# bottom plate as capacitance although the top plate screens it
proc mim {name x y spec {flip 0}} {
    global dev
    dict with spec {}
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l ccov $cover]
    if {$flip} {
        place $name $cell [expr {$x - 0.73}] $y h
    } else {
        place $name $cell [expr {$x + 0.73}] $y
    }
    set dev($name) [dict create top [expr {$w / 2.0 - 0.195}] \
        inner [expr {$w / 2.0 + 0.2}] outer [expr {$w / 2.0 + 1.66}] half [expr {$l / 2.0 + 0.2}]]
}

snap internal
load ifbuf_draw
tech unlock *

# input pair: halves in the order dummy, Minp, Minn, Minn, Minp, dummy, in a substrate ring
foreach offset {-8.45 -5.85 -1.95 1.95 5.85 8.45} role {dum a b b a dum} index {0 1 2 3 4 5} {
    set name pair_$index
    set x $offset
    if {$role eq "dum"} {
        mos $name nfet $x $pair_y $size(pair_dum)
        rect metal1 [expr {$x - 0.375}] [expr {$pair_y + 3.7}] [expr {$x + 0.375}] [expr {$pair_y + 4.39}]
        vwire metal1 $x [expr {$pair_y + 4.3}] [expr {$pair_y + 5.2}] 0.29
        via $x [expr {$pair_y + 5.2}] 0 1
        continue
    }
    mos $name nfet $x $pair_y $size(pair)
    set drain [dict get $strap_y [expr {$role eq "a" ? "out_n" : "out_p"}]]
    foreach j {0 2 4 6} {
        colvia [column $name $j] [dict get $strap_y tail]
    }
    foreach j {1 3 5} {
        colvia [column $name $j] $drain
    }

    # the gate strap runs over a source column, clear of the middle drain column
    set stack [get $name stack]
    set bus [dict get $bus_y [expr {$role eq "a" ? "in_p" : "in_n"}]]
    set gate_x [column $name [expr {$x > 0 ? 4 : 2}]]
    via $gate_x [expr {$pair_y + $stack}] 1 3
    via $gate_x [expr {$pair_y - $stack}] 1 3
    vwire metal3 $gate_x [expr {$pair_y + $stack}] $bus
    via $gate_x $bus 2 3
}
hwire metal2 [dict get $strap_y tail] -7.6 7.6 0.5
hwire metal2 [dict get $strap_y out_p] -2.93 2.93 0.5
tag tail metal2 -0.6 [expr {[dict get $strap_y tail] - 0.25}] 0.6 [expr {[dict get $strap_y tail] + 0.25}]
box values [um -9.8] [um [expr {$pair_y - 5.2}]] [um 9.8] [um [expr {$pair_y + 5.2}]]
sky130::subconn_guard_draw

# drains up to the output tracks; each Minp half goes up on its own, so out_n
# crosses no Minn finger
foreach x {-3.9 3.9} {
    hwire metal2 [dict get $strap_y out_n] $x [expr {$x > 0 ? 7.32 : -7.32}] 0.5
    via $x [dict get $strap_y out_n] 2 3
    vwire metal3 $x [dict get $strap_y out_n] [dict get $bus_y out_n]
    via $x [dict get $bus_y out_n] 2 3
}
foreach x {-0.9 0.9} {
    via $x [dict get $strap_y out_p] 2 3
    vwire metal3 $x [dict get $strap_y out_p] [dict get $bus_y out_p]
    via $x [dict get $bus_y out_p] 2 3
}

# inputs below the pair and outputs above it, each pair on tracks of one length
foreach net {in_p in_n} {
    hwire metal2 [dict get $bus_y $net] [expr {-$edge + 0.2}] 13.9
}
foreach net {out_n out_p} {
    hwire metal2 [dict get $bus_y $net] -10.9 [expr {$edge - 0.2}]
}
foreach {net side port} {in_p -1 5 in_n -1 6 out_p 1 7 out_n 1 8} {
    set y [dict get $bus_y $net]
    set x [expr {$side * ($edge - 0.5)}]
    via $x $y 2 3
    tag $net metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}] $port
}

# neutralisation capacitors beside the pair: top plate on the input, bottom plate on the opposite output
foreach {side name input output} {-1 cnp in_p out_p 1 cnn in_n out_n} {
    set cx [expr {$side * 13.7}]
    mim $name $cx $pair_y $size(c_neutral) [expr {$side > 0}]
    set bus [dict get $bus_y $input]
    vwire metal4 $cx $pair_y $bus
    via $cx $bus 2 4
    set strip [expr {$cx - $side * ([dict get $dev($name) outer] - 0.45)}]
    set bus [dict get $bus_y $output]
    vwire metal3 $strip $pair_y $bus
    via $strip $bus 2 3
}

# load resistors with the output capacitor between them
mim cout 0 $r_y $size(c_out)
vwire metal4 0 $r_y [dict get $bus_y out_p]
via 0 [dict get $bus_y out_p] 2 4
set strip [expr {[dict get $dev(cout) outer] - 0.45}]
vwire metal3 $strip $r_y [dict get $bus_y out_n]
via $strip [dict get $bus_y out_n] 2 3
set vdd_y [expr {$top - $band / 2.0}]
foreach {side net} {-1 out_p 1 out_n} {
    set x [expr {$side * 9.0}]
    res r$net $x $r_y $size(r_load)
    set head [dict get $dev(r$net) head]
    vwire metal1 $x [expr {$r_y - $head}] [dict get $bus_y $net] 0.34
    via $x [dict get $bus_y $net] 1 2
    vwire metal1 $x [expr {$r_y + $head}] $vdd_y 0.34
    via $x $vdd_y 1 4
}

# tail: rows of the schematic's units on the axis, gates from the west end
set ring_x 14.3
foreach y $tail_rows {
    mos tail$y nfet 0 $y $size(tail)
    for {set j 0} {$j <= [get tail$y nf]} {incr j} {
        colvia [column tail$y $j] [expr {$y + ($j % 2 ? 0.5 : -0.5)}]
    }
    hwire metal2 [expr {$y + 0.5}] -13.5 13.5
    hwire metal2 [expr {$y - 0.5}] [expr {-$ring_x}] $ring_x
    via [expr {-$ring_x}] [expr {$y - 0.5}] 0 2
    via $ring_x [expr {$y - 0.5}] 0 2
    set pad [get tail$y pad]
    via -13.0 [expr {$y + $pad + 0.22}] 1 3
    via -13.0 [expr {$y - $pad - 0.22}] 1 3
}
set first [lindex $tail_rows 0]
set last [lindex $tail_rows end]
box values [um [expr {-$ring_x}]] [um [expr {$last - 2.2}]] [um $ring_x] [um [expr {$first + 2.2}]]
sky130::subconn_guard_draw

# pair ring to the tail ring, tail gates to ib, tail and vss straps
foreach x {-9.0 9.0} {
    vwire locali $x [expr {$pair_y - 5.2}] [expr {$first + 2.2}] 0.5
}
vwire metal3 -13.0 [expr {$first + 1.38}] [dict get $track_y ib]
via -13.0 [dict get $track_y ib] 2 3
foreach x {-7.6 -3.9 0 3.9 7.6} {
    via $x [dict get $strap_y tail] 2 3
    vwire metal3 $x [dict get $strap_y tail] [expr {$last + 0.5}]
    foreach y $tail_rows {
        via $x [expr {$y + 0.5}] 2 3
    }
}
foreach x {1.95 5.85 9.75 11.7} {
    vwire metal3 $x [expr {$first - 0.5}] [dict get $track_y vss]
    foreach y $tail_rows {
        via $x [expr {$y - 0.5}] 2 3
    }
    via $x [dict get $track_y vss] 3 4
}

# bias: tail reference, its disable switch and the enable inverter
mos ref   nfet -11.0 $bias_y $size(ref) 1
mos off   nfet -8.4  $bias_y $size(off) 1
mos inv_n nfet -5.8  $bias_y $size(inv_n) 1
mos inv_p pfet -2.6  $bias_y $size(inv_p) 1
drop ref   vss ib ib 1
drop off   vss disable ib 1
drop inv_n vss en disable 1
drop inv_p vdd en disable 1
foreach {net x1 x2} [list ib [expr {-$edge + 0.2}] -7.4 disable -9.2 -1.8 en [expr {-$edge + 0.2}] -2.6 vdd -3.4 16.1] {
    hwire metal2 [dict get $track_y $net] $x1 $x2
}
tag disable metal2 -5.0 [expr {[dict get $track_y disable] - 0.2}] -4.0 [expr {[dict get $track_y disable] + 0.2}]
foreach {net port} {ib 3 en 4} {
    set y [dict get $track_y $net]
    via [expr {-$edge + 0.5}] $y 2 3
    tag $net metal3 [expr {-$edge}] [expr {$y - 0.5}] [expr {-$edge + 1}] [expr {$y + 0.5}] $port
}

# supply straps; vdd reaches the inverter down the east side on metal4
vwire metal4 16.1 [dict get $track_y vdd] [expr {$top - $band}]
via 16.1 [dict get $track_y vdd] 2 4
tag vdd metal4 [expr {-$edge}] [expr {$top - $band}] $edge $top 1
tag vss metal4 [expr {-$edge}] $bottom $edge [expr {$bottom + $band}] 2

tech revert

# one flat cell, so the .mag needs none of the generator cells beside it
select top cell
flatten ifbuf
load ifbuf
save ifbuf
gds write ifbuf
quit -noprompt
