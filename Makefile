# cobquad: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build/signoff
PLOTS := doc/plots
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup test signoff pending loop loop-behavioural vco plots clean jitter model-parameters crossing-parameters layout layout-gds layout-plot passives hot-high-supply iq-draws

# python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'

# unit tests, then every configuration whole, then the open items
test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

# every configuration at once, each into its own log, printed when all are done;
# the detector's short run fills the cores that the loop's long runs leave idle
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; \
	    echo $$? > build/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# one bench at one corner through signoff, printed as it runs, then its plot and a
# plain verdict: a missed row is a result, and the target fails only when the run
# broke (no table for the plot, a bench that exited with an error, a row with no
# value that signoff/pending does not list). $(1) bench, $(2) corner, $(3) plot
# kind, $(4) table in the run's folder, $(5) figure. SIM_OPTIONS passes signoff sim's
# own options, such as -j 1 on a shared machine.
SIM_OPTIONS ?=
define bench_with_plot
	@mkdir -p build
	{ $(SIGNOFF) sim signoff/cobquad.toml $(1) --corner $(2) $(SIM_OPTIONS); echo $$? > build/$(1)-$(2).status; } \
	  2>&1 | tee build/$(1)-$(2).log
	@if test -f $(BUILD)/cobquad.sim.$(1)/spec/$(1)/$(2)/$(4); then \
	  $(PYTHON) -m cobquad.plots $(3) $(BUILD)/cobquad.sim.$(1)/spec/$(1)/$(2)/$(4) $(PLOTS)/$(5) \
	  && echo "== $(1) $(2): plot $(PLOTS)/$(5)"; fi
	@$(PYTHON) -m cobquad.run_verdict "$(1) $(2)" --design cobquad --pending signoff/pending \
	  --log build/$(1)-$(2).log --status build/$(1)-$(2).status \
	  --require $(BUILD)/cobquad.sim.$(1)/spec/$(1)/$(2)/$(4)
endef

# transistor loop at typical, with its lock plot
loop: setup layout
	$(call bench_with_plot,loop,tt,lock,lock.csv,lock.png)

# tuning curves at typical, with their plot
vco: setup layout
	$(call bench_with_plot,vco,tt,tuning,tuning.csv,tuning.png)

# random jitter estimate at the slow corner, with its phase noise plot
jitter: setup layout
	$(call bench_with_plot,jitter,ss,phase-noise,phase_noise.csv,phase_noise.png)

# loop parameters of each corner for the logic bench: the model bench's run with every
# band's settled curve merged in, moved by the whole cell's load, and the corner's I/Q
# step, written to cobquad/parameters/CORNER.json. A missed row still leaves the run's
# parameters, so the run is judged by its file.
model-parameters: setup layout
	@for corner in tt ss ff; do \
	  run=$(BUILD)/cobquad.sim.model/spec/model/$$corner; \
	  curves=build/model-parameters/curves_$$corner.json; \
	  $(SIGNOFF) sim signoff/cobquad.toml model --corner $$corner $(SIM_OPTIONS); \
	  test -f $$run/loop_parameters.json || exit 1; \
	  $(PYTHON) -m cobquad.block_measure curves --corner $$corner --run $$run --curves $$curves || exit 1; \
	  $(PYTHON) -m cobquad.block_measure record --corner $$corner --run $$run --curves $$curves \
	    --output cobquad/parameters/$$corner.json || exit 1; \
	done

# the same for the points beyond the three corners that the range test reads: each
# point is its name, configuration, signoff sim options (commas for spaces), the
# run's folder, its corner as the run names it, process and supply. All run at
# once, one ngspice thread each; a point's log holds its run and both steps after.
CROSSING_OUT ?= build/crossing-parameters
CROSSING_POINTS := \
  ff_hot_high:crossings/hot_high_supply.toml:--corner,ff_hot_high:ff_hot_high:ff_hot_high:ff:1.89 \
  ff_hot:signoff/cobquad.toml:--corner,ff,--at,temp=125,--at,vdd=1.71:ff_temp_125.0_vdd_1.71:ff:ff:1.71 \
  ss_cold:signoff/cobquad.toml:--corner,ss,--at,temp=-40:ss_temp_-40.0:ss:ss:1.71 \
  ss_low_passives:crossings/passives.toml:--corner,ss_low_passives:ss_low_passives:ss_low_passives:ss:1.71 \
  ff_high_passives:crossings/passives.toml:--corner,ff_high_passives:ff_high_passives:ff_high_passives:ff:1.89
crossing-parameters: setup layout
	@mkdir -p $(CROSSING_OUT)
	@for point in $(CROSSING_POINTS); do \
	  set -- $$(echo $$point | tr ':' ' '); \
	  name=$$1; options=$$(echo $$3 | tr ',' ' '); run=$(CROSSING_OUT)/$$1/spec/model/$$4; \
	  curves=$(CROSSING_OUT)/curves_$$1.json; \
	  ( $(SIGNOFF) sim $$2 model $$options -j 1 --out $(CROSSING_OUT)/$$name; \
	    test -f $$run/loop_parameters.json \
	    && $(PYTHON) -m cobquad.block_measure curves --corner $$5 --process $$6 --vdd $$7 \
	         --run $$run --curves $$curves \
	    && $(PYTHON) -m cobquad.block_measure record --corner $$5 --process $$6 --run $$run \
	         --curves $$curves --output cobquad/parameters/$$name.json \
	         --command "make crossing-parameters: signoff sim $$2 model $$options, then python3 -m cobquad.block_measure curves and record"; \
	    echo $$? > $(CROSSING_OUT)/$$name.status ) > $(CROSSING_OUT)/$$name.log 2>&1 & \
	done; wait
	@status=0; for point in $(CROSSING_POINTS); do \
	  name=$${point%%:*}; \
	  echo "== $$name: $$(tail -n 1 $(CROSSING_OUT)/$$name.log)"; \
	  test "$$(cat $(CROSSING_OUT)/$$name.status)" = 0 || status=1; \
	done; exit $$status

# loop model with the passives against the transistors (crossings/passives.toml, which
# CI does not run): both corners at once, one ngspice thread each. Each log ends with
# signoff's own line for every row, met or missed; the target fails when either run
# misses a row or breaks.
PASSIVES_CONFIG := crossings/passives.toml
PASSIVES_CORNERS := ss_low_passives ff_high_passives
PASSIVES_OUT ?= build/passives
passives: setup layout
	@mkdir -p $(PASSIVES_OUT)
	@for corner in $(PASSIVES_CORNERS); do \
	  ( $(SIGNOFF) sim $(PASSIVES_CONFIG) model --corner $$corner -j 1 \
	      --out $(PASSIVES_OUT)/$$corner > $(PASSIVES_OUT)/$$corner.log 2>&1; \
	    echo $$? > $(PASSIVES_OUT)/$$corner.status ) & \
	done; wait
	@status=0; for corner in $(PASSIVES_CORNERS); do \
	  echo "== $$corner"; grep -E '^(model |row )' $(PASSIVES_OUT)/$$corner.log || tail -5 $(PASSIVES_OUT)/$$corner.log; \
	  test "$$(cat $(PASSIVES_OUT)/$$corner.status)" = 0 || status=1; \
	done; exit $$status

# loop model with fast transistors at 125 C and 1.89 V (crossings/hot_high_supply.toml,
# which CI does not run), one ngspice thread. The log ends with signoff's own line
# for every row; the target fails when a row is missed or the run breaks.
HOT_HIGH_CONFIG := crossings/hot_high_supply.toml
HOT_HIGH_OUT ?= build/hot_high_supply
hot-high-supply: setup layout
	@mkdir -p $(HOT_HIGH_OUT)
	@$(SIGNOFF) sim $(HOT_HIGH_CONFIG) model --corner ff_hot_high -j 1 --out $(HOT_HIGH_OUT)/runs \
	  > $(HOT_HIGH_OUT)/model.log 2>&1; status=$$?; \
	  grep -E '^(model |row )' $(HOT_HIGH_OUT)/model.log || tail -5 $(HOT_HIGH_OUT)/model.log; \
	  exit $$status

# I/Q bench on another mismatch draw than CI's (crossings/iq_draws.toml, which CI
# does not run): 20 samples at tt, ss and ff from IQ_DRAWS_SEED, one ngspice thread
# a run. Seed 3005 holds the largest error before trim of a 240-sample screen at tt.
# The log ends with signoff's own line for every row; the target fails when a
# sample misses a row or a run breaks. Give it the cores alone: a run's time limit
# counts wall time.
IQ_DRAWS_CONFIG := crossings/iq_draws.toml
IQ_DRAWS_SEED ?= 3005
IQ_DRAWS_CORES ?= 8
IQ_DRAWS_OUT ?= build/iq_draws
iq-draws: setup
	@mkdir -p $(IQ_DRAWS_OUT)
	$(SIGNOFF) sim $(IQ_DRAWS_CONFIG) iq --corner tt,ss,ff --seed $(IQ_DRAWS_SEED) \
	  -j $(IQ_DRAWS_CORES) --out $(IQ_DRAWS_OUT)/runs > $(IQ_DRAWS_OUT)/iq.log 2>&1; \
	  status=$$?; grep -E '^row |runs failed' $(IQ_DRAWS_OUT)/iq.log || tail -5 $(IQ_DRAWS_OUT)/iq.log; \
	  exit $$status

# drawn detector, from its script (GDS stays out of git), and its extraction
# with parallel fingers merged, which the benches simulate
layout: layout-gds
	$(SIGNOFF) extract -D extraction= --to build/extracted/magic signoff/sspd.toml sspd
	$(PYTHON) layout/merge_fingers.py build/extracted/magic/sspd.spice build/extracted/sspd_merged.spice

# the GDS alone, which a planted layout slip rebuilds
layout-gds:
	$(LAYOUT_PYTHON) layout/sspd.py build/layout/sspd.gds

# picture of the drawn detector in the kit's colours
layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/layout/sspd.gds $(PLOTS)/layout.png

plots: loop vco layout-plot

clean:
	rm -rf build

# the same loop on behavioural oscillator, divider, pulser, detector and PFD
loop-behavioural: setup
	$(PYTHON) benches/loop.py --corner tt --folder build/loop-behavioural --behavioural qvco divider pulser sspd pfd_dz
