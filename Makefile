# gumsleep: benches, sign-off and recorded sweeps

CONFIG  ?= signoff/gumsleep.toml
BENCH   ?= osc
CORNER  ?= tt
CONFIGS := $(wildcard signoff/*.toml)
LOCKED  := $(wildcard signoff/*.limits.toml)

.PHONY: osc sim test check signoff pending tc-sweep cost clean

# the whole oscillator at typical, with its figures
osc:
	signoff sim $(CONFIG) osc --corner tt

# one bench at one corner: make sim BENCH=drift CORNER=ss_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	tclsh tests/all.tcl

# the whole check that CI runs
check: test signoff pending

signoff:
	@set -e; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# TC code sweep at typical with the drift bench, recorded in runs/tc_sweep.md
tc-sweep:
	signoff sim $(CONFIG) drift --corner tt --at tc=0,1,2,3,4,5,6,7
	tclsh runs/tc_sweep.tcl build/signoff/gumsleep.sim.drift/spec/drift > runs/tc_sweep.md

# CPU seconds of one simulated period of the whole circuit, recorded in runs/cost.md
cost:
	tclsh runs/cost.tcl > runs/cost.md

clean:
	rm -rf build
