# magic -dnull -noconsole -rcfile $MAGICRC ../../layout/lorband_core.tcl, run from build/layout next to the six
# drawn cells, writes lorband_core.mag, lorband_core.gds and lorband_core.lef there

# floorplan (um): VCO_H above the mixer and VCO_L below it upside down, so both tanks face the mixer's
# sides; ifbuf mirrored at the west edge beside the mixer, so the IF pair and the IF pins stay short;
# east of a corridor of vertical metal 4 tracks, bias turned on its side with split above it
set vco_h_y   94.41
set vco_l_y   -115.35
set column_x  168.0
set channel   16.0
set track_x0  110.0
set track_pitch 2.4
set bridge_h  75.0
set bridge_l  103.0
set tank_width 3.0
set ifbuf_east -118.0
set ifbuf_y   5.0
set landing   -113.0

# corridor tracks, west to east; the supplies are wider
set tracks {vss vdd vtune vref ibias en_bias en_h en_l en_if ib_h ib_l ib_mix ib_split ib_if
    vbias_h vbias_l vtune_l}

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

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# stacked contacts from level a to level b (0 li, 1 metal1 ... 5 metal5)
proc via {x y a b} {
    set metal {locali metal1 metal2 metal3 metal4 metal5}
    set cut   {viali via1 via2 via3 via4}
    set cuthalf {0.085 0.13 0.14 0.16 0.59}
    set below {0.085 0.17 0.19 0.25 0.59}
    set above {0.145 0.17 0.25 0.2 0.8}
    for {set level $a} {$level < $b} {incr level} {
        square [lindex $metal $level] $x $y [lindex $below $level]
        square [lindex $metal [expr {$level + 1}]] $x $y [lindex $above $level]
    }
    for {set level $a} {$level < $b} {incr level} {
        square [lindex $cut $level] $x $y [lindex $cuthalf $level]
    }
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port > 0} {
        port make $port
        port use [expr {$name in {vdd vss} ? ($name eq "vdd" ? "power" : "ground") : "signal"}]
    }
}

# a cell's labelled nets from its .mag, as name -> {layer x y} in the cell's um
proc labels {cell} {
    set file [open $cell.mag]
    set scale 0.01
    set found [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x1 y1 x2 y2 name]} {
            dict set found $name [list $layer [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    close $file
    return $found
}

# a cell's bounding box in its own um, read with the cell loaded alone
proc bounds {cell} {
    load $cell
    select top cell
    set edges {}
    foreach value [box values] {lappend edges [expr {$value * 0.005}]}
    load lorband_core
    return $edges
}

# a cell's own point as the orientation that getcell takes turns it
proc turn {orient x y} {
    switch -- $orient {
        0   {return [list $x $y]}
        90  {return [list $y [expr {-$x}]]}
        180 {return [list [expr {-$x}] [expr {-$y}]]}
        270 {return [list [expr {-$y}] $x]}
        h   {return [list [expr {-$x}] $y]}
        v   {return [list $x [expr {-$y}]]}
    }
    error "unknown orientation $orient"
}

# a cell's bounding box turned, about its own origin
proc outline {cell orient} {
    lassign [bounds $cell] left bottom right top
    set xs {}
    set ys {}
    foreach {x y} [list $left $bottom $left $top $right $bottom $right $top] {
        lassign [turn $orient $x $y] tx ty
        lappend xs $tx
        lappend ys $ty
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# places a cell, names the instance as the netlist does, and keeps its bounding box and labels in core um
proc place {name cell x y {orient 0}} {
    global cells
    lassign [outline $cell $orient] left bottom right top
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    set edges [list [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]]
    set nets [dict create]
    dict for {net spot} [labels $cell] {
        lassign $spot layer lx ly
        lassign [turn $orient $lx $ly] tx ty
        dict set nets $net [list $layer [expr {$x + $tx}] [expr {$y + $ty}]]
    }
    set cells($name) [dict create box $edges nets $nets x $x y $y orient $orient cell $cell]
}

# a point given in a placed cell's own um, in core um
proc at {name lx ly} {
    global cells
    lassign [turn [dict get $cells($name) orient] $lx $ly] tx ty
    return [list [expr {[dict get $cells($name) x] + $tx}] [expr {[dict get $cells($name) y] + $ty}]]
}

# a label's point in the cell's own um
proc local {name net} {
    global cells
    lassign [dict get [labels [dict get $cells($name) cell]] $net] layer x y
    return [list $x $y]
}

proc pin {name net} {
    global cells
    return [dict get $cells($name) nets $net]
}

proc edge {name side} {
    global cells
    return [lindex [dict get $cells($name) box] [lsearch {left bottom right top} $side]]
}

proc track {net} {
    global tracks track_x0 track_pitch
    set index [lsearch $tracks $net]
    if {$index < 0} {error "no track for $net"}
    # the two supply tracks are 3 um wide and take two pitches each
    if {$index < 2} {return [expr {$track_x0 + 2 * $index * $track_pitch}]}
    return [expr {$track_x0 + ($index + 2) * $track_pitch}]
}

proc track_width {net} {
    return [expr {$net in {vdd vss} ? 3.0 : 0.8}]
}

# a metal 5 line along y from x1 to x2, passing under each tank route at the given x on metal 3,
# which couples to the tank far less than metal 4 would
proc line {y x1 x2 {width 1.6} {bridges {}}} {
    set west [expr {min($x1, $x2)}]
    set east [expr {max($x1, $x2)}]
    set pieces {}
    set start $west
    foreach x [lsort -real $bridges] {
        if {$x <= $west || $x >= $east} continue
        lappend pieces $start [expr {$x - 4.2}]
        via [expr {$x - 4.2}] $y 3 5
        via [expr {$x + 4.2}] $y 3 5
        hwire metal3 $y [expr {$x - 4.2}] [expr {$x + 4.2}] 0.5
        set start [expr {$x + 4.2}]
    }
    lappend pieces $start $east
    foreach {a b} $pieces {
        hwire metal5 $y $a $b $width
    }
}

# a net from its corridor track west along y to (x, y_to) on the given level, with a metal 5 jog;
# the line passes under a tank route wherever that route runs through its y
proc branch {net y x y_to level} {
    global spans
    set t [track $net]
    via $t $y 4 5
    set bridges {}
    foreach {bridge low high} $spans {
        if {$y > $low - 2.5 && $y < $high + 2.5} {lappend bridges $bridge}
    }
    line $y $t $x 1.6 $bridges
    if {$y != $y_to} {
        vwire metal5 $x $y $y_to 1.6
    }
    via $x $y_to $level 5
    extend $net $y
}

# the extent of each track grows with every connection made to it
proc extend {net y} {
    global reach
    if {![info exists reach($net)]} {
        set reach($net) [list $y $y]
    }
    lassign $reach($net) low high
    set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

# a column cell's west pin on metal 3 into its track
proc stub {name net {port ""}} {
    if {$port eq ""} {set port $net}
    lassign [pin $name $port] layer x y
    set t [track $net]
    hwire metal3 $y $t $x 0.8
    via $t $y 3 4
    extend $net $y
}

proc level {layer} {
    return [lsearch {locali metal1 metal2 metal3 metal4 metal5} $layer]
}

# start from nothing, since load would read an earlier run's cell
file delete -force lorband_core.mag
load lorband_core

# the stack
place xmixer mixer 0 0
place xvcoh vco_core_h 0 $vco_h_y
place xvcol vco_core_l 0 $vco_l_y v

set core_top [edge xvcoh top]
set core_bottom [edge xvcol bottom]

# bias on its side, its pins along its north edge at the corridor's end, and split above it
lassign [outline bias 90] left bottom right top
place xbias bias [expr {$column_x - $left}] [expr {$core_bottom + 2.0 - $bottom}] 90
lassign [outline split 0] left bottom right top
place xsplit split [expr {$column_x - $left}] [expr {[edge xbias top] + $channel - $bottom}]

# ifbuf mirrored, its inputs facing the mixer and its outputs the west edge
lassign [outline ifbuf h] left bottom right top
place xifbuf ifbuf [expr {$ifbuf_east - $right}] $ifbuf_y h

set core_left [expr {[edge xifbuf left] - 2.0}]
set core_right [expr {max([edge xbias right], [edge xsplit right]) + 1.0}]
if {[edge xsplit top] > $core_top - 2.0} {error "split reaches above the core"}

# tank routes: each VCO's plates to its mixer port on metal 5, mirrored about the axis
set plate_h [expr {$vco_h_y + 20.8}]
set plate_l [expr {$vco_l_y - 24.1}]
foreach side {-1 1} net_h {tank_h_p tank_h_n} net_l {tank_l_p tank_l_n} lo {lo_p lo_n} rf {rf_p rf_n} {
    set xh [expr {$side * $bridge_h}]
    lassign [pin xmixer $lo] layer x y
    rect metal5 [expr {$side * 60.0}] $plate_h [expr {$xh + $side * $tank_width / 2}] [expr {$plate_h + $tank_width}]
    vwire metal5 $xh [expr {$plate_h + $tank_width / 2}] $y $tank_width
    hwire metal5 $y $xh [expr {$x - $side * 0.8}] $tank_width
    via $x $y 2 5

    set xl [expr {$side * $bridge_l}]
    lassign [pin xmixer $rf] layer x y
    set x [expr {$x - $side * 2.4}]
    rect metal5 [expr {$side * 88.0}] $plate_l [expr {$xl + $side * $tank_width / 2}] [expr {$plate_l - $tank_width}]
    vwire metal5 $xl [expr {$plate_l - $tank_width / 2}] $y $tank_width
    hwire metal5 $y $xl [expr {$x - $side * 0.8}] $tank_width
    via $x $y 4 5
}

# vertical runs of the east tank routes, which every line from the corridor crosses
set spans [list $bridge_h [expr {[lindex [pin xmixer lo_n] 2] - $tank_width / 2}] [expr {$plate_h + $tank_width}] \
    $bridge_l [expr {$plate_l - $tank_width}] [expr {[lindex [pin xmixer rf_n] 2] + $tank_width / 2}]]

# each VCO: ib lands on the cell's own metal 4 beside its label, and en leaves its metal 2 bar
# sideways and down, clear of the sd strap on metal 4 just above the bar
foreach name {xvcoh xvcol} ib {ib_h ib_l} control {vtune vtune_l} enable {en_h en_l} bias {vbias_h vbias_l} \
        vdd_step {2.4 2.0} control_step {-1.0 0.0} {
    set sign [expr {[dict get $cells($name) orient] eq "v" ? -1 : 1}]

    lassign [local $name ib] lx ly
    lassign [at $name [expr {$lx - 0.85}] $ly] x y
    branch $ib $y $x $y 4

    lassign [pin $name vctl] layer x y
    branch $control [expr {$y + $control_step}] $x $y [level $layer]

    lassign [pin $name vdd] layer x y
    branch vdd [expr {$y + $vdd_step}] $x $y [level $layer]

    lassign [local $name en] lx ly
    lassign [at $name $lx $ly] x0 y0
    lassign [at $name 8.0 $ly] x1 y1
    lassign [at $name 8.0 [expr {$ly - 1.3}]] x y
    hwire metal2 $y0 $x0 $x1 0.5
    vwire metal2 $x1 $y0 $y 0.5
    branch $enable [expr {$sign > 0 ? $y + 3.8 : $y - 2.85}] $x $y 2

    lassign [pin $name vbias] layer x y
    branch $bias $y 35.0 $y 5

    lassign [pin $name vss] layer x y
    branch vss $y -40.0 $y 3
    foreach x {0.0 30.0} {via $x $y 3 5}
}

# mixer: ib and en come out west on metal 2, past the cell's own metal 3
lassign [pin xmixer vdd] layer x y
branch vdd $y -14.0 $y 2
lassign [pin xmixer vss] layer x y
branch vss $y $x $y 2
lassign [pin xmixer ib] layer x y
hwire metal2 $y [expr {$x - 0.6}] -27.0 0.4
branch ib_mix $y -27.0 $y 2
lassign [pin xmixer en] layer x y
hwire metal2 $y [expr {$x - 0.6}] -31.0 0.4
branch en_if [expr {$y - 9.9}] -31.0 $y 2

# the IF pair west on metal 5, under tank_h_p on metal 3, and down on metal 3 into ifbuf's inputs
foreach output {out_p out_n} input {in_p in_n} y_line {16.64 20.2} x_down {-112.0 -110.0} {
    lassign [pin xmixer $output] layer x y
    via $x $y [level $layer] 5
    if {$y_line != $y} {vwire metal5 $x $y $y_line 1.6}
    line $y_line $x $x_down 1.6 [list [expr {-$bridge_h}]]
    via $x_down $y_line 3 5
    lassign [pin xifbuf $input] layer px py
    vwire metal3 $x_down $y_line $py 0.4
    hwire metal3 $py $x_down $px 0.4
    box values [um [expr {$x_down - 0.2}]] [um [expr {$py + 2.0}]] [um [expr {$x_down + 0.2}]] [um [expr {$py + 2.4}]]
    label [string map {out mix} $output] c metal3
}

# ifbuf's bias, enable and supplies come across the stack from the corridor, under both tank_l routes
foreach net {ib_if en_if} port {ib en} y_line {-19.9 -23.3} {
    lassign [pin xifbuf $port] layer px py
    set t [track $net]
    via $t $y_line 4 5
    line $y_line $t $landing 1.6 [list $bridge_l [expr {-$bridge_l}]]
    via $landing $y_line 3 5
    vwire metal3 $landing $y_line $py 0.4
    hwire metal3 $py $landing $px 0.4
    extend $net $y_line
}
foreach net {vdd vss} {
    lassign [pin xifbuf $net] layer px py
    set t [track $net]
    set x [expr {[edge xifbuf right] - 3.0}]
    via $t $py 4 5
    set bridges [expr {$net eq "vdd" ? [list $bridge_h [expr {-$bridge_h}]] : [list $bridge_l [expr {-$bridge_l}]]}]
    line $py $t $x 1.6 $bridges
    via $x $py 4 5
    extend $net $py
}

# bias pins rise from its north edge into the channel, the westmost turning first, and run west
set risers {}
foreach {net port} {ibias ibias en_bias en vref vref ib_h ib_h ib_l ib_l ib_split ib_split ib_mix ib_mix
        ib_if ib_if vbias_h vbias_h vbias_l vbias_l} {
    lassign [pin xbias $port] layer x y
    lappend risers [list $x $y $net]
}
set step 0
foreach riser [lsort -real -index 0 $risers] {
    lassign $riser x y net
    set y_turn [expr {[edge xbias top] + 2.0 + 1.2 * $step}]
    vwire metal3 $x $y $y_turn 0.4
    set t [track $net]
    hwire metal3 $y_turn $t $x 0.4
    via $t $y_turn 3 4
    extend $net $y_turn
    incr step
}

# split's west pins
foreach {net port} {ib_split ib en_bias en vtune vin vref vref vtune_l vout vtune_l vfb} {
    stub xsplit $net $port
}

# supplies of the column: each rail on metal 5 into its track
foreach {name net} {xsplit vdd xsplit vss} {
    lassign [pin $name $net] layer px py
    set x [expr {[edge $name left] + 2.0}]
    set t [track $net]
    via $x $py 4 5
    via $t $py 4 5
    hwire metal5 $py $t $x 1.6
    extend $net $py
}
set y [expr {([edge xbias bottom] + [edge xbias top]) / 2}]
foreach net {vss vdd} x [list [expr {[edge xbias left] + 1.5}] [expr {[edge xbias right] - 1.5}]] \
        y_line [list $y [expr {$y - 10.0}]] {
    set t [track $net]
    via $x $y_line 4 5
    via $t $y_line 4 5
    hwire metal5 $y_line $t $x 1.6
    extend $net $y_line
}

# core pins: the controls and supplies at the bottom edge of the corridor, the IF pair at the west edge
set order {vdd vss vtune vref ibias en_bias en_h en_l en_if if_p if_n tank_h_p tank_h_n tank_l_p tank_l_n}
foreach net {vdd vss vtune vref ibias en_bias en_h en_l en_if} {
    extend $net $core_bottom
    set t [track $net]
    set h [expr {[track_width $net] / 2}]
    tag $net metal4 [expr {$t - $h}] $core_bottom [expr {$t + $h}] [expr {$core_bottom + 2.0}] \
        [expr {[lsearch $order $net] + 1}]
}
foreach net {if_p if_n} port {out_p out_n} {
    lassign [pin xifbuf $port] layer x y
    hwire metal3 $y $x [expr {$core_left + 0.4}] 0.8
    tag $net metal3 $core_left [expr {$y - 0.4}] [expr {$core_left + 2.0}] [expr {$y + 0.4}] \
        [expr {[lsearch $order $net] + 1}]
}

# tracks, each as long as its connections
foreach net $tracks {
    lassign $reach($net) low high
    set t [track $net]
    set h [expr {[track_width $net] / 2}]
    rect metal4 [expr {$t - $h}] [expr {max($low - $h, $core_bottom)}] [expr {$t + $h}] [expr {$high + $h}]
}

# coil terminals on the plates at the top and bottom edges
foreach net {tank_h_p tank_h_n} side {-1 1} {
    set x [expr {$side * 32.0}]
    tag $net metal5 [expr {$x - 8.0}] [expr {$core_top - 2.0}] [expr {$x + 8.0}] $core_top \
        [expr {[lsearch $order $net] + 1}]
}
foreach net {tank_l_p tank_l_n} side {-1 1} {
    set x [expr {$side * 46.0}]
    tag $net metal5 [expr {$x - 8.0}] $core_bottom [expr {$x + 8.0}] [expr {$core_bottom + 2.0}] \
        [expr {[lsearch $order $net] + 1}]
}

# inner nets by name, so the wiring extraction keeps them
foreach net {ib_h ib_l ib_split ib_mix ib_if vbias_h vbias_l vtune_l} {
    set t [track $net]
    lassign $reach($net) low high
    set y [expr {($low + $high) / 2}]
    box values [um [expr {$t - 0.4}]] [um [expr {$y - 0.4}]] [um [expr {$t + 0.4}]] [um [expr {$y + 0.4}]]
    label $net c metal4
}

# the outline, for the LEF's size
property FIXED_BBOX [format "%d %d %d %d" [expr {round($core_left / 0.01)}] [expr {round($core_bottom / 0.01)}] \
    [expr {round($core_right / 0.01)}] [expr {round($core_top / 0.01)}]]

select top cell
save lorband_core
gds write lorband_core
lef write lorband_core -hide
quit -noprompt
