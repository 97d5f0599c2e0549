# ebb-anchor: the build. Every target rebuilds what it needs from source.
#   make netlists   xschem leaf cells -> build/xschem/CELL.spice (the netlists that every simulation reads)
#   make layout     the drawn block ebb_vco from layout/ebb_vco.tcl (Magic, batch) -> build/layout/ebb_vco.gds
#                   and its LEF build/layout/ebb_vco.lef, and its LVS schematic build/vco/ebb_vco.spice
#                   (spice/ebb_vco.spice with its leaf cells)
#   make pex        the drawn block's extraction (signoff extract: Magic and Netgen), its fingers joined
#                   into devices by scripts/merge_fingers.tcl -> build/vco/ebb_vco.pex.spice, the netlist
#                   that every bench of both configurations simulates
#   make run        the transistor loop at the typical corner (bench loop: the characterisation, the
#                   transistor loop and the model from the same preset), printing its figures
#   make model      the model bench at the typical corner (characterisation, cold start, bandwidth)
#   make logic      the logic bench (the controller around the model, and the Icarus reset test)
#   make synth      the controller through Yosys (read_slang): no latch, no warning that matters
#   make flow       the controller through the kit's stock OpenROAD flow (flow/run.tcl; about 6 minutes):
#                   slack at the slow and fast corners, the derate read back, route violations
#   make test       the project's own tests, then signoff run on each configuration in signoff/, its
#                   simulators and tools timed: each bench's runs, wall and processor minutes
#   make plots      the committed PNG plots, from fresh runs
#   make sweep-n    the transistor loop at every N from 4 to 8 (scripts/sweep_n.tcl) -> docs/sweep_n.md
#   make skew       signoff's spec check at corners that CI does not run, failures recorded too: the
#                   skewed corners (sf and fs at -40 C and 125 C, ss at -40 C; signoff/skew.limits.toml)
#                   -> docs/skew.md, then the passive corners (resistors and MIM capacitors apart from
#                   the transistors; signoff/passives.limits.toml) -> docs/passives.md; SKEW_SPECS
#                   chooses
#   make power      the IP's supply power by block at tt, 800 MHz (scripts/power_table.tcl) -> docs/power.md
#   make noise-corners  the noise budget (bench noise) at tt, ss and ff, one corner after the other
#                   (scripts/noise_corners.tcl) -> docs/noise_corners.md; not in CI
#   make times      the same as make test (its programs timed by scripts/run_times.tcl: each bench's
#                   runs, wall and processor minutes -> build/times/CONFIG.md)

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
VCO_CELLS  := ebb_vreg ebb_decap ebb_ring ebb_bank
CELLS      := $(basename $(notdir $(wildcard xschem/ebb_*.sch)))
NETLISTS   := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout pex run model logic synth flow test unit signoff plots sweep-n skew noise-corners times clean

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

# The drawn block: Magic runs the layout script in build/layout (its gencell subcells land there).
layout: build/layout/ebb_vco.gds build/layout/ebb_vco.lef build/vco/ebb_vco.spice

# One Magic run writes both the GDS and the LEF (the script's last steps).
build/layout/ebb_vco.gds: layout/ebb_vco.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/ebb_vco.gds build/layout/ebb_vco.lef
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ebb_vco.tcl < /dev/null > magic.log 2>&1 \
	  || { tail -n 30 build/layout/magic.log; exit 1; }
	@test -s $@ || { tail -n 30 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
	@test -s build/layout/ebb_vco.lef || { tail -n 30 build/layout/magic.log; echo "Magic wrote no build/layout/ebb_vco.lef"; exit 1; }

build/layout/ebb_vco.lef: build/layout/ebb_vco.gds
	@test -s $@ || { echo "no $@: make layout again (rm build/layout/ebb_vco.gds)"; exit 1; }

# The drawn block's extraction: signoff's (capacitance only; it also matches the layout against
# the schematic, and fails on a mismatch), then one device for each transistor's fingers.
pex: build/vco/ebb_vco.pex.spice

# signoff extract reads a configuration; signoff/vco.toml names the netlist made here, so the
# extraction runs on a copy of it without that key (build/vco/extract.toml, written here).
build/vco/ebb_vco.pex.spice: build/layout/ebb_vco.gds build/vco/ebb_vco.spice scripts/merge_fingers.tcl signoff/vco.toml
	sed -e '/^extracted = /d' -e 's#^include = "#include = "$(CURDIR)/#' signoff/vco.toml > build/vco/extract.toml
	signoff extract build/vco/extract.toml ebb_vco
	tclsh scripts/merge_fingers.tcl build/extracted/ebb_vco.spice $@

# The drawn block's schematic for LVS and for --schematic runs: its SPICE level and its leaf cells.
build/vco/ebb_vco.spice: spice/ebb_vco.spice $(addprefix build/xschem/,$(addsuffix .spice,$(VCO_CELLS)))
	@mkdir -p build/vco
	{ echo "* generated by make (Makefile, target build/vco/ebb_vco.spice) from spice/ebb_vco.spice and the"; \
	  echo "* leaf cells' xschem netlists; do not edit"; cat $^; } > $@

# What the project's runs need on a fresh machine (Debian): the tools that the image does not
# bring are installed here; CI's .ci/run does the same before calling `make test`.
setup:
	@command -v tclsh >/dev/null && echo 'package require sha256; package require json' | tclsh >/dev/null 2>&1 \
	  || { apt-get update -qq && apt-get install -y tcl8.6 tcllib; }
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v xschem >/dev/null || { echo "xschem is not on PATH"; exit 1; }
	@for t in openvaf verilator g++ iverilog vvp yosys magic netgen openroad python3; do command -v $$t >/dev/null || { echo "$$t is not on PATH"; exit 1; }; done
	@command -v signoff >/dev/null || { echo "signoff (the project's sign-off tool) is not on PATH"; exit 1; }
	@test -d $(PDK_ROOT)/sky130A || { echo "the sky130A kit is not under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@mkdir -p $(HOME)/.xschem

# The transistor loop at the typical corner, with the model beside it (about 22 minutes).
run: setup netlists layout pex
	signoff sim signoff/pll.toml loop --corner tt

# The model bench at the typical corner (signoff sim ... --corner ss or ff for the others).
model: setup netlists layout pex
	signoff sim signoff/pll.toml model --corner tt

# The logic bench: the controller's cases around the model, and the reset test in Icarus.
logic: setup netlists layout pex
	signoff sim signoff/pll.toml logic

synth: setup
	TMPDIR=/tmp tclsh scripts/synth_check.tcl

# The controller through the kit's stock OpenROAD flow, then its final layout timed one corner at a
# time (about 3 to 5 minutes: one core, two while routing); run folder build/flow/work.
flow: setup
	tclsh flow/run.tcl

# The project's own tests: the measurement's known answers and the scan of the IP's netlists. The
# tests run in two parts side by side (tests/run.tcl --part K/2: every other test; about a minute
# of one core in all), each part's log printed whole once both have ended; either part failing
# fails the target.
unit: setup netlists layout pex
	@rm -f build/unit-1.log build/unit-2.log build/unit-1.rc build/unit-2.rc
	@for k in 1 2; do ( tclsh tests/run.tcl --part $$k/2 > build/unit-$$k.log 2>&1; echo $$? > build/unit-$$k.rc ) & done; wait; \
	  cat build/unit-1.log build/unit-2.log; \
	  test "$$(cat build/unit-1.rc)" = 0 && test "$$(cat build/unit-2.rc)" = 0 || { echo "unit: tests failed"; exit 1; }
	tclsh scripts/scan_netlists.tcl $(NETLISTS) spice/*.spice
	TMPDIR=/tmp tclsh scripts/synth_check.tcl

# Sign-off, whole, on each configuration in signoff/; its last line is the verdict. It runs as many
# benches at once as this process may use cores (nproc: a taskset or a container's limit counts).
JOBS ?= $(shell nproc)
signoff: setup netlists layout pex
	@for c in $(CONFIGS); do \
	  echo "== signoff run $$c (-j $(JOBS))"; \
	  signoff run $$c -j $(JOBS) | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

# The project's tests, then the sign-off with every simulator and tool that the benches start run
# under GNU time (scripts/run_times.tcl wrap), then the time that each bench took:
# build/times/CONFIG.md, printed after each configuration's verdict (the README's run-time table).
# The project's tests run first, untimed: they run their tools in a cleared environment, which the
# wrappers' log (EBB_TIMES_LOG) does not reach, and a wrapper without its log fails. `make times`
# is the same target.
test: times

times: setup
	tclsh scripts/run_times.tcl wrap build/times/bin
	rm -f build/times/tools.log
	$(MAKE) unit
	PATH=$(CURDIR)/build/times/bin:$$PATH EBB_TIMES_LOG=$(CURDIR)/build/times/tools.log $(MAKE) signoff
	@for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  tclsh scripts/run_times.tcl table build/signoff/$$n build/times/tools.log > build/times/$$n.md || exit 1; \
	  echo "== $$n"; cat build/times/$$n.md; done

# The transistor loop at every N from 4 to 8 (scripts/sweep_n.tcl): each N from preset codes with a
# 1 ns phase error and the pump table's words, target N x 100 MHz; results, failures too, in
# docs/sweep_n.md. SWEEP_CORNERS=tt,ss,ff for more corners; SWEEP_JOBS runs side by side, one core
# each (27 minutes at tt with 2).
SWEEP_CORNERS ?= tt
SWEEP_JOBS    ?= 2
sweep-n: setup netlists layout pex
	tclsh scripts/sweep_n.tcl run --corners $(SWEEP_CORNERS) --jobs $(SWEEP_JOBS) --out build/sweep_n --doc docs/sweep_n.md

# The specification's oscillator, model and transistor-loop rows at other corners than CI's, judged by
# signoff, one record for each locked limits file of SKEW_SPECS, in that order (both by default):
#   skew      signoff/skew.limits.toml: sf and fs at -40 C 1.71 V and at 125 C 1.89 V, ss at -40 C
#             1.71 V -> docs/skew.md (run folder build/signoff/skew, stamp build/skew/)
#   passives  signoff/passives.limits.toml: the resistors' and MIM capacitors' corners apart from the
#             transistors' (ff 1.89 V with high resistors and low capacitors at -40 C and 125 C, ss
#             1.71 V with low resistors and high capacitors at 125 C and -40 C, tt 1.8 V 25 C with high
#             resistors and low capacitors) -> docs/passives.md (build/signoff/passives, build/passives/)
# For each, scripts/skew.tcl runs `signoff run signoff/pll.toml -D spec=SPEC --only spec -j $(SKEW_JOBS)
# --out build/signoff/SPEC` (the benches vco, model and loop, five runs each), then writes the record
# from that run folder: signoff's verdict, status, words and values for every row and corner,
# failures and open rows too; the script judges nothing. A SIGNOFF FAIL is a result, recorded as a
# pass is; a spec whose run writes no report.json or whose record can't be written fails, does not
# stop the next, and fails the target after the last. The skewed corners' run on commit
# 0e2775a took 7.9 minutes of wall time with -j 6 (54 processor-minutes: docs/skew.md), the passive
# corners' run on commit 7bb0aba 34.9 minutes with -j 4 on a machine shared with other runs (153.2
# processor-minutes: docs/passives.md); `make skew` runs one after the other. SKEW_JOBS:
# bench runs side by side (signoff's -j); a model run starts up to two ngspice decks at once (the
# characterisation) and a loop run up to three (its deck beside the characterisation's two), so
# SKEW_JOBS = 2 may mean six at once. Each run's stamp, output and GNU time record: build/SPEC/.
# Not part of CI. `make skew SKEW_SPECS=passives` runs the passive corners alone.
SKEW_JOBS  ?= 2
SKEW_SPECS ?= skew passives
skew: setup netlists layout pex
	@rc=0; for s in $(SKEW_SPECS); do \
	  echo "== make skew: $$s"; \
	  tclsh scripts/skew.tcl run --spec $$s --jobs $(SKEW_JOBS) || rc=1; \
	done; exit $$rc

# The IP's supply power by block at tt, locked at 800 MHz (scripts/power_table.tcl: the loop deck with
# each block's VDD pin on a bench source of its own, the ring and the regulator apart by the
# extraction's device currents; one ngspice run, build/power), its sum against the loop bench's
# power_mw at tt: of the loop run folder POWER_LOOP (spec/loop/tt/command.log: a signoff run, or
# signoff sim ... loop --corner tt), or POWER_LOOP_MW with the run that made it in POWER_LOOP_RUN.
# Results, failures too, in docs/power.md. Not part of CI.
POWER_LOOP ?= build/signoff/pll
.PHONY: power
power: setup netlists layout pex
	tclsh scripts/power_table.tcl run $(if $(POWER_LOOP_MW),--loop-mw $(POWER_LOOP_MW) --loop-run "$(POWER_LOOP_RUN)",--loop $(POWER_LOOP))

# The noise budget (scripts/noise_budget.py, estimates) at every corner: `signoff sim signoff/pll.toml
# noise --corner C -j 1` into build/noise_corners/C for C = tt, ss, ff, one after the other; results,
# failures too, in docs/noise_corners.md. NOISE_JOBS: the bench's decks side by side (2) or one at a
# time (1: one ngspice run at once). Not part of CI (which runs the bench at ss).
NOISE_JOBS ?= 2
noise-corners: setup netlists layout pex
	tclsh scripts/noise_corners.tcl run --jobs $(NOISE_JOBS) --out build/noise_corners --doc docs/noise_corners.md

plots: setup netlists layout pex
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y gnuplot-nox; }
	tclsh scripts/plots.tcl

clean:
	rm -rf build
