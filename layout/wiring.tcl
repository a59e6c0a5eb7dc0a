# magic -dnull -noconsole -rcfile $MAGICRC wiring.tcl, from build/layout after extract.tcl lorband_core,
# writes the top cell's own netlist with its cells as instances, for lorband.wiring

load lorband_core
extract path lorband_core
ext2spice hierarchy on
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p lorband_core -o lorband_core/hierarchy.spice
quit -noprompt
