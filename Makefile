PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := vco_core_h vco_core_l split mixer ifbuf bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/lorband.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := vco_core_h vco_core_l mixer split ifbuf bias lorband_core

.PHONY: all netlist layout sweep disturb test signoff plots clean logic flow

all: netlist layout

netlist: $(NETLISTS) build/netlist/lorband_core.spice build/waits.spice

# xschem needs its user folder, and several runs in one second need the memory undo
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlist/$*.log; rm -f $@; exit 1; }

# drawn cells: magic writes build/layout/CELL.mag, CELL.gds and the merged extraction CELL.spice
layout: $(DRAWN:%=build/layout/%.gds)

# each core draws and extracts in its own folder; magic exits 0 after a script error, so check the outputs
build/layout/vco_core_h.gds build/layout/vco_core_l.gds: build/layout/%.gds: layout/vco_core.tcl layout/extract.tcl
	@mkdir -p build/layout/$*
	@rm -f $@ build/layout/$*.spice
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/vco_core.tcl $* > draw.log 2>&1
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl $* > extract.log 2>&1
	@test -s $@ && test -s build/layout/$*.spice || { tail -n 20 build/layout/$*/draw.log build/layout/$*/extract.log; exit 1; }

# the mixer, split, ifbuf and bias each draw from their own script and extract in build/layout
build/layout/mixer.gds build/layout/split.gds build/layout/ifbuf.gds build/layout/bias.gds: build/layout/%.gds: layout/%.tcl layout/extract.tcl
	@mkdir -p build/layout
	@rm -f $@ build/layout/$*.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl $* > $*_extract.log 2>&1
	@test -s $@ && test -s build/layout/$*.spice || { tail -n 20 build/layout/$*.log build/layout/$*_extract.log; exit 1; }

# the core's LVS netlist: its six cells with the instances and nets between them
build/netlist/lorband_core.spice: $(NETLISTS) spice/lorband_core.spice
	cat $^ > $@

# the top cell places the six drawn cells and writes its LEF; its flat merged extraction serves the
# core's own bench, and its hierarchical one gives lorband_core_wiring.spice, the core that the
# whole-circuit benches simulate
build/layout/lorband_core.gds: layout/lorband_core.tcl layout/extract.tcl layout/wiring.tcl lorband/wiring.py \
		spice/lorband_core.spice $(filter-out build/layout/lorband_core.gds,$(DRAWN:%=build/layout/%.gds))
	@rm -f $@ build/layout/lorband_core.spice build/layout/lorband_core_wiring.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lorband_core.tcl > lorband_core.log 2>&1
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl lorband_core > lorband_core_extract.log 2>&1
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/wiring.tcl > lorband_core_wiring.log 2>&1
	@test -s $@ && test -s build/layout/lorband_core.spice && test -s build/layout/lorband_core.lef \
		&& test -s build/layout/lorband_core/hierarchy.spice \
		|| { tail -n 20 build/layout/lorband_core.log build/layout/lorband_core_extract.log build/layout/lorband_core_wiring.log; rm -f $@; exit 1; }
	python3 -m lorband.wiring build/layout/lorband_core/hierarchy.spice spice/lorband_core.spice \
		build/layout/lorband_core_wiring.spice || { rm -f $@; exit 1; }

# the controller's waits as parameters for the chain bench, its Icarus bench, and its OpenROAD flow
build/waits.spice: rtl/lorband_waits.svh lorband/logic.py
	python3 -m lorband.logic waits $< $@

logic:
	python3 -m lorband.logic bench --out build/logic --strict

flow:
	python3 flow/run.py

# verilog-a model of the macro
.PHONY: model
model: build/model/lorband.osdi

build/model/lorband.osdi: model/lorband.va
	@mkdir -p build/model
	openvaf $< -o $@

# nominal nine-point sweep at typical, then its table; the mismatch samples run in make signoff
sweep: netlist layout
	signoff sim $(CONFIG) sweep --corner tt --samples 0 -j 1 --out build/sweep
	python3 -m lorband.sweep_table build/sweep/spec/sweep/tt

# vco_h running while en_l rises
disturb: netlist layout
	signoff sim $(CONFIG) disturb --corner tt

# 32 fixed-seed mismatch samples of the sweep at the crossing of highest nominal stress in
# make crossings, on at most four cores; MISMATCH_SEED=2 draws the second set into build/mismatch_seed2
MISMATCH_CORNER := fs_1v9_cold
MISMATCH_JOBS ?= 4
MISMATCH_SEED ?=
MISMATCH_OUT := build/mismatch$(if $(MISMATCH_SEED),_seed$(MISMATCH_SEED))
.PHONY: mismatch
mismatch: netlist layout
	signoff sim corners/crossings.toml sweep --corner $(MISMATCH_CORNER) --samples 32 -j $(MISMATCH_JOBS) \
	  $(if $(MISMATCH_SEED),--seed $(MISMATCH_SEED)) --out $(MISMATCH_OUT) > $(MISMATCH_OUT).log 2>&1; \
	  status=$$?; tail -n 40 $(MISMATCH_OUT).log; \
	  python3 doc/corner_tables.py mismatch $(MISMATCH_CORNER) $(MISMATCH_OUT) || status=1; exit $$status

# every bench at the crossed corners, outside CI; make -j3 crossed runs three at a time,
# and a failed run is listed while the rest still run
CROSSED_BENCHES := taps stability startup poles tank sweep
CROSSED_CORNERS := ss_cold_low ff_hot_1v7 ff_hot_high sf fs
CROSSED_LOGS := $(foreach bench,$(CROSSED_BENCHES),$(CROSSED_CORNERS:%=build/crossed/$(bench)/%.log))
.PHONY: crossed
crossed: netlist layout
	@rm -f $(CROSSED_LOGS)
	@$(MAKE) --no-print-directory -k $(CROSSED_LOGS); status=$$?; grep -H '^row ' $(CROSSED_LOGS); exit $$status

build/crossed/%.log:
	@mkdir -p $(@D)
	signoff sim corners/crossed.toml $(notdir $(*D)) --corner $(notdir $*) --samples 0 -j 1 \
	  --out build/crossed/$* > $@.part 2>&1 || { echo "exit $$?: $@.part"; exit 1; }
	@mv $@.part $@

# 4 us of the whole circuit with no start charge at three tuning points, against the sweep at tt
# of the same run, outside CI; the sweep runs first, then the three long runs side by side
.PHONY: longrun
longrun: netlist layout
	@rm -rf build/longrun && mkdir -p build/longrun
	signoff sim benches/longrun.toml sweep --corner tt --samples 0 -j 1 --out build/longrun/sweep \
	  > build/longrun/sweep.log 2>&1 || { tail -n 20 build/longrun/sweep.log; exit 1; }
	signoff sim benches/longrun.toml longrun --corner tt --at vt=0.30,0.90,1.50 --samples 0 -j 3 \
	  --out build/longrun/runs > build/longrun/runs.log 2>&1 || { tail -n 20 build/longrun/runs.log; exit 1; }
	python3 -m lorband.longrun build/longrun/runs build/longrun/sweep > build/longrun/record.txt; \
	  status=$$?; cat build/longrun/record.txt; exit $$status

# the sweep and the noise bench at every crossing of process, supply and temperature, with typical
# and with high passives, outside CI; the 40 sweeps are long (about 50 minutes on three cores).
# CROSSINGS_JOBS runs go side by side, CROSSINGS_SWEEPS narrows the sweeps to some crossings, and
# CROSSINGS_OUT moves the runs. CROSSINGS_BUILD points them at a copy of build/netlist and build/layout,
# which keeps a long record on one design while the build changes. A failed run is listed in the
# closing tables while the rest still run.
CROSSINGS := $(shell sed -n 's/^name = "\(.*_1v[79]_.*\)"$$/\1/p' corners/crossings.toml)
CROSSINGS_SWEEPS ?= $(CROSSINGS)
CROSSINGS_JOBS ?= 3
CROSSINGS_OUT ?= build/crossings
CROSSINGS_BUILD ?= build
CROSSINGS_NOISE_LOGS := $(CROSSINGS:%=$(CROSSINGS_OUT)/noise/%.log)
CROSSINGS_SWEEP_LOGS := $(CROSSINGS_SWEEPS:%=$(CROSSINGS_OUT)/%.log)
CROSSINGS_STALE := $(CROSSINGS_NOISE_LOGS) $(CROSSINGS:%=$(CROSSINGS_OUT)/%.log)
.PHONY: crossings
crossings: netlist layout
	@rm -f $(CROSSINGS_STALE) $(CROSSINGS_STALE:%=%.part)
	@$(MAKE) --no-print-directory -k -j$(CROSSINGS_JOBS) $(CROSSINGS_NOISE_LOGS) $(CROSSINGS_SWEEP_LOGS); \
	  status=$$?; \
	  python3 doc/corner_tables.py crossings --out $(CROSSINGS_OUT) || status=1; \
	  PYTHONPATH=. python3 doc/corner_tables.py noise --out $(CROSSINGS_OUT) || status=1; \
	  exit $$status

$(CROSSINGS_SWEEP_LOGS): $(CROSSINGS_OUT)/%.log:
	@mkdir -p $(@D)
	signoff sim corners/crossings.toml sweep --corner $* --samples 0 -j 1 -D build=$(CROSSINGS_BUILD) \
	  --out $(CROSSINGS_OUT)/$* > $@.part 2>&1 || { echo "exit $$?: $@.part"; exit 1; }
	@mv $@.part $@

$(CROSSINGS_NOISE_LOGS): $(CROSSINGS_OUT)/noise/%.log:
	@mkdir -p $(@D)
	signoff sim corners/crossings.toml noise --corner $* --samples 0 -j 1 -D build=$(CROSSINGS_BUILD) \
	  --out $(CROSSINGS_OUT)/noise/$* > $@.part 2>&1 || { echo "exit $$?: $@.part"; exit 1; }
	@mv $@.part $@

test: model
	python3 -m pytest -q tests

signoff: netlist layout
	signoff run $(CONFIG)

# tuning curves from the waveforms of the last signoff run, cell plots from the built layouts
plots: layout
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	PYTHONPATH=. python3 doc/plot_tuning.py doc/tuning.png
	PYTHONPATH=. python3 doc/plot_spectrum.py build/signoff/lorband/spec/sweep/tt doc/spectrum.png
	PYTHONPATH=. python3 doc/plot_startup.py build/signoff/lorband/spec/startup/ss_cold doc/startup.png
	for cell in $(DRAWN); do $(PYTHON_EXE) doc/plot_layout.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

clean:
	rm -rf build

# loop bandwidth over a full chirp, on the model bench's tables at the three locked corners;
# make -j3 pll runs the three benches side by side, and TABLES="a.json b.json" runs on given tables
PLL_CORNERS := tt ss_cold ff_hot
.PHONY: pll
pll: model $(if $(TABLES),,$(PLL_CORNERS:%=build/pll/%.log))
	python3 -m lorband.pll --out build/pll $(or $(TABLES),$(PLL_CORNERS:%=build/pll/%))

build/pll/%.log: netlist layout model
	@rm -rf build/pll/$* $@
	@mkdir -p build/pll
	signoff sim $(CONFIG) model --corner $* --samples 0 -j 1 --out build/pll/$* > $@.part 2>&1 \
	  || { tail -n 20 $@.part; exit 1; }
	@mv $@.part $@

# lorband_ctrl in d_cosim driving the whole macro from reset at tt, with its settled reference
# beside it on a second core; build/cosim/record.txt is written on a failure too
.PHONY: cosim
cosim: netlist layout build/cosim/lorband_ctrl_cosim.vvp
	@rm -rf build/cosim/run build/cosim/record.txt
	signoff sim benches/cosim.toml cosim reference --corner tt --samples 0 -j 2 --out build/cosim/run \
	  > build/cosim/sim.log 2>&1; sim=$$?; \
	{ cat build/cosim/sim.log; python3 -m lorband.cosim build/cosim/run/spec/cosim/tt \
	  build/cosim/run/spec/reference/tt; } > build/cosim/record.txt; record=$$?; \
	cat build/cosim/record.txt; test $$sim -eq 0 && test $$record -eq 0

build/cosim/lorband_ctrl_cosim.vvp: benches/lorband_ctrl_cosim.sv rtl/lorband_ctrl.sv rtl/lorband_waits.svh
	@mkdir -p build/cosim
	iverilog -g2012 -I rtl -o $@ benches/lorband_ctrl_cosim.sv rtl/lorband_ctrl.sv
