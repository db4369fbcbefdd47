# cobquad: benches, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build/signoff
PLOTS := doc/plots

.PHONY: setup test signoff pending loop loop-behavioural vco plots clean jitter model-parameters

# python packages the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -e '.[test]'

# unit tests, then every configuration whole, then the open items
test: setup
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory signoff
	$(MAKE) --no-print-directory pending

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# transistor loop at typical, with its lock plot
loop: setup
	$(SIGNOFF) sim signoff/cobquad.toml loop --corner tt
	$(PYTHON) -m cobquad.plots lock $(BUILD)/cobquad.sim.loop/spec/loop/tt/lock.csv $(PLOTS)/lock.png

# tuning curves at typical, with their plot
vco: setup
	$(SIGNOFF) sim signoff/cobquad.toml vco --corner tt
	$(PYTHON) -m cobquad.plots tuning $(BUILD)/cobquad.sim.vco/spec/vco/tt/tuning.csv $(PLOTS)/tuning.png

# random jitter estimate at the slow corner, with its phase noise plot
jitter: setup
	$(SIGNOFF) sim signoff/cobquad.toml jitter --corner ss
	$(PYTHON) -m cobquad.plots phase-noise $(BUILD)/cobquad.sim.jitter/spec/jitter/ss/phase_noise.csv $(PLOTS)/phase_noise.png

# loop parameters of each corner for the logic bench: the model bench's run with every
# band's settled curve merged in, written to cobquad/parameters/CORNER.json. A missed row
# still leaves the run's parameters, so the run is judged by its file.
model-parameters: setup
	@for corner in tt ss ff; do \
	  run=$(BUILD)/cobquad.sim.model/spec/model/$$corner; \
	  curves=build/model-parameters/curves_$$corner.json; \
	  $(SIGNOFF) sim signoff/cobquad.toml model --corner $$corner; \
	  test -f $$run/loop_parameters.json || exit 1; \
	  $(PYTHON) -m cobquad.block_measure curves --corner $$corner --run $$run --curves $$curves || exit 1; \
	  $(PYTHON) -m cobquad.block_measure record --corner $$corner --run $$run --curves $$curves \
	    --output cobquad/parameters/$$corner.json || exit 1; \
	done

plots: loop vco

clean:
	rm -rf build

# the same loop on behavioural oscillator, divider, pulser, detector and PFD
loop-behavioural: setup
	$(PYTHON) benches/loop.py --corner tt --folder build/loop-behavioural --behavioural qvco divider pulser sspd pfd_dz
