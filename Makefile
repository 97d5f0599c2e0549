# ebb-anchor: the build. Every target rebuilds what it needs from source.
#   make netlists   xschem leaf cells -> build/xschem/CELL.spice (the netlists that every simulation reads)
#   make run        the transistor loop at the typical corner, printing its figures
#   make test       the project's own tests, then signoff run on each configuration in signoff/
#   make plots      the committed PNG plots, from fresh runs

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard xschem/ebb_*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists run test unit signoff plots clean

all: netlists

netlists: $(NETLISTS)

# xschem comments out its top cell's .subckt and .ends lines; they are restored here so that
# the SPICE levels above and hand-run decks can .include the netlist. signoff reads either form.
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem build/xschem/tmp-$*
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem/tmp-$* $<
	@test -s build/xschem/tmp-$*/$*.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/tmp-$*/$*.spice > $@
	@rm -rf build/xschem/tmp-$*

build/xschem:
	mkdir -p $@

# What the project's runs need on a fresh machine (Debian): the tools that the image does not
# bring are installed here; CI's .ci/run does the same before calling `make test`.
setup:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y tcl8.6 tcllib; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v xschem >/dev/null || { echo "xschem is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff (the project's sign-off tool) is not on PATH"; exit 1; }
	@test -d $(PDK_ROOT)/sky130A || { echo "the sky130A kit is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p $(HOME)/.xschem

# The transistor loop at the typical corner (about 21 minutes on one core).
run: setup netlists
	signoff sim signoff/pll.toml loop --corner tt

# The first form of the model: the behavioural loop, and the linear loop's bandwidth and peaking.
model: setup
	@mkdir -p build/model
	ngspice -b model/loop_behav.sp > build/model/loop_behav.log 2>&1 || { tail -20 build/model/loop_behav.log; exit 1; }
	SIGNOFF_DIR=build/model SIGNOFF_VDD=1.8 tclsh scripts/loop_figures.tcl --target-mhz 800 --ref-mhz 100 --cycles 50
	tclsh model/loop_linear.tcl model/params_tt.tcl 4 7 8

# The project's own tests: the measurement's known answers and the scan of the IP's netlists.
unit: setup netlists
	tclsh tests/run.tcl
	tclsh scripts/scan_netlists.tcl $(NETLISTS) spice/*.spice

# Sign-off, whole, on each configuration in signoff/; its last line is the verdict.
signoff: setup netlists
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

test: unit signoff

plots: setup netlists
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y gnuplot-nox; }
	tclsh scripts/plots.tcl

clean:
	rm -rf build
