# ==============================================================================
# Makefile                Simulation, tests and sign-off of ancvcx
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      ?= ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run check test signoff pending lock dc-levels decks clean

# amplitude at typical, Cp = 0 and 10 pF
run:
	signoff sim signoff/ancvcx.toml amplitude --corner tt

# everything that CI runs
check: test signoff pending

test:
	tclsh tests/all.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# copy of the locked limits, never edited here
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# DC levels at three corners and three Icorr, written into doc/
dc-levels:
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/ancvcx.toml dclevels --corner $$corner --out build/sim/dclevels_$$corner || exit 1; \
	done
	tclsh tools/dctable.tcl $(foreach corner,tt ss_cold ff_hot,$(corner) build/sim/dclevels_$(corner)/spec/dclevels/$(corner)/run.log) > doc/dc_levels.rst

clean:
	rm -rf build spec
