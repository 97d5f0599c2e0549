# ebb-anchor: the build. Every target rebuilds what it needs from source.
#   make netlists   xschem leaf cells -> build/xschem/CELL.spice (the netlists that every simulation reads)
#   make run        the transistor loop at the typical corner (bench loop: the characterisation, the
#                   transistor loop and the model from the same preset), printing its figures
#   make model      the model bench at the typical corner (characterisation, cold start, bandwidth)
#   make logic      the logic bench (the controller around the model, and the Icarus reset test)
#   make synth      the controller through Yosys (read_slang): no latch, no warning that matters
#   make test       the project's own tests, then signoff run on each configuration in signoff/
#   make plots      the committed PNG plots, from fresh runs

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard xschem/ebb_*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists run model logic synth test unit signoff plots clean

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
	@for t in openvaf verilator g++ iverilog vvp yosys; do command -v $$t >/dev/null || { echo "$$t is not on PATH"; exit 1; }; done
	@command -v signoff >/dev/null || { echo "signoff (the project's sign-off tool) is not on PATH"; exit 1; }
	@test -d $(PDK_ROOT)/sky130A || { echo "the sky130A kit is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p $(HOME)/.xschem

# The transistor loop at the typical corner, with the model beside it (about 22 minutes).
run: setup netlists
	signoff sim signoff/pll.toml loop --corner tt

# The model bench at the typical corner (signoff sim ... --corner ss or ff for the others).
model: setup netlists
	signoff sim signoff/pll.toml model --corner tt

# The logic bench: the controller's cases around the model, and the reset test in Icarus.
logic: setup netlists
	signoff sim signoff/pll.toml logic

synth: setup
	TMPDIR=/tmp tclsh scripts/synth_check.tcl

# The project's own tests: the measurement's known answers and the scan of the IP's netlists.
unit: setup netlists
	tclsh tests/run.tcl
	tclsh scripts/scan_netlists.tcl $(NETLISTS) spice/*.spice
	TMPDIR=/tmp tclsh scripts/synth_check.tcl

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
