# magic -dnull -noconsole -rcfile $MAGICRC ../../layout/bias.tcl, run from build/layout, writes bias.mag and bias.gds there

set ports {vdd vss ibias en vref ib_h ib_l ib_split ib_mix ib_if vbias_h vbias_l}
set supplies {vdd vss}

# filter nodes of high impedance run between vss shields. A step coupled onto one decays only
# through its filter: unshielded, 15 fF from moving nets onto sink_gate, where 1 mV moves the
# taps by about 3 mV through the sinks, held the taps millivolts off for 15 us after enable
set quiet {filt_h filt_l sink_gate tail_gate}

# floorplan (um)
set strap     3.5
set spine_x   7.0
set trunk_pitch 0.6
set gap       2.0
set supply_x  {vss 2.3 vdd 4.5}
set track_w   0.4
set supply_w  1.0
set space3    0.3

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

# metal1 to metal2 on a diffusion column or resistor head, narrow across it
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

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# tap strip on li and metal1; psd outside the n-well, nsd inside it
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "nfet" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "nfet" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.04}] [expr {$y - 0.17}] [expr {$x2 - 0.04}] [expr {$y + 0.17}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y - 0.2}] [expr {$x2 - 0.1}] [expr {$y + 0.2}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
}

# interleave: names spread in proportion to their counts, largest shortfall first
proc spread {counts} {
    set total 0
    foreach {name count} $counts {incr total $count}
    foreach {name count} $counts {set done($name) 0}
    set order {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best {}
        set most -1e9
        foreach {name count} $counts {
            set short [expr {double($count) * $slot / $total - $done($name)}]
            if {$short > $most + 1e-9} {set most $short; set best $name}
        }
        incr done($best)
        lappend order $best
    }
    return $order
}

# columns of a finger array whose pairs of fingers share a drain, sources at even columns
proc pairs {source drains} {
    set columns [list $source]
    foreach drain $drains {lappend columns $drain $source}
    return $columns
}

# row items: mos {gen w l nf gate columns gate_side column_sides} and res {l segments} where
# each segment is {top bottom}; mim {net} lies over a row's devices
proc mos {gen w l gate columns {side up} {sides {}}} {
    return [list mos $gen $w $l [expr {[llength $columns] - 1}] $gate $columns $side $sides]
}

proc dummy {gen w l net} {
    return [mos $gen $w $l $net [list $net $net] down]
}

# a single finger: nmos drain and gate up, pmos drain and gate down, so that the two small
# rows meet in the channel between them
proc small {gen w l drain gate source} {
    if {[string match nfet* $gen]} {
        return [mos $gen $w $l $gate [list $source $drain] up {bottom top}]
    }
    return [mos $gen $w $l $gate [list $source $drain] down {top bottom}]
}

# series chain: alternate heads of neighbouring segments joined
proc chain {name first last count} {
    set nodes [list $first]
    for {set i 1} {$i < $count} {incr i} {lappend nodes ${name}_$i}
    lappend nodes $last
    set segments {}
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $nodes $i]
        set b [lindex $nodes [expr {$i + 1}]]
        lappend segments [expr {$i % 2 ? [list $b $a] : [list $a $b]}]
    }
    return $segments
}

set rows {}
proc row {kind items {start 0} {over {}}} {
    global rows
    lappend rows [list $kind $items $start $over]
}

# tap divider: three series chains of 2 um segments interleaved in one array, two vss dummies
# at each end. Equal segments keep the ratio whatever their head resistance, though the 93
# heads raise the total by about 45 %
set sequence [spread {r1 35 r2 11 r3 47}]
array set links {r1 {vref source_h} r2 {source_h source_l} r3 {source_l vss}}
foreach name {r1 r2 r3} {
    set count [llength [lsearch -all $sequence $name]]
    set segments($name) [chain $name {*}$links($name) $count]
    set used($name) 0
}
set divider [lrepeat 2 {vss vss}]
foreach name $sequence {
    lappend divider [lindex $segments($name) $used($name)]
    incr used($name)
}
lappend divider {vss vss} {vss vss}

# filter resistors folded in 12.5 um segments
set filter [list {vss vss}]
foreach {name first last count} {r4 ref_h filt_h 40 r5 ref_l filt_l 40 r7 ibias sink_gate 40 r6 ibias tail_gate 4} {
    lappend filter {*}[chain $name $first $last $count]
}
lappend filter {vss vss}
row res [list [list res 2 $divider] [list res 12.5 $filter]]

# mos capacitors: source, drain and body on vss
set caps {}
foreach {name w nf gate} {m19 21.25 8 filt_h m36 21.25 8 filt_l} {
    lappend caps [mos nfet_01v8 $w 10 $gate [lrepeat [expr {$nf + 1}] vss]]
}
row nfet $caps
set caps {}
foreach {name w nf gate} {m55 25 8 ramp m66 25 8 tail_gate m67 25 2 sink_gate} {
    lappend caps [mos nfet_01v8 $w 10 $gate [lrepeat [expr {$nf + 1}] vss]]
}

# the taps' decoupling over the second row of mos capacitors
row nfet $caps 0 {{mim vbias_h} {mim vbias_h} {mim vbias_l} {mim vbias_l}}

# tap buffers: each input pair as A B A about its centre, dummies at both ends
foreach bank {h l} {
    set a [pairs tail_$bank [lrepeat 8 inner_p_$bank]]
    set b [pairs tail_$bank [lrepeat 16 inner_n_$bank]]
    set in [expr {$bank eq "h" ? "in_h" : "in_l"}]
    row nfet [list [dummy nfet_01v8 20 2 vss] [mos nfet_01v8 20 2 $in $a] \
        [mos nfet_01v8 20 2 vbias_$bank $b] [mos nfet_01v8 20 2 $in $a] [dummy nfet_01v8 20 2 vss]]
}

# cascodes in 25 um fingers, mirrored about the row's centre
set cascodes {}
foreach bank {h l} {
    set mirror [mos nfet_01v8_lvt 25 0.5 vbias_$bank [pairs inner_p_$bank [lrepeat 20 mirror_$bank]]]
    set diode [mos nfet_01v8_lvt 25 0.5 vbias_$bank [pairs inner_n_$bank [lrepeat 20 vbias_$bank]]]
    if {$bank eq "h"} {
        lappend cascodes $mirror $diode
    } else {
        lappend cascodes $diode $mirror
    }
}
row nfet $cascodes

# nmos 3/3 units: the tail sources of both buffers interleaved over three rows, and between
# the first two the ibias diode interleaved with its mirror, between the two tap sinks
set tails [spread {switch_h 40 switch_l 40}]
foreach {first last} {0 26 27 53 54 79} {
    row nfet [list [dummy nfet_01v8 3 3 vss] \
        [mos nfet_01v8 3 3 tail_gate [pairs vss [lrange $tails $first $last]]] [dummy nfet_01v8 3 3 vss]]
    if {$first == 0} {
        row nfet [list [dummy nfet_01v8 3 3 vss] [mos nfet_01v8 3 3 sink_gate {vss sink_h}] \
            [mos nfet_01v8 3 3 ibias [pairs vss [spread {ibias 5 mirror 5}]]] \
            [mos nfet_01v8 3 3 sink_gate {sink_l vss}] [dummy nfet_01v8 3 3 vss]]
    }
}

# replicas side by side, then the switches and logic
set items [list [dummy nfet_01v8 5 0.35 vss]]
lappend items [mos nfet_01v8 5 0.35 ref_h {source_h ref_h source_h ref_h source_h}]
lappend items [mos nfet_01v8 5 0.35 ref_l {source_l ref_l source_l ref_l source_l}]
lappend items [dummy nfet_01v8 5 0.35 vss]
foreach {w l drain gate source} {
    1 0.15 pgate en mirror
    1 0.15 source_h en sink_h
    1 0.15 source_l en sink_l
    4 0.15 tail_h en switch_h
    4 0.15 tail_l en switch_l
    1 0.15 kick_h vbias_h vss
    1 0.5  boost_h kick_h vbias_h
    1 0.15 kick_l vbias_l vss
    1 0.5  boost_l kick_l vbias_l
    0.5 0.15 ramp en_n vss
    0.5 0.15 en_n en vss
    0.5 0.15 ramp_n ramp vss
    0.5 0.15 hold ramp_n vss
    0.5 0.15 charge hold vss
    0.5 0.15 run charge vss
} {
    lappend items [small nfet_01v8 $w $l $drain $gate $source]
}
row nfet $items

# pmos switches and logic, east of the nmos ones
set items {}
foreach {w l drain gate source} {
    0.5  0.15 pgate en vdd
    0.42 4    kick_h vbias_h vdd
    1    0.15 boost_h en_n vdd
    0.42 4    kick_l vbias_l vdd
    1    0.15 boost_l en_n vdd
    1    0.15 en_n en vdd
    1    0.15 ramp_n ramp vdd
    1    0.15 hold ramp_n vdd
    1    0.15 charge hold vdd
    1    0.15 run charge vdd
} {
    lappend items [small pfet_01v8 $w $l $drain $gate $source]
}
row pfet $items after

# buffer loads and the start-up switches, mirrored about the row's centre
set items {}
foreach bank {h l} {
    set loads [list [mos pfet_01v8_lvt 10 4 mirror_$bank [pairs vdd [lrepeat 4 mirror_$bank]]] \
        [mos pfet_01v8_lvt 10 4 mirror_$bank [pairs vdd [lrepeat 4 vbias_$bank]]]]
    set switches [list [small pfet_01v8_lvt 1 0.35 in_$bank run ref_$bank] \
        [mos pfet_01v8_lvt 10 0.35 charge [list filt_$bank in_$bank filt_$bank]] \
        [mos pfet_01v8_lvt 10 0.35 run [list filt_$bank filt_$bank filt_$bank]] \
        [small pfet_01v8_lvt 1 0.35 vbias_$bank hold filt_$bank]]
    if {$bank eq "h"} {
        lappend items {*}$loads {*}$switches
    } else {
        lappend items {*}[lreverse $switches] {*}[lreverse $loads]
    }
}
row pfet $items

# pmos mirror: 3/3 units in pairs, every block's branch spread over seven rows
set branches [spread {ib_h 80 ib_l 80 pgate 5 ib_split 5 ib_mix 5 ib_if 5}]
set first 0
foreach count {26 26 26 26 26 25 25} index {0 1 2 3 4 5 6} {
    set last [expr {$first + $count - 1}]
    set items [list [dummy pfet_01v8 3 3 vdd] [mos pfet_01v8 3 3 pgate [pairs vdd [lrange $branches $first $last]]]]
    if {$index == 2} {lappend items [mos pfet_01v8 3 3 pgate {ref_h vdd ref_l}]}
    if {$index == 4} {lappend items [mos pfet_01v8 3 3 pgate {vdd ramp}]}
    lappend items [dummy pfet_01v8 3 3 vdd]
    row pfet $items
    set first [expr {$last + 1}]
}

# geometry of an item: width, and extent above and below its centre line
proc pitch {l nf} {
    return [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
}

proc extent {item} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind gen w l nf
            set shift [expr {[string match pfet* $gen] ? 0.045 : 0.0}]
            return [list [expr {$nf * [pitch $l $nf] + 0.29}] [expr {$w / 2.0 + 0.16 + $shift + 0.44}]]
        }
        res {
            lassign $item kind l segments
            return [list [expr {[llength $segments] * 0.83}] [expr {($l - 0.16) / 2.0 + 2.2}]]
        }
        mim {
            return [list 31.9 16.6]
        }
    }
}

# rows run bottom to top with a channel of metal3 tracks between each two; every terminal
# drops on metal2 into the channel above or below its row, and a net met in more than one
# channel runs on a metal2 trunk in the spine along the west edge, where the pins are

# first pass: x of every item, from the spine's east side once its width is known
set row_x 0.0
set right 0
set index 0
foreach entry $rows {
    lassign $entry kind items start over
    set x [expr {$row_x + 1.5}]
    if {$start eq "after"} {
        set x [expr {$row_end([expr {$index - 1}]) + 2 * $gap}]
    }
    set high 0
    set placed {}
    foreach item $items {
        lassign [extent $item] width half
        set high [expr {max($high, $half)}]
        lappend placed [list $item [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + $gap}]
    }
    set right [expr {max($right, $x)}]
    set row_end($index) [expr {$x - $gap}]
    set row_tap($index) [expr {$high + 0.7}]
    set x [expr {$row_x + 1.5}]
    foreach item $over {
        lassign [extent $item] width half
        set high [expr {max($high, $half)}]
        lappend placed [list $item [expr {$x + $width / 2.0}]]
        set x [expr {$x + $width + 1.5}]
        set mim_row $index
    }
    set row_items($index) $placed
    set row_high($index) $high
    set row_lid($index) [expr {$kind in {nfet pfet} && $high > 7.0 ? 1.0 : 0.0}]
    incr index
}

# terminals: {net x dy side layer}, dy from the row's centre line
proc terminals {item cx} {
    set list {}
    switch [lindex $item 0] {
        mos {
            lassign $item kind gen w l nf gate columns side sides
            set p [pitch $l $nf]
            set shift [expr {[string match pfet* $gen] ? 0.045 : 0.0}]
            set bar [expr {$w / 2.0 + 0.16 + $shift + 0.22}]
            set j 0
            foreach net $columns {
                set x [expr {$cx + ($j - $nf / 2.0) * $p}]
                if {$sides ne {}} {
                    lappend list [list $net $x 0 [lindex $sides $j] metal2]
                } elseif {$net in $::supplies || ($nf == 1 && $j == 0)} {
                    lappend list [list $net $x 0 bottom metal2]
                } else {
                    lappend list [list $net $x 0 top metal2]
                }
                incr j
            }
            set exit [expr {$cx + $nf * $p / 2.0 + 0.145 + 0.5}]
            if {$side eq "up"} {
                lappend list [list $gate $exit $bar top metal2]
            } else {
                lappend list [list $gate $exit [expr {-$bar}] bottom metal2]
            }
        }
        res {
            lassign $item kind l segments
            set head [expr {($l - 0.16) / 2.0 + 1.08}]
            set n [llength $segments]
            set i 0
            foreach segment $segments {
                set x [expr {$cx + ($i - ($n - 1) / 2.0) * 0.83}]
                lappend list [list [lindex $segment 0] $x $head top metal2]
                lappend list [list [lindex $segment 1] $x [expr {-$head}] bottom metal2]
                incr i
            }
        }
        mim {
            lappend list [list [lindex $item 1] [expr {$cx - 4.0}] 14.0 top metal4]
            lappend list [list vss [expr {$cx + 16.4}] -15.0 bottom metal4]
        }
    }
    return $list
}

foreach index [array names row_items] {
    set kind [lindex $rows $index 0]
    set list {}
    foreach placed $row_items($index) {
        lassign $placed item cx
        lappend list {*}[terminals $item $cx]
    }
    if {$kind in {nfet pfet}} {
        set supply [expr {$kind eq "nfet" ? "vss" : "vdd"}]
        set taps [list [expr {$row_x}]]
        foreach placed [lrange $row_items($index) 0 end-1] {
            if {[lindex $placed 0 0] eq "mim"} continue
            lassign [extent [lindex $placed 0]] width
            lappend taps [expr {[lindex $placed 1] + $width / 2.0 + 1.3}]
        }
        lappend taps [expr {$row_end($index) + 1.3}]
        foreach x $taps {
            lappend list [list $supply $x tap bottom metal2]
        }
        set row_taps($index) $taps
    }
    set row_terms($index) $list
}

# channel b lies between rows b - 1 and b; nets met in more than one channel, or ports,
# run on trunks
foreach index [array names row_terms] {
    foreach term $row_terms($index) {
        lassign $term net x dy side
        dict lappend seen $net [expr {$side eq "top" ? $index + 1 : $index}]
    }
}
set trunks {}
foreach net [lrange $ports 2 end] {lappend trunks $net}
dict for {net where} $seen {
    if {$net in $supplies || $net in $trunks} continue
    if {[llength [lsort -unique $where]] > 1} {lappend trunks $net}
}

set k 0
foreach net $trunks {
    if {$net in $quiet} {incr k}
    set trunk_x($net) [expr {$spine_x + $k * $trunk_pitch}]
    incr k
    if {$net in $quiet} {incr k}
}

# rows move east of the spine, now that its width is known
set row_x [expr {$spine_x + $k * $trunk_pitch + 1.5}]
set right [expr {$right + $row_x}]
foreach index [array names row_items] {
    set list {}
    foreach placed $row_items($index) {
        lappend list [list [lindex $placed 0] [expr {[lindex $placed 1] + $row_x}]]
    }
    set row_items($index) $list
    set row_end($index) [expr {$row_end($index) + $row_x}]
    set list {}
    foreach term $row_terms($index) {
        lappend list [lreplace $term 1 1 [expr {[lindex $term 1] + $row_x}]]
    }
    set row_terms($index) $list
    if {[info exists row_taps($index)]} {
        set list {}
        foreach x $row_taps($index) {lappend list [expr {$x + $row_x}]}
        set row_taps($index) $list
    }
}
set cell_w [expr {$right + 7.5}]
array set supply_east [list vss [expr {$cell_w - 2.3}] vdd [expr {$cell_w - 4.5}]]

# tracks of a channel: trunk and supply nets one track each, local nets packed by left edge
proc tracks {terms} {
    global trunks trunk_x supply_x supply_east supplies
    set spans [dict create]
    foreach term $terms {
        lassign $term net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set list {}
    set local {}
    dict for {net span} $spans {
        lassign $span lo hi
        if {$net in $supplies} {
            lappend list [list [list $net [dict get $supply_x $net] $supply_east($net)]]
        } elseif {$net in $trunks} {
            lappend list [list [list $net $trunk_x($net) $hi]]
        } else {
            lappend local [list $net $lo $hi]
        }
    }
    foreach span [lsort -real -index 1 $local] {
        lassign $span net lo hi
        set done 0
        for {set t 0} {$t < [llength $list]} {incr t} {
            set track [lindex $list $t]
            set first [lindex $track 0 0]
            if {$first in $supplies || $first in $trunks} continue
            if {[lindex $track end 2] + 0.9 < $lo} {
                lset list $t [concat $track [list $span]]
                set done 1
                break
            }
        }
        if {!$done} {lappend list [list $span]}
    }
    return $list
}

# a channel stacks the tracks that only the row below reaches, then those that both rows
# reach, then those that only the row above reaches, so stubs from the two rows never meet
set order [lsort -integer [array names row_items]]
set count [llength $order]
for {set b 0} {$b <= $count} {incr b} {
    set from_below {}
    set from_above {}
    if {$b > 0} {
        foreach term $row_terms([expr {$b - 1}]) {
            if {[lindex $term 3] eq "top"} {lappend from_below $term}
        }
    }
    if {$b < $count} {
        foreach term $row_terms($b) {
            if {[lindex $term 3] eq "bottom"} {lappend from_above $term}
        }
    }
    set up [lsort -unique [lmap term $from_below {lindex $term 0}]]
    set down [lsort -unique [lmap term $from_above {lindex $term 0}]]
    set groups {{} {} {}}
    foreach term [concat $from_below $from_above] {
        set net [lindex $term 0]
        set group [expr {$net in $up ? ($net in $down ? 1 : 0) : 2}]
        lset groups $group [concat [lindex $groups $group] [list $term]]
    }
    set list {}
    foreach terms $groups {
        lappend list {*}[tracks $terms]
    }
    set channel($b) {}
    foreach track $list {
        lassign [lindex $track 0] net lo hi
        set shield [list [list shield [dict get $supply_x vss] [expr {$hi + 0.6}]]]
        if {$net in $quiet} {
            if {[lindex $channel($b) end 0 0] ne "shield"} {lappend channel($b) $shield}
            lappend channel($b) $track $shield
        } else {
            lappend channel($b) $track
        }
    }
}

# second pass: heights, from the vss strap up
set y [expr {$strap + 0.8}]
for {set b 0} {$b <= $count} {incr b} {
    set depth 0.5
    set track_y($b) {}
    foreach track $channel($b) {
        set width [expr {[lindex $track 0 0] in $supplies ? $supply_w : $track_w}]
        set depth [expr {$depth + $width / 2.0}]
        lappend track_y($b) [expr {$y + $depth}]
        set depth [expr {$depth + $width / 2.0 + $space3}]
    }
    set y [expr {$y + $depth}]
    if {$b == $count} break
    set kind [lindex $rows $b 0]
    set below [expr {$kind in {nfet pfet} ? 1.3 : 0.3}]
    set row_y($b) [expr {$y + $row_high($b) + $below}]
    set y [expr {$row_y($b) + $row_high($b) + $row_lid($b) + 0.3}]
}
set cell_h [expr {$y + 0.5 + $strap}]

snap internal
load bias_draw
tech unlock *

# devices
proc draw {item cx cy} {
    switch [lindex $item 0] {
        mos {
            lassign $item kind gen w l nf gate columns side
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen w $w l $l nf $nf guard 0]
            place $cell $cx $cy
            set p [pitch $l $nf]
            set shift [expr {[string match pfet* $gen] ? 0.045 : 0.0}]
            set pad [expr {$w / 2.0 + 0.16 + $shift}]
            set first [expr {$cx - ($nf - 1) / 2.0 * $p}]
            set last [expr {$cx + ($nf - 1) / 2.0 * $p}]
            set polyhalf [expr {max($l / 2.0, 0.165)}]
            set padhalf [expr {max($l / 2.0 - 0.02, 0.145)}]
            set exit [expr {$cx + $nf * $p / 2.0 + 0.145 + 0.5}]

            # the generator contacts alternate fingers at alternate ends; poly bars join
            # every finger at both ends
            foreach s {1 -1} {
                if {$nf > 1} {
                    rect poly [expr {$first - $polyhalf}] [expr {$cy + $s * ($pad - 0.05)}] \
                        [expr {$last + $polyhalf}] [expr {$cy + $s * ($pad + 0.28)}]
                }
                set reach [expr {($s == 1) == ($side eq "up") ? $exit + 0.13 : $last + $padhalf}]
                rect metal1 [expr {$first - $padhalf}] [expr {$cy + $s * $pad}] \
                    $reach [expr {$cy + $s * ($pad + 0.44)}]
            }
            for {set j 0} {$j <= $nf} {incr j} {
                colvia [expr {$cx + ($j - $nf / 2.0) * $p}] $cy
            }
            set s [expr {$side eq "up" ? 1 : -1}]
            colvia $exit [expr {$cy + $s * ($pad + 0.22)}]
        }
        res {
            lassign $item kind l segments
            set n [llength $segments]
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
                w 0.35 l $l nx $n guard 0]
            place $cell $cx $cy
            set head [expr {($l - 0.16) / 2.0 + 1.08}]
            for {set i 0} {$i < $n} {incr i} {
                set x [expr {$cx + ($i - ($n - 1) / 2.0) * 0.83}]
                colvia $x [expr {$cy + $head}]
                colvia $x [expr {$cy - $head}]
            }
        }
        mim {
            # the kit cell sits 0.73 um off centre, its bottom-plate strip on the east side
            set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30]
            place $cell [expr {$cx + 0.73}] $cy
        }
    }
}

foreach index $order {
    set kind [lindex $rows $index 0]
    set cy $row_y($index)
    foreach placed $row_items($index) {
        lassign $placed item cx
        draw $item $cx $cy
    }
    if {$kind in {nfet pfet}} {
        set ty [expr {$cy - $row_tap($index)}]
        tap $kind [expr {$row_x - 0.6}] [expr {$row_end($index) + 2.0}] $ty
        foreach x $row_taps($index) {
            colvia $x $ty
        }

        # a second strip above tall devices keeps every diffusion within 15 um of a tap
        if {$row_lid($index) > 0} {
            set top [expr {$cy + $row_tap($index)}]
            tap $kind [expr {$row_x - 0.6}] [expr {$row_end($index) + 2.0}] $top
            foreach x [list [expr {$row_x - 0.3}] [expr {$row_end($index) + 1.75}]] {
                vwire metal1 $x $ty $top 0.3
            }
        }
    }
}

# one n-well over the pmos rows
set wells {}
foreach index $order {
    if {[lindex $rows $index 0] eq "pfet"} {lappend wells $index}
}
set low [lindex $wells 0]
set high [lindex $wells end]
rect nwell [expr {$row_x - 1.2}] [expr {$row_y($low) - $row_high($low) - 1.4}] \
    [expr {$right + 1.0}] [expr {$row_y($high) + $row_high($high) + 0.5}]

# stubs, tracks and trunks
set reach [dict create]
set grounds {}
for {set b 0} {$b <= $count} {incr b} {
    foreach track $channel($b) ty $track_y($b) {
        foreach span $track {
            lassign $span net lo hi
            if {$net eq "shield"} {
                hwire metal3 $ty $lo $hi $track_w
                via $lo $ty 3 4
                lappend grounds $ty
                continue
            }
            if {$net eq "vss"} {lappend grounds $ty}
            set width [expr {$net in $supplies ? $supply_w : $track_w}]
            hwire metal3 $ty $lo $hi $width
            if {$net in $trunks} {
                via $trunk_x($net) $ty 2 3
                dict lappend reach $net $ty
            }
            if {$net in $supplies} {
                foreach x [list [dict get $supply_x $net] $supply_east($net)] {
                    via [expr {$x - 0.35}] $ty 3 4
                    via [expr {$x + 0.35}] $ty 3 4
                }
            }
            if {![info exists first_track($net)]} {set first_track($net) [list $lo $ty]}
            set landing($net,$b) $ty
        }
    }
}
set stubs {}
foreach index $order {
    set cy $row_y($index)
    foreach term $row_terms($index) {
        lassign $term net x dy side layer
        if {$dy eq "tap"} {
            set dy [expr {-$row_tap($index)}]
        }
        set b [expr {$side eq "top" ? $index + 1 : $index}]
        set ty $landing($net,$b)
        if {$layer eq "metal4"} {
            vwire metal4 $x [expr {$cy + $dy}] $ty 1.0
            via $x $ty 3 4
        } else {
            vwire metal2 $x [expr {$cy + $dy}] $ty 0.26
            via $x $ty 2 3
            lappend stubs [list $b $net $x [expr {min($cy + $dy, $ty)}] [expr {max($cy + $dy, $ty)}] $ty]
        }
    }
}

# stubs of two nets in one channel must not meet; close stubs of one net are bridged
foreach stub [lsort -real -index 2 $stubs] {
    lassign $stub b net x lo hi ty
    if {[info exists open($b)]} {
        foreach other $open($b) {
            lassign $other net2 x2 lo2 hi2 ty2
            if {$x - $x2 >= 0.55 || $lo > $hi2 + 0.4 || $lo2 > $hi + 0.4} continue
            if {$net ne $net2} {
                puts stderr "stubs of $net and $net2 meet at x $x in channel $b"
                set clash 1
            } elseif {$x != $x2} {
                set ya [expr {max($lo, $lo2)}]
                set yb [expr {min($hi, $hi2)}]
                rect metal2 [expr {$x2 - 0.19}] [expr {min($ya, $yb) - 0.19}] \
                    [expr {$x + 0.19}] [expr {max($ya, $yb) + 0.19}]
                if {$ty == $ty2} {
                    rect metal3 [expr {$x2 - 0.19}] [expr {$ty - 0.19}] [expr {$x + 0.19}] [expr {$ty + 0.19}]
                    rect via2 [expr {$x2 - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
                }
            }
        }
    }
    set kept {}
    if {[info exists open($b)]} {
        foreach other $open($b) {
            if {$x - [lindex $other 1] < 0.55} {lappend kept $other}
        }
    }
    lappend kept [list $net $x $lo $hi $ty]
    set open($b) $kept
}

# pins on the west edge, in the band of the decoupling
set pin_y [expr {$row_y($mim_row) + 12.0}]
set number 3
foreach net [lrange $ports 2 end] {
    hwire metal3 $pin_y 0.5 $trunk_x($net)
    via $trunk_x($net) $pin_y 2 3
    dict lappend reach $net $pin_y
    tag $net metal3 0 [expr {$pin_y - 0.5}] 1.0 [expr {$pin_y + 0.5}] $number
    incr number
    set pin_y [expr {$pin_y - 2.4}]
}
dict for {net list} $reach {
    vwire metal2 $trunk_x($net) [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]
}

# shields beside the quiet trunks, tied to every vss track they cross
foreach net $quiet {
    set lo [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.6}]
    set hi [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.6}]
    foreach x [list [expr {$trunk_x($net) - $trunk_pitch}] [expr {$trunk_x($net) + $trunk_pitch}]] {
        vwire metal2 $x $lo $hi
        foreach ty $grounds {
            if {$ty > $lo && $ty < $hi} {via $x $ty 2 3}
        }
    }
}

# supply straps on metal4 and their trunks at both ends
rect metal4 0 0 $cell_w $strap
rect metal4 0 [expr {$cell_h - $strap}] $cell_w $cell_h
foreach net {vss vdd} {
    foreach x [list [dict get $supply_x $net] $supply_east($net)] {
        if {$net eq "vss"} {
            rect metal4 [expr {$x - 0.8}] 0 [expr {$x + 0.8}] [expr {$cell_h - $strap - 0.6}]
        } else {
            rect metal4 [expr {$x - 0.8}] [expr {$strap + 0.6}] [expr {$x + 0.8}] $cell_h
        }
    }
}
tag vdd metal4 [expr {$cell_w / 2.0 - 1.0}] [expr {$cell_h - $strap}] [expr {$cell_w / 2.0 + 1.0}] $cell_h 1
tag vss metal4 [expr {$cell_w / 2.0 - 1.0}] 0 [expr {$cell_w / 2.0 + 1.0}] $strap 2

# inner nets named on their tracks
foreach net {filt_h filt_l ref_h ref_l source_h source_l pgate mirror tail_gate sink_gate en_n} {
    lassign $first_track($net) lo ty
    if {$net in $trunks} {set lo [expr {$trunk_x($net) + 0.5}]}
    tag $net metal3 [expr {$lo - 0.2}] [expr {$ty - 0.2}] [expr {$lo + 0.2}] [expr {$ty + 0.2}]
}

tech revert
if {[info exists clash]} {
    quit -noprompt
}

# one flat cell, so the .mag needs none of the generator cells beside it
select top cell
flatten bias
load bias
save bias
gds write bias
puts "bias: [format %.2f $cell_w] x [format %.2f $cell_h] um, [llength $trunks] trunks"
quit -noprompt
