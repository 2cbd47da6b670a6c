# ---------------------------------------------------------------------------
# Makefile            AWAROT build, simulation and sign-off
# ---------------------------------------------------------------------------

PYTHON   ?= python3
CONFIG   ?= signoff/awarot.toml
BENCH    ?= count
CORNER   ?= tt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME    := $(CURDIR)/build/xschem_home

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/netlists/%.spice,$(SCHEMATICS))

.PHONY: all schematics netlists sim demo cycles signoff test clean

all: netlists

# ---------------------------------------------------------------------------
# Leaf netlists from xschem
# ---------------------------------------------------------------------------

netlists: $(NETLISTS)

# The retimer and select driver are written from device lists; the other leaves are edited in xschem.
schematics:
	$(PYTHON) tools/logic_schematics.py

# A private HOME with .xschem keeps xschem from exiting without a netlist.
build/netlists/%.spice: xschem/%.sch
	@mkdir -p build/netlists $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlists $<
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# One /4.5 rotation at tt and 1.6 GHz, nominal devices, on one core
demo: netlists
	signoff sim $(CONFIG) power --corner tt -j 1 --out build/demo
	$(PYTHON) tools/demo.py build/demo

# Two rotation cycles at tt, to show that one judged cycle is enough
cycles: netlists
	signoff sim $(CONFIG) spur --corner tt --samples 2 --at cycles=2 -j 2 --out build/cycles
	$(PYTHON) tools/cycle_agreement.py build/cycles/spec/spur/*

signoff: netlists
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
