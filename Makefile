# ---------------------------------------------------------------------------
# Makefile            AWAROT build, simulation and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
CONFIG   ?= signoff/awarot.toml
BENCH    ?= count
CORNER   ?= tt
JOBS     ?= 4
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME    := $(CURDIR)/build/xschem_home

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := build/netlists/latch.spice build/netlists/tap.spice build/netlists/pass_gate.spice \
               build/netlists/output_driver.spice build/netlists/feedback_driver.spice

.PHONY: all netlists layout lvs-netlist layout-plot sim demo cycles crossed ramps ledger signoff test clean spectrum

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# A private HOME with .xschem keeps xschem from exiting without a netlist.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

layout: build/layout/core.gds build/netlists/core_lvs.spice

# The generator reuses cell files it finds, so every run starts from an empty folder.
build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	@grep 'magic drc' build/layout/magic.log
	@test -s $@

lvs-netlist: build/netlists/core_lvs.spice

layout-plot: build/layout/core.gds
	$(PYTHON_EXE) tools/core_plot.py build/layout/core.gds doc/img/core_layout.png

# The estimated wire loads of core.spice stay out of the LVS schematic.
build/netlists/core_lvs.spice: spice/core.spice spice/div4.spice spice/mux8.spice spice/outbuf.spice $(CORE_LEAVES)
	@mkdir -p build/netlists
	{ echo "* core_lvs.spice: core schematic for LVS, without estimated wire loads"; \
	  for f in $(CORE_LEAVES) spice/div4.spice spice/mux8.spice spice/outbuf.spice; do \
	      grep -v '^\*\*\|^\.PININFO\|^\*\.PININFO' $$f; done; \
	  grep -iv '^c[w]' spice/core.spice; } >$@

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One /4.5 rotation at tt and 1.6 GHz, nominal devices, on one core
demo: netlists layout
	signoff sim $(CONFIG) power --corner tt -j 1 --out build/demo
	$(PYTHON) tools/demo.py build/demo

# Two rotation cycles at tt, to show that one judged cycle is enough
cycles: netlists
	signoff sim $(CONFIG) spur --corner tt --samples 2 --at cycles=2 -j 2 --out build/cycles
	$(PYTHON) tools/cycle_agreement.py build/cycles/spec/spur/*

# Short block benches at crossed corners, outside CI
crossed: netlists layout
	signoff sim sweeps/crossed.toml phases periods startup escape -j $(JOBS) --out build/crossed

# Start-up from supply ramps of 1 ns to 1 us at the slow corners, outside CI
ramps: netlists layout
	signoff sim sweeps/ramps.toml startup -j $(JOBS) --out build/ramps

# Supply current of each block at tt, outside CI
ledger: netlists layout
	signoff sim sweeps/ledger.toml ledger --corner tt -j 1 --out build/ledger

signoff: netlists
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------------------
# Spur model
# ---------------------------------------------------------------------------

# Long edge train of the model from a phases (or model) run folder's delays
# and the noise bench's floor, outside CI. DELAYS and NOISE may name other folders.
SPECTRUM := build/spectrum
DELAYS   ?= $(SPECTRUM)/phases/spec/phases/tt_fin_1600000000.0
NOISE    ?= $(SPECTRUM)/noise/spec/noise/tt_fin_1600000000.0

spectrum: $(DELAYS)/delays.txt $(NOISE)/run.log
	$(PYTHON) model/spectrum.py $(DELAYS) $(NOISE) doc/img/spectrum_tt.png doc/img/spectrum_tt.txt

$(SPECTRUM)/phases/spec/phases/tt_fin_1600000000.0/delays.txt: | netlists layout
	signoff sim $(CONFIG) phases --corner tt -j 1 --out $(SPECTRUM)/phases

$(SPECTRUM)/noise/spec/noise/tt_fin_1600000000.0/run.log: | netlists
	signoff sim $(CONFIG) noise --corner tt -j 1 --out $(SPECTRUM)/noise

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Test-mode logic in Icarus
# ---------------------------------------------------------------------------

.PHONY: logic

logic:
	signoff sim $(CONFIG) logic --corner tt -j 1 --out build/logic_sim

# ---------------------------------------------------------------------------
# Test logic
# ---------------------------------------------------------------------------

.PHONY: flow

# Stock ORFS flow on sky130hd, then slack at the slow and fast corners
flow:
	flow/run.sh

# ---------------------------------------------------------------------------
# One test window on the transistor macro (outside CI, about half an hour)
# ---------------------------------------------------------------------------

.PHONY: testwindow

testwindow: netlists layout
	mkdir -p build/testwindow
	iverilog -g2012 -o build/testwindow/testwindow.vvp benches/testwindow_top.sv rtl/testmode.sv
	signoff sim sweeps/testwindow.toml testwindow -j 1 --out build/testwindow/run

# ---------------------------------------------------------------------------
# Datasheet plots and tables from the last sign-off run (RUN names it)
# ---------------------------------------------------------------------------

.PHONY: datasheet

RUN ?= the last sign-off run in build/signoff
SPEC = build/signoff/awarot/spec

datasheet:
	$(PYTHON) tools/plots.py periods $(SPEC)/count/tt_fin_1600000000.0 doc/img/count_periods.png
	$(PYTHON) tools/plots.py corners $(SPEC)/values.csv spur -40 doc/img/spurs_corners.png
	$(PYTHON) tools/plots.py corners $(SPEC)/values.csv phase_steps 4 doc/img/steps_corners.png
	$(PYTHON) tools/plots.py model doc/img/model_agreement.png $(SPEC)/model/*
	$(PYTHON) tools/datasheet_tables.py "$(RUN)" doc/datasheet.rst $(SPEC)/values.csv build/signoff/core/spec/values.csv
