# gumsleep: benches, sign-off and recorded sweeps

CONFIG  ?= signoff/gumsleep.toml
BENCH   ?= osc
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LOCKED  := $(wildcard signoff/*.limits.toml)
GDS     := build/layout/gs_igen.gds

.PHONY: osc sim test check signoff pending layout rules tc-sweep cost ci-time timestep drift-mc crossings line-parts logic flow plots clean

# the whole oscillator at typical, with its figures
osc: $(GDS)
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner: make sim BENCH=drift CORNER=ss_cold
sim: $(GDS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

# the whole check that CI runs
check: test layout rules signoff pending

signoff: $(GDS)
	@set -e; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TC code sweep at typical with the drift bench, recorded in runs/tc_sweep.md; JOBS runs at a
# time, 4 by default
tc-sweep: $(GDS)
	-signoff sim $(CONFIG) drift --corner tt --at tc=0,1,2,3,4,5,6,7 -j $(or $(JOBS),4)
	tclsh runs/tc_sweep.tcl build/signoff/gumsleep.sim.drift/spec/drift > runs/tc_sweep.md

# CPU time of every whole-circuit deck at each corner, with ngspice's statistics of the tt decks,
# recorded in runs/cost.md; JOBS runs at a time, 4 by default
cost: $(GDS)
	tclsh runs/cost.tcl $(JOBS) > runs/cost.md

# wall time and CPU of a whole .ci/run in a clean clone of HEAD, recorded in runs/ci_time.md
ci-time:
	tclsh runs/ci_time.tcl

# f against the step cap at typical, slow-cold and fast-cold, recorded in runs/timestep.md
timestep: $(GDS)
	tclsh runs/timestep.tcl > runs/timestep.md

# drift at typical over 10 fixed mismatch seeds, recorded in runs/drift_mc.md; JOBS runs at a
# time, 5 by default
drift-mc: $(GDS)
	tclsh runs/drift_mc.tcl $(JOBS) > runs/drift_mc.md

# each block's shortest bench, and the model and drift benches, at the crossings of the ranges,
# outside CI, recorded in runs/crossings.md; make crossings JOBS=2 runs fewer at a time than the
# default 3
crossings: $(GDS)
	tclsh runs/crossings.tcl $(JOBS)

# the period split into ramp, comparator and swap at VDD 3.0 and 3.6 V, recorded in
# runs/line_parts.md
line-parts: $(GDS)
	tclsh runs/line_parts.tcl > runs/line_parts.md

# gs_sar and gs_trim_hold: the self-checking bench and reset test in Icarus around the model
logic:
	tclsh tb/run.tcl

# gs_sar and gs_trim_hold through the stock flow, timed at its slow and fast corners
flow:
	tclsh flow/run.tcl

# the datasheet's curves from the run folders of a whole signoff run (gnuplot):
# make plots RUN=build/signoff/gumsleep
RUN ?= build/signoff/gumsleep
plots:
	tclsh doc/plots.tcl $(RUN)

clean:
	rm -rf build

# gs_igen drawn in Magic, with EXTBlock then added over its rppd units
layout: $(GDS)

$(GDS): layout/gs_igen.tcl layout/extblock.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/gs_igen.tcl < /dev/null > build/layout/magic.log 2>&1
	tclsh layout/extblock.tcl $@

# LU.b and wide-metal spacing of the drawn gs_igen, measured by our own script
rules: $(GDS)
	tclsh layout/rules.tcl build/layout/gs_igen.gds gs_igen
