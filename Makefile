SIGNOFF_CONFIG := signoff/saunter_tick.toml
CORNER ?= tt_1v20_25c
PYTHON ?= python3
PACKAGES := build/packages.stamp

.PHONY: all test unit signoff crossings crossing-runs loop ring lane model model-build jitter pump power phase_steps phase-steps-lanes clean lint synth logic-unit reset-test layout layout-plot extract datasheet

all: test

# the parts run side by side, each one's output kept together
test:
	$(MAKE) -j 4 --output-sync=target unit lint logic-unit signoff

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

unit: $(PACKAGES) extract
	$(PYTHON) -m pytest -q tests

# the loop's rows come first, so its runs start first and one run a core is enough; the vco's own
# configuration runs beside
SIGNOFF_JOBS ?= $(shell nproc)

signoff: $(PACKAGES) extract
	signoff run signoff/vco.toml > build/signoff_vco.log 2>&1 & vco=$$!; \
	signoff run -j $(SIGNOFF_JOBS) $(SIGNOFF_CONFIG); loop_status=$$?; \
	wait $$vco; vco_status=$$?; \
	echo "== signoff run signoff/vco.toml"; cat build/signoff_vco.log; \
	[ $$loop_status -eq 0 ] && [ $$vco_status -eq 0 ]

# each block's shortest bench once at every crossing of the specification's ranges, outside CI, and the
# whole loop at the crossing where the model bench shows the least phase margin (LOOP_CROSSING overrides);
# a finished run is kept, so delete build/crossings to run them all again
CROSSING_CONFIG := benches/crossings/crossings.toml
CROSSINGS := ss_1v14_m40c ff_1v14_125c ff_1v26_m40c_rc_wcs ss_1v14_125c_rc_bcs
CROSSING_RUNS := build/crossings
CROSSING_JOBS ?= 5
LOOP_CROSSING ?=
CROSSING_MODELS := $(foreach crossing,$(CROSSINGS),$(CROSSING_RUNS)/$(crossing)/model.log)

crossings: $(PACKAGES) extract
	$(MAKE) -k -j $(CROSSING_JOBS) crossing-runs; runs=$$?; \
	$(PYTHON) tools/crossings.py $(CROSSING_RUNS) > $(CROSSING_RUNS)/tables.rst; tables=$$?; \
	cat $(CROSSING_RUNS)/tables.rst; [ $$runs -eq 0 ] && [ $$tables -eq 0 ]

# Five chains of runs, one a job. make -j starts targets in the order of its walk, not as they become
# ready, so the loop (which waits for the four model runs) would start last; in chains it starts as soon
# as they end. Each chain holds about 50 CPU minutes on the extracted vco.
comma := ,
CROSSING_CHAINS := \
	model:ss_1v14_m40c,loop,divider:ss_1v14_m40c,divider:ff_1v14_125c \
	model:ff_1v14_125c,lane:ff_1v14_125c,ring:ff_1v14_125c,pump:ff_1v14_125c \
	model:ff_1v26_m40c_rc_wcs,lane:ff_1v26_m40c_rc_wcs,ring:ff_1v26_m40c_rc_wcs,pump:ff_1v26_m40c_rc_wcs \
	model:ss_1v14_125c_rc_bcs,lane:ss_1v14_125c_rc_bcs,ring:ss_1v14_125c_rc_bcs,divider:ss_1v14_125c_rc_bcs \
	lane:ss_1v14_m40c,ring:ss_1v14_m40c,pump:ss_1v14_m40c,pump:ss_1v14_125c_rc_bcs,divider:ff_1v26_m40c_rc_wcs
crossing_run = $(if $(filter loop,$(1)),$(CROSSING_RUNS)/loop.done,$(CROSSING_RUNS)/$(word 2,$(subst :, ,$(1)))/$(word 1,$(subst :, ,$(1))).log)
chain_runs = $(foreach run,$(subst $(comma), ,$(1)),$(call crossing_run,$(run)))
define chain_order
$(if $(word 2,$(1)),$(eval $(word 2,$(1)): | $(word 1,$(1)))$(call chain_order,$(wordlist 2,$(words $(1)),$(1))))
endef
$(foreach chain,$(CROSSING_CHAINS),$(call chain_order,$(call chain_runs,$(chain))))

crossing-runs: $(foreach chain,$(CROSSING_CHAINS),$(call chain_runs,$(chain)))

# a missed row or a failed run is recorded in the log and read by the tables, so the other runs go on
$(CROSSING_RUNS)/%.log:
	mkdir -p $(dir $@)
	/usr/bin/time -o $(CROSSING_RUNS)/$*.time -f "user_seconds %U system_seconds %S wall_seconds %e" \
		signoff sim $(CROSSING_CONFIG) $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --out $(CROSSING_RUNS)/$* \
		> $@.part 2>&1; echo "exit $$?" >> $@.part
	mv $@.part $@

$(CROSSING_RUNS)/loop.done: $(CROSSING_MODELS)
	crossing=$(or $(LOOP_CROSSING),$$($(PYTHON) tools/crossings.py --weakest $(CROSSING_RUNS))) && \
	/usr/bin/time -o $(CROSSING_RUNS)/$$crossing/loop.time -f "user_seconds %U system_seconds %S wall_seconds %e" \
		signoff sim $(CROSSING_CONFIG) loop --corner $$crossing --out $(CROSSING_RUNS)/$$crossing/loop \
		> $(CROSSING_RUNS)/$$crossing/loop.log.part 2>&1; echo "exit $$?" >> $(CROSSING_RUNS)/$$crossing/loop.log.part; \
	mv $(CROSSING_RUNS)/$$crossing/loop.log.part $(CROSSING_RUNS)/$$crossing/loop.log && touch $@

# a bench's own plot goes under build/plots; the committed ones are redrawn by make plots
PLOTS := build/plots

loop: $(PACKAGES) extract
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	mkdir -p $(PLOTS)
	$(PYTHON) doc/plots/lock.py build/signoff/saunter_tick.sim.loop/spec/loop/$(CORNER) $(PLOTS)/lock.png \
		"signoff sim loop at $(CORNER), commit $$(git rev-parse --short HEAD), extracted vco"

jitter: $(PACKAGES) extract
	signoff sim $(SIGNOFF_CONFIG) jitter --corner $(CORNER)
	mkdir -p $(PLOTS)
	$(PYTHON) doc/plots/phase_noise.py --run "signoff sim jitter, commit $$(git rev-parse --short HEAD)" \
		$(PLOTS)/phase_noise.png build/signoff/saunter_tick.sim.jitter/spec/jitter/$(CORNER)

# the committed plots, redrawn from a whole run's build/signoff folder: make plots RUN=DIR LABEL="the run"
SIGNOFF_CORNERS := tt_1v20_25c ss_1v14_125c ff_1v26_m40c
RUN_SPEC = $(RUN)/saunter_tick/spec

.PHONY: plots
plots: $(PACKAGES) layout model-build
	@[ -n "$(RUN)" ] && [ -n "$(LABEL)" ] || { echo "usage: make plots RUN=BUILD_SIGNOFF_DIR LABEL='the run'" >&2; exit 1; }
	$(PYTHON) doc/plots/tuning.py --run "$(LABEL)" doc/plots/tuning.png \
		$(foreach corner,$(SIGNOFF_CORNERS),$(RUN_SPEC)/ring/$(corner)/tuning.txt)
	$(PYTHON) doc/plots/lock.py $(RUN_SPEC)/loop/tt_1v20_25c doc/plots/lock.png \
		"$(LABEL), loop at tt_1v20_25c, extracted vco"
	$(PYTHON) doc/plots/phase_noise.py --run "$(LABEL)" doc/plots/phase_noise.png $(RUN_SPEC)/jitter/tt_1v20_25c
	$(PYTHON_EXE) doc/plots/vco_layout.py build/gds/vco.gds doc/plots/vco_layout.png
	$(PYTHON) doc/plots/fractional.py build/model/pll_model $(RUN_SPEC)/model/tt_1v20_25c/parameters.txt \
		doc/plots/fractional.png "real-number model, model bench parameters at tt_1v20_25c, $(LABEL)"

ring lane model: $(PACKAGES) extract
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

.PHONY: divider
divider: $(PACKAGES) extract
	signoff sim $(SIGNOFF_CONFIG) divider --corner $(CORNER)

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))

lint: synth
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SOURCES)

synth:
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_slang $(RTL_SOURCES); synth -top pll_ctrl; tee -o build/logic/synth_stat.txt stat"

logic-unit:
	rtl/tests/run.sh build/logic/unit

# pll_ctrl through the kit's stock OpenROAD flow on two threads, in build/flow
.PHONY: flow
flow:
	$(PYTHON) benches/flow.py

reset-test:
	rtl/reset_test.sh build/logic/reset

model-build:
	model/build.sh build/model

pump: $(PACKAGES) extract
	signoff sim $(SIGNOFF_CONFIG) pump --corner $(CORNER)

# the rows hold at the slow corner only, over the row's mismatch samples, and a run without mismatch follows
# for the systematic steps (SAMPLES=0 gives that run alone)
phase_steps: $(PACKAGES) extract
ifneq ($(SAMPLES),0)
	signoff sim $(SIGNOFF_CONFIG) phase_steps --corner ss_1v14_125c -j 3 $(if $(SAMPLES),--samples $(SAMPLES))
endif
ifeq ($(filter-out 0,$(SAMPLES)),)
	signoff sim $(SIGNOFF_CONFIG) phase_steps --corner ss_1v14_125c --samples 0 --out build/signoff/phase_steps_systematic
endif

clean:
	rm -rf build

# needs the klayout module, which the kit's python ($$PYTHON_EXE) carries
layout:
	$(PYTHON_EXE) layout/vco.py build/gds/vco.gds

# the flat extraction with identical parallel fingers merged by m, which every vco bench simulates
extract: layout
	signoff extract signoff/vco.toml vco -D merged=
	$(PYTHON) layout/merge_fingers.py build/extracted/vco.spice build/merged/vco.spice

layout-plot: layout
	$(PYTHON_EXE) doc/plots/vco_layout.py build/gds/vco.gds doc/plots/vco_layout.png

# the power row holds at the typical corner only
power: $(PACKAGES) extract
	signoff sim $(SIGNOFF_CONFIG) power --corner tt_1v20_25c

# recorded outside CI: lane 0 whole with its mux holding one tap, nominal and then LANE_SAMPLES mismatch samples
# taken in turn, written to doc/phase_steps_lanes.rst
LANE_SAMPLES ?= 2
LANE_RUNS := build/signoff/phase_steps_lanes.sim.phase_steps_lanes/spec/phase_steps_lanes
phase-steps-lanes: $(PACKAGES)
	rm -rf build/phase_steps_lanes
	mkdir -p build/phase_steps_lanes
	signoff sim benches/phase_steps/lanes.toml phase_steps_lanes --corner ss_1v14_125c --samples 0
	cp $(LANE_RUNS)/ss_1v14_125c/lanes.json build/phase_steps_lanes/sample_0.json
	signoff sim benches/phase_steps/lanes.toml phase_steps_lanes --corner ss_1v14_125c --samples $(LANE_SAMPLES)
	for run in $(LANE_RUNS)/ss_1v14_125c_sample_*; do cp $$run/lanes.json build/phase_steps_lanes/$${run##*_1v14_125c_}.json; done
	$(PYTHON) benches/phase_steps.py --report doc/phase_steps_lanes.rst \
		"$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- spice benches tick signoff || echo ' with local changes')" \
		build/phase_steps_lanes/*.json

# the datasheet from its template, parts, the run snapshot in doc/datasheet/run and doc/crossings.rst;
# a new snapshot is taken with python3 doc/datasheet.py snapshot BUILD/signoff --run "LABEL"
datasheet: $(PACKAGES)
	$(PYTHON) doc/datasheet.py
