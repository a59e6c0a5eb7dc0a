PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := vco_core_h vco_core_l split mixer ifbuf bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/lorband.toml

.PHONY: all netlist sweep disturb test signoff plots clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its user folder, and several runs in one second need the memory undo
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlist/$*.log; rm -f $@; exit 1; }


# nine-point sweep at typical, with its table
sweep: netlist
	signoff sim $(CONFIG) sweep --corner tt

# vco_h running while en_l rises
disturb: netlist
	signoff sim $(CONFIG) disturb --corner tt

test:
	python3 -m pytest -q tests

signoff: netlist
	signoff run $(CONFIG)

# from the waveforms of the last signoff run
plots:
	PYTHONPATH=. python3 doc/plot_tuning.py doc/tuning.png

clean:
	rm -rf build
