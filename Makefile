# ==============================================================================
# Makefile                Simulation, tests and sign-off of ancvcx
# ==============================================================================

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: run check test layout rules signoff pending lock dc-levels decks long clean

# Every run of signoff/ancvcx.toml loads the model and simulates the drawn core.
SIM_INPUTS := build/model/ancvcx.osdi build/layout/outcore.gds

# amplitude at typical, Cp = 0 and 10 pF
run: $(SIM_INPUTS)
	signoff sim signoff/ancvcx.toml amplitude --corner tt

# everything that CI runs
check: test layout rules signoff pending

test: build/model/ancvcx.osdi
	tclsh tests/all.tcl

# Verilog-A model of the readout, loaded by every simulation of signoff
build/model/ancvcx.osdi: model/ancvcx.va
	mkdir -p build/model
	openvaf -o $@ $<

signoff: $(SIM_INPUTS)
	@status=0; for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; exit $$status

# output core, drawn from the kit's device generators
layout: build/layout/outcore.gds

build/layout/outcore.gds: layout/outcore.tcl layout/markers.tcl layout/gds.tcl layout/rules.tcl
	rm -rf build/layout/magic $@
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    ../../../layout/outcore.tcl ../outcore.gds < /dev/null
	tclsh layout/markers.tcl $@

# LU.b and wide-line spacing on the drawn core
rules: build/layout/outcore.gds
	tclsh layout/rules.tcl build/layout/outcore.gds

# picture of the drawn core for the documents, committed with its generator
.PHONY: plot

plot: doc/outcore_layout.png

doc/outcore_layout.png: build/layout/outcore.gds layout/plot.tcl layout/gds.tcl layout/rules.tcl
	tclsh layout/plot.tcl build/layout/outcore.gds $@ 1200

# loop-margin benches, generated
decks:
	tclsh tools/stability_decks.tcl benches

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# copy of the locked limits, never edited here
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# DC levels at three corners and three Icorr, written into doc/
dc-levels: $(SIM_INPUTS)
	for corner in tt ss_cold ff_hot; do \
	    signoff sim signoff/ancvcx.toml dclevels --corner $$corner --out build/sim/dclevels_$$corner || exit 1; \
	done
	tclsh tools/dctable.tcl $(foreach corner,tt ss_cold ff_hot,$(corner) build/sim/dclevels_$(corner)/spec/dclevels/$(corner)/run.log) > doc/dc_levels.rst

# 300 us from the bench start at each corner, clock on time and 0.37 ns late
CORNERS := tt ss_cold ff_hot

long:
	$(MAKE) -j6 $(addprefix long-,$(CORNERS)) $(addprefix long-late-,$(CORNERS))
	tclsh tools/longtable.tcl \
	    $(foreach corner,$(CORNERS),$(corner) build/sim/long_$(corner)/spec/long/$(corner)/run.log \
	    "$(corner) clock +0.37 ns" build/sim/long_late_$(corner)/spec/long/$(corner)_tclk_0.37n/run.log) \
	    > doc/long_runs.rst

long-%: $(SIM_INPUTS)
	signoff sim signoff/ancvcx.toml long --corner $* --out build/sim/long_$*

long-late-%: $(SIM_INPUTS)
	signoff sim signoff/ancvcx.toml long --corner $* --at tclk=0.37n --out build/sim/long_late_$*

# settling and its parts at three corners and three Cp, written into doc/
# signoff names the run folders from the values as it prints them (cp_0.0),
# and the settling script writes its figures into post.log.
.PHONY: settling

SETTLING_CPS  := 0.0 10p 20p
SETTLING_JOBS ?= 3
empty :=
space := $(empty) $(empty)
comma := ,

settling: $(SIM_INPUTS)
	rm -rf build/servotap $(foreach corner,$(CORNERS),build/sim/settleparts_$(corner) build/sim/settling_$(corner))
	mkdir -p build/servotap
	tclsh tools/servotap.tcl build/servotap
	for corner in $(CORNERS); do \
	    signoff sim signoff/ancvcx.toml settleparts --corner $$corner --at cp=$(subst $(space),$(comma),$(SETTLING_CPS)) \
	        -j $(SETTLING_JOBS) --out build/sim/settleparts_$$corner || exit 1; \
	    signoff sim signoff/ancvcx.toml settling --corner $$corner --at cp=$(subst $(space),$(comma),$(SETTLING_CPS)) \
	        -j $(SETTLING_JOBS) --out build/sim/settling_$$corner || exit 1; \
	done
	tclsh tools/settletable.tcl \
	    $(foreach corner,$(CORNERS),$(foreach cp,$(SETTLING_CPS),$(corner) $(subst p,,$(cp)) \
	    build/sim/settleparts_$(corner)/spec/settleparts/$(corner)_cp_$(cp)/run.log \
	    build/sim/settling_$(corner)/spec/settling/$(corner)_cp_$(cp)/post.log)) \
	    > build/servotap/settling.rst; \
	status=$$?; mv build/servotap/settling.rst doc/settling.rst; exit $$status

# each block's shortest bench once at the crossing corners, written into doc/
CROSSINGS        := ss_cold_typ ff_hot_3v0 ss_cold_rc_bcs ff_hot_rc_wcs
CROSSING_BENCHES := yloop fvf intgain core servo supply amplitude
CROSSING_CASES   := $(foreach bench,$(CROSSING_BENCHES),$(addprefix $(bench)-,$(CROSSINGS)))
CROSSING_LIMITS  := signoff/ancvcx.limits.toml signoff/ancvcx.toml signoff/outcore.limits.toml

.PHONY: crossings

# A case that fails stops no other, and the table then lists it as not run.
crossings:
	-$(MAKE) -j4 -k $(addprefix crossing-,$(CROSSING_CASES))
	tclsh tools/crosstable.tcl -corners signoff/crossings/crossings.toml \
	    $(foreach limits,$(CROSSING_LIMITS),-limits $(limits)) \
	    $(foreach case,$(CROSSING_CASES),$(subst -, ,$(case)) \
	    build/sim/crossings/$(case)/spec/$(firstword $(subst -, ,$(case)))/$(lastword $(subst -, ,$(case)))/run.log) \
	    > doc/crossings.rst

crossing-core-%: build/layout/outcore.gds
	rm -rf build/sim/crossings/core-$*
	mkdir -p build/sim/crossings
	signoff sim signoff/crossings/outcore_crossings.toml core --corner $* \
	    --out build/sim/crossings/core-$* > build/sim/crossings/core-$*.out 2>&1

crossing-%:
	rm -rf build/sim/crossings/$*
	mkdir -p build/sim/crossings
	signoff sim signoff/crossings/crossings.toml $(firstword $(subst -, ,$*)) --corner $(lastword $(subst -, ,$*)) \
	    --out build/sim/crossings/$* > build/sim/crossings/$*.out 2>&1

clean:
	rm -rf build spec

# supply current of each block at tt, written into doc/
.PHONY: supply-blocks

supply-blocks: $(SIM_INPUTS)
	rm -rf build/blocksupply build/sim/blocksupply
	mkdir -p build/blocksupply
	tclsh tools/blocksupply.tcl netlist build/blocksupply
	signoff sim signoff/ancvcx.toml blocksupply --corner tt --out build/sim/blocksupply
	tclsh tools/blocksupply.tcl table build/sim/blocksupply/spec/blocksupply/tt/run.log > build/blocksupply/supply_blocks.rst
	mv build/blocksupply/supply_blocks.rst doc/supply_blocks.rst

# VOUT and the clock at x = +-0.9, tt, for the datasheet
WAVEFORM_RUN := signoff sim signoff/ancvcx.toml waveform --corner tt --out build/sim/waveform

.PHONY: curves

curves: $(SIM_INPUTS)
	rm -rf build/sim/waveform
	$(WAVEFORM_RUN)
	tclsh tools/waveplot.tcl -run "$(WAVEFORM_RUN)" build/sim/waveform/spec/waveform/tt doc/waveform.png

doc/outcore_layout.png: tools/png.tcl

# output noise estimate at tt from .noise at the DC state of a clock half
.PHONY: noise

noise: $(SIM_INPUTS)
	rm -rf build/sim/noise
	mkdir -p build/noise
	signoff sim signoff/ancvcx.toml noise --corner tt --out build/sim/noise
	tclsh tools/noise.tcl build/sim/noise/spec/noise/tt > build/noise/noise.rst
	mv build/noise/noise.rst doc/noise.rst

# ------------------------------------------------------------------------------
# Long sweeps on the model
# ------------------------------------------------------------------------------

.PHONY: sweep-linearity sweep-cp

SWEEP_CORNERS := tt ss_cold ff_hot

# x at Cp = 10 pF, or Cp at x = 0.9, written into doc/. A failed corner stops
# no other and is recorded in the document, and the target then fails.
sweep-linearity sweep-cp: sweep-%: $(SIM_INPUTS)
	@status=0; for corner in $(SWEEP_CORNERS); do \
	    echo "== sweep_$* $$corner"; \
	    rm -rf build/sim/sweep_$*_$$corner; \
	    signoff sim signoff/ancvcx.toml sweep_$* --corner $$corner \
	        --out build/sim/sweep_$*_$$corner || status=1; \
	done; \
	tclsh tools/sweeps.tcl $* doc/sweep_$*.rst doc/sweep_$*.png \
	    $(foreach corner,$(SWEEP_CORNERS),$(corner) build/sim/sweep_$*_$(corner)/spec/sweep_$*/$(corner)) \
	    || status=1; \
	exit $$status

# 10 to 5 pF step of Cp on the ss_cold mismatch sample farthest from VMID.
# OFFSET_RUNS may name the offset sample folders of an earlier run, such as
# those that signoff run leaves, in place of 30 new samples.
.PHONY: cpstep-worst

WORST       := build/sim/cpstep_worst
OFFSET_RUNS ?= build/sim/offset_ss_cold/spec/offset

cpstep-worst: $(SIM_INPUTS)
	rm -rf build/sim/cpstep_ss_cold $(WORST)
	test -d $(OFFSET_RUNS) || signoff sim signoff/ancvcx.toml offset --corner ss_cold \
	    --samples 30 -j 6 --out build/sim/offset_ss_cold
	signoff sim signoff/ancvcx.toml cpstep --corner ss_cold --out build/sim/cpstep_ss_cold
	tclsh tools/reseed.tcl $(OFFSET_RUNS) ss_cold plate_mean_mv \
	    build/sim/cpstep_ss_cold/spec/cpstep/ss_cold $(WORST) > $(WORST).txt
	cd $(WORST) && SPICE_USERINIT_DIR=$(CURDIR)/build/sim/cpstep_ss_cold/spice ngspice -b run.sp > run.log 2>&1
	cd $(WORST) && SIGNOFF_DIR=. tclsh $(CURDIR)/tools/cpstep.tcl >> $(CURDIR)/$(WORST).txt
	cat $(WORST).txt
