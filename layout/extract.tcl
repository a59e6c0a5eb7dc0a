# magic -dnull -noconsole -rcfile $MAGICRC extract.tcl CELL
# reads build/layout/CELL.mag, writes build/layout/CELL.spice

set cell [lindex $argv end]
set out [file normalize [file dirname [info script]]/../build/layout]
file mkdir $out/$cell
cd $out
load $cell
select top cell

extract path $cell
extract do capacitance
extract do coupling
extract no resistance
extract no length
extract all

# capacitance only, the cell's ports in their index order
ext2spice hierarchy off
ext2spice format ngspice
ext2spice scale off
# couplings under 0.1 fF are left out: in the bias cell they are 1,300 of 2,150 capacitors but 0.6 % of
# its capacitance, mostly between a filter resistor's segments and its ends, and they took a third of
# the time of a whole-circuit sweep run
ext2spice cthresh 0.1
ext2spice subcircuit top on
ext2spice merge none
ext2spice -p $cell -o $cell/unmerged.spice
ext2spice merge conservative
ext2spice -p $cell -o $cell/merged.spice

# junction area and perimeter of each diffusion net, summed over the MOS lines of a netlist
proc number {value} {
    if {[string index $value end] eq "k"} {return [expr {[string range $value 0 end-1]*1e3}]}
    return $value
}

proc junctions {path} {
    set sums [dict create]
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {![regexp {^X\S* (\S+) \S+ (\S+) \S+ sky130_fd_pr__[np]fet} $line -> drain source]} continue
        set m 1
        regexp { M=([0-9]+)} $line -> m
        foreach {key net} [list ad $drain as $source pd $drain ps $source] {
            regexp " $key=(\\S+)" $line -> value
            set kind $net,[string index $key 0]
            if {![dict exists $sums $kind]} {dict set sums $kind 0}
            dict set sums $kind [expr {[dict get $sums $kind] + $m*[number $value]}]
        }
    }
    close $file
    return $sums
}

# merging keeps the first finger's junction values, and Magic gives one finger the whole area of a
# shared diffusion, which M then multiplies; scale each net back to its unmerged total
set want [junctions $cell/unmerged.spice]
set have [junctions $cell/merged.spice]
set input [open $cell/merged.spice]
set output [open $cell.spice w]
while {[gets $input line] >= 0} {
    # a dummy with all its terminals on one net carries nothing but simulation time
    if {[regexp {^X\S* (\S+) \1 \1 \1 sky130_fd_pr__[np]fet} $line]} continue
    if {[regexp {^X\S* (\S+) \1 \S+ sky130_fd_pr__res} $line]} continue
    if {[regexp {^X\S* (\S+) \S+ (\S+) \S+ sky130_fd_pr__[np]fet} $line -> drain source]} {
        foreach {key net} [list ad $drain as $source pd $drain ps $source] {
            set kind $net,[string index $key 0]
            regexp " $key=(\\S+)" $line -> value
            set scale [expr {[dict get $have $kind] > 0 ? [dict get $want $kind]/[dict get $have $kind] : 0}]
            regsub " $key=\\S+" $line [format " %s=%.6g" $key [expr {[number $value]*$scale}]] line
        }
        # the kit scales each device's mismatch by its mult, not by M, so a merged line passes its
        # count on as mult as well, or its fingers would share one draw of a single finger's size
        if {[regexp { M=([0-9]+)} $line -> m]} {append line " mult=$m"}
    }
    puts $output $line
}
close $input
close $output
quit -noprompt
