# magic -dnull -noconsole -rcfile $MAGICRC vco_core.tcl CELL   (CELL: vco_core_h, vco_core_l, h or l)

# sizes from cells/CELL.sch: widths and lengths in um, totals over fingers
array set sizes {
    vco_core_h {pair_w 48 pair_nf 8 var_m 113 couple_w 29 couple_n 4 couple_cols 2 fixed_w 6.7 tail_m 84 ref_m 16}
    vco_core_l {pair_w 40 pair_nf 8 var_m 112 couple_w 27.5 couple_n 5 couple_cols 3 fixed_w 12.8 tail_m 112 ref_m 16}
}
array set common {
    pair_l 0.15 var_w 5 var_l 0.35 var_rows 4
    switch_w 24 switch_nf 4 switch_l 0.15 mirror_w 2 mirror_l 0.5 tail_rows 4
    ground_w 1 ground_l 0.15 inv_p_w 1 inv_n_w 0.5 inv_l 0.15
    bias_w 0.69 bias_l 10 filter_w 1.41 filter_l 1 decouple_w 20 line_w 40
}

set cell [lindex $argv end]
if {![info exists sizes($cell)] && [info exists env(CELL)]} {set cell $env(CELL)}
if {[info exists sizes(vco_core_$cell)]} {set cell vco_core_$cell}
if {![info exists sizes($cell)]} {puts stderr "unknown cell '$cell'"; quit -noprompt}
array set size [concat [array get common] $sizes($cell)]
foreach key [array names size *_\[wl\]] {set size($key) [expr double($size($key))]}

# the tail rows alternate drain and source columns, and an odd count would leave a finger on vss alone
if {$size(tail_m) % 2} {puts stderr "tail_m must be even"; quit -noprompt}
if {$size(ref_m) % 2} {puts stderr "ref_m must be even"; quit -noprompt}

# drawing helpers, all coordinates in um

proc rect {layer x0 y0 x1 y1} {
    box values [expr min($x0,$x1)]um [expr min($y0,$y1)]um [expr max($x0,$x1)]um [expr max($y0,$y1)]um
    paint $layer
}

# a via of the given level centred at x y (1: m1-m2 ... 4: m4-m5)
proc via {level x y {w 0.4} {h 0.4}} {
    if {$level == 4} {set w [expr max($w,1.3)]; set h [expr max($h,1.3)]}
    box values [expr $x-$w/2]um [expr $y-$h/2]um [expr $x+$w/2]um [expr $y+$h/2]um
    sky130::via${level}_draw
}

proc stack {from to x y {w 0.4} {h 0.4}} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y $w $h}
}

proc pin {net layer x y {index {}}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$index ne {}} {port make $index}
}

# the kit draws res_high_po in fixed widths, each its own generator
proc poly_res {w} {return res_high_po_[string map {. p} [format %.2f $w]]}

# place a kit generator cell with its origin at x y
proc place {gen x y {orient {}} args} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$args]
    load $::top
    box values 0 0 0 0
    if {$orient eq {}} {
        getcell $name child 0 0 parent ${x}um ${y}um
    } else {
        getcell $name $orient child 0 0 parent ${x}um ${y}um
    }
}

# a transistor with one gate net per finger and one net per diffusion column
proc fet {name gen x y w l gates cols args} {
    global fets
    set nf [llength $gates]
    set effl [expr {$nf == 1 ? $l : max($l, 0.35)}]
    place $gen $x $y {} w $w l $l nf $nf topc 1 botc 1 min_allc 0 min_effl $effl {*}$args
    set fets($name) [dict create x $x y $y w $w pitch [expr $effl + 0.29] nf $nf gates $gates cols $cols rows 1 dy 0]
}

proc dev {name key} {dict get $::fets($name) $key}
proc col {name j} {expr [dev $name x] + ($j - [dev $name nf]/2.0)*[dev $name pitch]}
proc finger {name k} {expr [dev $name x] + ($k - ([dev $name nf]-1)/2.0)*[dev $name pitch]}
proc contact_row {name side {row 0}} {
    set w [dev $name w]
    expr [dev $name y] + ($row - ([dev $name rows]-1)/2.0)*[dev $name dy] + $side*($w/2+0.275)
}

# via1 on every column of net inside the band, joined by a metal 2 bar
proc columns {name net y0 y1 {reach {}}} {
    set xs {}
    set j 0
    foreach n [dev $name cols] {
        if {$n eq $net} {
            set x [col $name $j]
            box values [expr $x-0.13]um ${y0}um [expr $x+0.13]um ${y1}um
            sky130::via1_draw
            lappend xs $x
        }
        incr j
    }
    foreach x $reach {lappend xs $x}
    rect m2 [tcl::mathfunc::min {*}$xs] [expr $y0-0.05] [tcl::mathfunc::max {*}$xs] [expr $y1+0.05]
}

# via1 beside a single finger's column, where its neighbour column leaves no room
proc side_via {name j y} {
    set x [col $name $j]
    set dx [expr {$j == 0 ? -0.45 : 0.45}]
    rect m1 [expr $x-0.115] [expr $y-0.15] [expr $x+$dx] [expr $y+0.15]
    via 1 [expr $x+$dx] $y 0.26 0.3
    return [expr $x+$dx]
}

# runs of neighbouring fingers on one gate net
proc runs {name net} {
    set out {}
    set start -1
    set k 0
    foreach n [concat [dev $name gates] {{}}] {
        if {$n eq $net && $start < 0} {set start $k}
        if {$n ne $net && $start >= 0} {lappend out [list $start [expr $k-1]]; set start -1}
        incr k
    }
    return $out
}

proc gate_bar {name k0 k1 y {h 0.23}} {
    rect m1 [expr [finger $name $k0]-0.145] [expr $y-$h/2] [expr [finger $name $k1]+0.145] [expr $y+$h/2]
}

# ties the gates of fingers k0..k1 to diffusion column j beside them
proc tie {name k0 k1 j y} {
    set xj [col $name $j]
    gate_bar $name $k0 $k1 $y
    rect m1 [expr min([finger $name $k0]-0.145, $xj-0.115)] [expr $y-0.115] \
        [expr max([finger $name $k1]+0.145, $xj+0.115)] [expr $y+0.115]
    rect m1 [expr $xj-0.115] [expr $y-0.475] [expr $xj+0.115] [expr $y+0.475]
}

# gate contact bar of each run of net, with a metal 1 stub to a metal 2 bus at ybus
proc gate_stubs {name net side ybus xs} {
    set y [contact_row $name $side]
    set far [contact_row $name [expr -$side]]
    foreach run [runs $name $net] {
        gate_bar $name {*}$run $y
        gate_bar $name {*}$run $far
        if {[lindex $run 0] == [lindex $run 1]} {
            gate_bar $name {*}$run [expr $far-$side*0.1] 0.43
        }
    }
    foreach x $xs {
        rect m1 [expr $x-0.15] $y [expr $x+0.15] $ybus
        via 1 $x $ybus 0.3 0.3
    }
}

proc mim {x y w {orient {}}} {
    place cap_mim_m3_1 $x $y $orient w $w l $w
}

# metal 4 tab off a MIM's top plate with a via4 up to metal 5; a via4 painted on the plate itself
# does not connect in Magic's database, although the GDS has it
proc mim_top {x y w mirror} {
    set cx [expr $x - $mirror*0.73]
    rect m4 [expr $cx-1.0] [expr $y+$w/2-0.5] [expr $cx+1.0] [expr $y+$w/2+2.2]
    via 4 $cx [expr $y+$w/2+1.3]
}

# rows of fingers contacted at both ends, with a dummy at each row end and the top row's spare
# units as dummies beside it; netof names a diffusion column from its index and the active fingers
proc gate_row {name k0 k1 y straps} {
    gate_bar $name $k0 $k1 $y 0.26
    if {$straps eq "none"} return
    for {set k $k0} {$k <= $k1} {incr k} {
        set x [finger $name $k]
        box values [expr $x-0.13]um [expr $y-0.13]um [expr $x+0.13]um [expr $y+0.13]um
        sky130::via1_draw
        if {$k in $straps} {via 2 $x $y 0.3 0.3}
    }
    rect m2 [expr [finger $name $k0]-0.18] [expr $y-0.2] [expr [finger $name $k1]+0.18] [expr $y+0.2]
}

# active fingers of each row, filled from the s side, with the last row's spare units as dummies
proc spans {name count s rows} {
    set nf [dev $name nf]
    set per_row [expr $nf-2]
    set spare [expr $per_row*$rows - $count]
    set out {}
    for {set r 0} {$r < $rows} {incr r} {
        set n [expr {$r == $rows-1 ? $per_row-$spare : $per_row}]
        if {$s > 0} {set k0 1; set k1 $n} else {set k1 [expr $nf-2]; set k0 [expr $k1-$n+1]}
        lappend out [list $k0 $k1]
    }
    return $out
}

# rows of fingers contacted at both ends, each row {k0 k1 netof bands} from the bottom; fingers
# outside k0..k1 are dummies, and netof names a diffusion column from its index and the active fingers
proc finger_rows {name rows straps} {
    set nf [dev $name nf]
    set previous {}
    set r 0
    foreach row $rows {
        lassign $row k0 k1 netof bands
        set cols {}
        for {set j 0} {$j <= $nf} {incr j} {lappend cols [$netof $j $k0 $k1]}
        dict set ::fets($name) cols $cols
        set rc [expr [contact_row $name -1 $r] + [dev $name w]/2 + 0.275]
        foreach band $bands {
            lassign $band net y0 y1 reach
            columns $name $net [expr $rc+$y0] [expr $rc+$y1] $reach
        }
        foreach side {-1 1} {
            set y [contact_row $name $side $r]
            gate_row $name $k0 $k1 $y $straps
            tie $name 0 [expr $k0-1] 0 $y
            tie $name [expr $k1+1] [expr $nf-1] $nf $y
        }
        if {$previous ne {}} {
            set a [expr max($k0, [lindex $previous 0])]
            set b [expr min($k1, [lindex $previous 1])]
            set y0 [contact_row $name 1 [expr $r-1]]
            set y1 [contact_row $name -1 $r]
            rect m1 [expr [finger $name $a]-0.145] [expr $y0-0.13] [expr [finger $name $b]+0.145] [expr $y1+0.13]
            if {$straps ne "none"} {
                rect m2 [expr [finger $name $a]-0.18] [expr $y0-0.2] [expr [finger $name $b]+0.18] [expr $y1+0.2]
            }
        }
        set previous [list $k0 $k1]
        incr r
    }
    return $previous
}

proc bank_column {j k0 k1} {return sd}
proc tail_column {j k0 k1} {
    expr {$j < $k0 || $j > $k1 || ($j-$k0) % 2 == 0 ? "vss" : "tail"}
}
proc ref_column {j k0 k1} {
    expr {$j < $k0 || $j > $k1 || ($j-$k0) % 2 == 0 ? "vss" : "ib"}
}

# a device of several rows, drawn by the generator with its own contacts on every row
proc fet_rows {name gen x y w l nf rows args} {
    place $gen $x $y {} w $w l $l nf $nf m $rows topc 1 botc 1 min_allc 0 min_effl 0.35 guard 1 {*}$args
    set ::fets($name) [dict create x $x y $y w $w pitch [expr max($l, 0.35) + 0.29] nf $nf gates {} cols {} rows $rows dy [expr $w+1.09]]
}

set out [file normalize [file dirname [info script]]/../build/layout]
set top ${cell}_drawn
cellname create $top
load $top
snap internal

# cross pair: ABBA BAAB units of two fingers on one drain, one dummy at each end
set units [expr $size(pair_nf)/2]
set pattern {}
for {set u 0} {$u < $units} {incr u} {lappend pattern [lindex {A B B A} [expr $u%4]]}
set mirror {}
foreach p [lreverse $pattern] {lappend mirror [string map {A B B A} $p]}
set pattern [concat $pattern $mirror]
set gate(A) tank_n; set drain(A) tank_p
set gate(B) tank_p; set drain(B) tank_n
set gates {src}
set cols {src src}
foreach p $pattern {
    lappend gates $gate($p) $gate($p)
    lappend cols $drain($p) src
}
lappend gates src
lappend cols src
set pw [expr double($size(pair_w))/$size(pair_nf)]
fet pair nfet_01v8 0 0 $pw $size(pair_l) $gates $cols guard 1 viagl 100 viagr 100
set nf [dev pair nf]

# isolated p-well: deep n-well with its n-well ring at vdd
set guard_x [expr [col pair $nf] + 0.57]
set dnw_x [expr $guard_x + 0.085 + 1.63]
set dnw_y [expr $pw/2 + 0.87 + 1.63]
box values -${dnw_x}um -${dnw_y}um ${dnw_x}um ${dnw_y}um
sky130::deep_nwell_draw

# pair drains, sources and body
set band_hi [list [expr 0.22*$pw] [expr 0.43*$pw]]
set band_lo [list [expr -0.43*$pw] [expr -0.22*$pw]]
set jump_x [expr $dnw_x + 1.8]
columns pair tank_p {*}$band_hi [expr -$jump_x-0.4]
columns pair tank_n {*}$band_lo [expr $jump_x+0.4]
columns pair src [expr -0.12*$pw] [expr 0.12*$pw] [list -$guard_x $guard_x]
foreach x [list -$guard_x $guard_x] {via 1 $x 0 0.26 [expr 0.24*$pw]}
tie pair 0 0 0 [contact_row pair 1]
tie pair 0 0 0 [contact_row pair -1]
tie pair [expr $nf-1] [expr $nf-1] $nf [contact_row pair 1]
tie pair [expr $nf-1] [expr $nf-1] $nf [contact_row pair -1]

# pair gates: contacts at both ends of every finger; the inner bus is tank_p above the well and
# tank_n below it, so both devices see one short and one long gate stub
set bus_in [expr $dnw_y + 0.9 + 0.25]
set bus_out [expr $bus_in + 1.0]
set xs(tank_p) {}; set xs(tank_n) {}
set u 0
foreach p $pattern {lappend xs($gate($p)) [col pair [expr 2*$u+2]]; incr u}
foreach side {1 -1} inner {tank_p tank_n} outer {tank_n tank_p} {
    set bus_y($inner) [expr $side*$bus_in]
    set bus_y($outer) [expr $side*$bus_out]
    foreach net {tank_p tank_n} {gate_stubs pair $net $side $bus_y($net) $xs($net)}
    rect m2 [expr -$jump_x-0.4] [expr $bus_y(tank_p)-0.25] [expr [lindex $xs(tank_p) end]+0.2] [expr $bus_y(tank_p)+0.25]
    rect m2 [expr [lindex $xs(tank_n) 0]-0.2] [expr $bus_y(tank_n)-0.25] [expr $jump_x+0.4] [expr $bus_y(tank_n)+0.25]
    via 2 -$jump_x $bus_y(tank_p)
    via 2 $jump_x $bus_y(tank_n)
}
via 2 -$jump_x [expr 0.325*$pw] 0.4 [expr 0.2*$pw]
via 2 $jump_x [expr -0.325*$pw] 0.4 [expr 0.2*$pw]

# fixed tank capacitor on the axis, top plate tank_p, in a slot at least 9 um tall so the
# coupling arrays above keep their place over the enable route whatever its size
set slot [expr max($size(fixed_w), 9.0)]
set fixed_y [expr $bus_out + 1.25 + $slot/2 + 0.2]
mim 0.73 $fixed_y $size(fixed_w)
set tank_top [expr $fixed_y + 0.8]
rect m3 [expr -$jump_x-0.4] [expr -$bus_out-0.25] [expr -$jump_x+0.4] $tank_top
rect m3 [expr $jump_x-0.4] [expr -$bus_out-0.25] [expr $jump_x+0.4] $tank_top
rect m3 [expr $size(fixed_w)/2+0.5] [expr $fixed_y-1] $jump_x [expr $fixed_y+1]
foreach s {-1 1} {
    stack 3 4 [expr $s*$jump_x] [expr $tank_top-0.4] 0.6 0.6
    via 4 [expr $s*$jump_x] [expr $tank_top-0.4]
}
rect m4 [expr -$jump_x] [expr $fixed_y-0.1] [expr -$size(fixed_w)/2+0.5] [expr $fixed_y+0.7]

# coupling MIMs in two mirrored arrays above the bank halves, top plates under a metal 5 sheet
set cw $size(couple_w)
set pitch [expr $cw + 3.2]
set mim_y [expr $fixed_y + $slot/2 + 0.2 + 2.5]
set sheet_x1 [expr 1.5 + ($size(couple_cols)-1)*$pitch + $cw + 1.86]
foreach s {1 -1} orient {{} h} {
    for {set i 0} {$i < $size(couple_n)} {incr i} {
        set x [expr $s*(1.5 + $cw/2 + 0.93 + ($i % $size(couple_cols))*$pitch)]
        set y [expr $mim_y + $cw/2 + 0.2 + ($i / $size(couple_cols))*$pitch]
        mim $x $y $cw $orient
        mim_top $x $y $cw $s
        set x0 [expr $x-$cw/2-1.6]
        set x1 [expr $x+$cw/2+1.6]
        rect m3 $x0 [expr max($mim_y, $y-$cw/2-1.6)] $x1 [expr $y+$cw/2+1.6]
        rect m5 $x0 [expr max($mim_y, $y-$cw/2-1.6)] $x1 [expr $y+$cw/2+2.4]
    }
    rect m5 [expr $s*($jump_x-0.8)] [expr $tank_top-1.2] [expr $s*($jump_x+0.8)] [expr $mim_y+1]
}

# varactor bank halves, one on each tank side under its coupling MIMs
set rows $size(var_rows)
set per_row [expr ($size(var_m) + $rows - 1)/$rows]
set vw $size(var_w)
set vnf [expr $per_row + 2]
set dy [expr $vw + 1.09]
set half_w [expr $vnf/2.0*0.64 + 0.655]
set half_h [expr ($rows-1)/2.0*$dy + $vw/2 + 0.87]
set trunk_x [expr $jump_x + 0.4 + 1.1]
set var_x [expr $trunk_x + 0.5 + 0.8 + $half_w]
set var_y [expr $mim_y - 2 - $half_h]
foreach s {1 -1} net {gate_n gate_p} {
    set name var_$net
    fet_rows $name nfet_01v8 [expr $s*$var_x] $var_y $vw $size(var_l) $vnf $rows
    set straps {}
    for {set k 2} {$k < $vnf-2} {incr k 4} {lappend straps [expr $s > 0 ? $k : $vnf-1-$k]}
    set bands [list [list sd -0.2 0.2 [expr $s*$trunk_x]]]
    set spans {}
    foreach span [spans $name $size(var_m) $s $rows] {lappend spans [concat $span bank_column [list $bands]]}
    finger_rows $name $spans $straps
    foreach k $straps {
        set x [finger $name $k]
        rect m3 [expr $x-0.25] [expr [contact_row $name -1 0]-0.2] [expr $x+0.25] [expr $mim_y+1]
    }
    rect m2 [expr $s*($trunk_x-0.5)] [expr $var_y+$half_h-1] [expr $s*($trunk_x+0.5)] [expr $var_y-$half_h-1.5]
}

# gate bias resistors beside the bank halves, vbias on metal 5 below
set res_x [expr $var_x + $half_w + 1.5]
set res_y [expr $var_y + $half_h - 8.5]
set res_top [expr $res_y + $size(bias_l)/2 + 1.1]
set res_bot [expr $res_y - $size(bias_l)/2 - 1.1]
foreach s {1 -1} {
    place [poly_res $size(bias_w)] [expr $s*$res_x] $res_y {} l $size(bias_l)
    stack 1 3 [expr $s*$res_x] $res_top 0.4 0.6
    rect m3 [expr $s*$res_x-0.3] [expr $res_top-0.4] [expr $s*$res_x+0.3] [expr $mim_y+1]
    stack 1 4 [expr $s*$res_x] $res_bot 0.4 0.6
    via 4 [expr $s*$res_x] $res_bot
}
rect m5 [expr -$res_x-0.8] [expr $res_bot-0.8] [expr $res_x+0.8] [expr $res_bot+0.8]

# source-drain node: metal 4 track from both trunks to the filter resistor and capacitor
set sd_y [expr $var_y - $half_h - 1.5]
foreach s {1 -1} {stack 2 4 [expr $s*$trunk_x] $sd_y 0.6 0.6}

# enable switch on the axis below the pair, the tail line on its right
set tail_per_row [expr 2*(($size(tail_m) + 2*$size(tail_rows) - 1)/(2*$size(tail_rows)))]
set tnf [expr $tail_per_row + 2]
set tpitch [expr max($size(mirror_l), 0.35) + 0.29]
set tail_x [expr $tnf/2.0*$tpitch + 1.57]
set en_y [expr -$bus_out - 1.25]
set sw_w [expr double($size(switch_w))/$size(switch_nf)]
set sw_y [expr $en_y - 0.75 - $sw_w/2 - 0.87]
set gates [concat src [lrepeat $size(switch_nf) en] src]
set cols {src}
for {set j 1} {$j <= $size(switch_nf)+1} {incr j} {lappend cols [expr {$j%2 ? "src" : "tail"}]}
lappend cols src
fet switch nfet_01v8 0 $sw_y $sw_w $size(switch_l) $gates $cols guard 1
columns switch src [expr $sw_y+0.22*$sw_w] [expr $sw_y+0.43*$sw_w]
columns switch tail [expr $sw_y-0.43*$sw_w] [expr $sw_y-0.22*$sw_w] [expr $tail_x+0.3]
via 2 0 0 0.4 [expr 0.2*$pw]
via 2 0 [expr $sw_y+0.325*$sw_w] 0.4 [expr 0.2*$sw_w]
rect m3 -0.2 0 0.2 [expr $sw_y+0.325*$sw_w]
via 2 $tail_x [expr $sw_y-0.325*$sw_w] 0.4 [expr 0.2*$sw_w]
set sw_nf [dev switch nf]
foreach side {1 -1} {
    tie switch 0 0 0 [contact_row switch $side]
    tie switch [expr $sw_nf-1] [expr $sw_nf-1] $sw_nf [contact_row switch $side]
}
set sw_stubs {}
for {set j 2} {$j < $sw_nf} {incr j 2} {lappend sw_stubs [col switch $j]}
gate_stubs switch en 1 $en_y $sw_stubs

# tail mirror on the axis as rows of the schematic's 2/0.5 units, with the reference's units in a row
# of their own at the centre, so both share one centroid; wide fingers would not mirror the narrow
# units (their narrow-width threshold differs)
set ib_y [expr $sw_y - $sw_w/2 - 0.87 - 0.75]
set tw $size(mirror_w)
set trows $size(tail_rows)
set mrows [expr $trows + 1]
set tdy [expr $tw + 1.09]
set tail_h [expr ($mrows-1)/2.0*$tdy + $tw/2 + 0.87]
set tail_y [expr $ib_y - 0.75 - $tail_h]
set tguard [expr $tnf/2.0*$tpitch + 0.57]
set vss_x [expr -$tguard - 0.6]
set ground_x [expr $tguard + 2.3]
fet_rows tail nfet_01v8 0 $tail_y $tw $size(mirror_l) $tnf $mrows viagl 100
set tail_bands [list [list tail 0.12 0.38 [expr $tail_x+0.3]] [list vss -0.38 -0.12 [expr $vss_x-0.3]]]
set rows {}
foreach span [spans tail $size(tail_m) 1 $trows] {lappend rows [concat $span tail_column [list $tail_bands]]}
if {$size(ref_m) > $tnf-2} {puts stderr "ref_m must fit in a tail row"; quit -noprompt}
set ref_row [expr $trows/2]
set ref_k0 [expr ($tnf - $size(ref_m))/2]
set ref_k1 [expr $ref_k0 + $size(ref_m) - 1]
set rows [linsert $rows $ref_row [list $ref_k0 $ref_k1 ref_column [list [list vss -0.38 -0.12 [expr $vss_x-0.3]]]]]
set top_run [finger_rows tail $rows none]
for {set r 0} {$r < $mrows} {incr r} {
    set rc [expr $tail_y + ($r - ($mrows-1)/2.0)*$tdy]
    via 1 -$tguard [expr $rc-0.25] 0.26 0.26
    via 2 $vss_x [expr $rc-0.25] 0.3 0.28
    if {$r != $ref_row} {via 2 $tail_x [expr $rc+0.25] 0.3 0.28}
}

# reference drains on the gate bars at both ends of their row
for {set j [expr $ref_k0+1]} {$j <= $ref_k1} {incr j 2} {
    set x [col tail $j]
    rect m1 [expr $x-0.115] [expr [contact_row tail -1 $ref_row]-0.13] [expr $x+0.115] [expr [contact_row tail 1 $ref_row]+0.13]
}

set tail_bottom [expr $tail_y - $tail_h]
set vss_y [expr $tail_bottom - 1.0]
rect m3 [expr $tail_x-0.2] [expr $sw_y-0.325*$sw_w] [expr $tail_x+0.2] [expr $tail_y-$tail_h+0.87]
set line_x [expr -$tguard - 3.9]
rect m2 [expr $line_x+1.8] [expr $vss_y-0.25] [expr $ground_x+2.6] [expr $vss_y+0.25]
via 2 $vss_x $vss_y 0.3 0.4
set stubs {}
for {set k [lindex $top_run 0]} {$k <= [lindex $top_run 1]} {incr k 4} {lappend stubs [finger tail $k]}
foreach x $stubs {
    rect m1 [expr $x-0.15] [contact_row tail 1 [expr $mrows-1]] [expr $x+0.15] $ib_y
    via 1 $x $ib_y 0.3 0.3
}
rect m2 $line_x [expr $ib_y-0.25] [expr [lindex $stubs end]+0.15] [expr $ib_y+0.25]

# grounding device and enable inverter on the right of the tail
set ground_y [expr $ib_y - 2.12]
fet ground nfet_01v8 $ground_x $ground_y $size(ground_w) $size(ground_l) {en_b} {tail vss} guard 1
set x [side_via ground 0 $ground_y]
rect m2 $tail_x [expr $ground_y-0.2] $x [expr $ground_y+0.2]
via 2 $tail_x $ground_y 0.4 0.3
set x [side_via ground 1 $ground_y]
rect m2 [expr $x-0.15] $ground_y [expr $x+0.15] $vss_y

set inv_y [expr $en_y - 0.75 - 0.87 - 0.5]
set inv_n_x [expr $ground_x + 3.0]
set inv_p_x [expr $inv_n_x + 3.6]
fet inv_n nfet_01v8 $inv_n_x $inv_y $size(inv_n_w) $size(inv_l) {en} {vss en_b} guard 1
fet inv_p pfet_01v8 $inv_p_x $inv_y $size(inv_p_w) $size(inv_l) {en} {en_b vdd} guard 1 viagr 100
gate_stubs inv_n en 1 $en_y $inv_n_x
gate_stubs inv_p en 1 $en_y $inv_p_x
rect m2 [expr [lindex $sw_stubs 0]-0.2] [expr $en_y-0.25] [expr $inv_p_x+0.2] [expr $en_y+0.25]
set enb_x [side_via inv_n 1 $inv_y]
set x [side_via inv_p 0 $inv_y]
rect m2 [expr $enb_x-0.15] [expr $inv_y-0.2] $x [expr $inv_y+0.2]
set enb_y [expr $ground_y + $size(ground_w)/2 + 1.4]
rect m2 [expr $enb_x-0.15] $inv_y [expr $enb_x+0.15] $enb_y
rect m2 $ground_x [expr $enb_y-0.2] [expr $enb_x+0.15] [expr $enb_y+0.2]
gate_stubs ground en_b 1 $enb_y $ground_x
set x [side_via inv_n 0 $inv_y]
via 2 $x $inv_y 0.3 0.3
rect m3 [expr $x-0.2] $inv_y [expr $x+0.2] $vss_y
via 2 $x $vss_y 0.3 0.4

# vdd: n-well ring of the pair, the inverter's source and its n-well
set vdd_x [expr $inv_p_x + 1.6]
set vdd_y [expr $inv_y - 1.8]
set ring_x [expr $dnw_x - 1.4]
box values [expr $ring_x-0.6]um [expr -$dnw_y-0.115]um [expr $ring_x+0.6]um [expr -$dnw_y+0.055]um
sky130::mcon_draw
rect m1 [expr $ring_x-0.2] [expr -$dnw_y] [expr $ring_x+0.2] [expr $vdd_y-0.2]
rect m1 [expr $ring_x-0.2] [expr $vdd_y-0.2] [expr $vdd_x+0.2] [expr $vdd_y+0.2]
rect m1 [expr $vdd_x-0.2] $vdd_y [expr $vdd_x+0.2] [expr $inv_y+0.3]
rect m1 [col inv_p 1] [expr $inv_y-0.3] [expr $vdd_x+0.2] [expr $inv_y+0.3]

# ib line decoupling on the left, sd decoupling and control filter on the right
set lw $size(line_w)
set line_cx [expr $line_x - 2.0 - $lw/2 - 0.93]
set line_cy [expr min($sd_y, -$bus_out) - 2.5 - $lw/2 - 0.2]
mim $line_cx $line_cy $lw h
stack 2 4 $line_x $ib_y 0.6 0.6
rect m4 [expr $line_cx] [expr $ib_y-0.5] $line_x [expr $ib_y+0.5]
set dw $size(decouple_w)
set dec_cx [expr $vdd_x + 1.5 + $dw/2 + 0.93]
set dec_cy [expr min($sd_y, -$bus_out) - 2.5 - $dw/2 - 0.2]
mim $dec_cx $dec_cy $dw
rect m4 [expr -$trunk_x-0.3] [expr $sd_y-0.3] [expr $dec_cx+$dw/2+3] [expr $sd_y+0.3]
rect m4 [expr $dec_cx-2] $sd_y [expr $dec_cx] [expr $dec_cy]
set filt_x [expr $dec_cx + $dw/2 + 3]
set filt_y [expr $sd_y - 4.5]
place [poly_res $size(filter_w)] $filt_x $filt_y {} l $size(filter_l)
set filt_top [expr $filt_y + $size(filter_l)/2 + 1.1]
set filt_bot [expr $filt_y - $size(filter_l)/2 - 1.1]
stack 1 4 $filt_x $filt_top 0.6 0.6
rect m1 [expr $filt_x-0.3] [expr $filt_bot-0.3] [expr $filt_x+0.3] [expr $filt_bot+0.3]
rect m4 [expr $filt_x-0.3] $filt_top [expr $filt_x+0.3] $sd_y

# vss rail on metal 3 under the capacitors' bottom plates and the tail's sources
set rail_y [expr min($line_cy-$lw/2, $vss_y) - 3]
rect m3 [expr $line_cx-$lw/2-0.9] [expr $rail_y-1] [expr $dec_cx+$dw/2+0.9] $rail_y
rect m3 [expr $line_cx-2] $rail_y [expr $line_cx+2] [expr $line_cy-$lw/2]
rect m3 [expr $dec_cx-2] $rail_y [expr $dec_cx+2] [expr $dec_cy-$dw/2]
rect m3 [expr $vss_x-0.2] $rail_y [expr $vss_x+0.2] [expr $tail_y+$tail_h-0.87]

# ports in the schematic's order, then the inner nets that benches probe
pin vdd m1 $vdd_x $vdd_y 1
pin vss m3 0 [expr $rail_y-0.5] 2
pin ib m2 [expr $line_x+0.5] $ib_y 3
pin en m2 0.5 $en_y 4
pin vctl m1 $filt_x $filt_bot 5
pin vbias m5 0 $res_bot 6
pin tank_p m5 [expr -$sheet_x1/2] [expr $mim_y+1] 7
pin tank_n m5 [expr $sheet_x1/2] [expr $mim_y+1] 8
pin gate_p m3 [expr -$res_x] [expr $mim_y-0.5]
pin gate_n m3 $res_x [expr $mim_y-0.5]
pin src m3 0 [expr $sw_y+0.325*$sw_w+1]
pin sd m4 0 $sd_y
pin tail m3 $tail_x [expr $tail_y+0.5]
pin en_b m2 [expr $ground_x+0.5] $enb_y

# one flat cell, so the .mag needs none of the generator cells beside it
select top cell
flatten $cell
load $cell
cd $out
save $cell
gds write $cell
quit -noprompt
