# polder-lane: build the generated netlists, run the lane, the tests and the sign-off.
PY ?= python3
SIGNOFF ?= signoff
CORNERS := typical slow slow_cold fast

.PHONY: all setup build check-generated model lane lane-corners deser offset logic lint crossed test test-unit signoff plots clean

all: build

# Generated netlists: the channels (channel/gen_channel.py) and the lane hierarchy
# (lane/gen_lane.py). CI rebuilds them and fails if they differ from the committed ones.
build:
	$(PY) channel/gen_channel.py
	$(PY) lane/gen_lane.py
	$(PY) lane/gen_rx_deser.py

check-generated: build
	git diff --exit-code -- channel lane

# Python packages from requirements.txt, installed once (the stamp records it).
SETUP := build/setup.stamp
setup: $(SETUP)
$(SETUP): requirements.txt
	@mkdir -p build
	@echo "[setup] python3 -m pip install -r requirements.txt" >&2
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@
	@echo "[setup] done" >&2

# The model at typical, then the lane at typical (about 25 minutes), through signoff's own
# runner (one bench, one corner); each step prints its start and end on stderr.
model: $(SETUP)
	$(SIGNOFF) sim signoff/lane.toml model --corner typical --samples 0

lane: $(SETUP)
	$(SIGNOFF) sim signoff/lane.toml lane --corner typical --samples 0

# Longer sweep (not in CI): the lane at every corner, one after another; each result is
# recorded in doc/runs/lane-CORNER.txt, failures too.
lane-corners: $(SETUP)
	mkdir -p doc/runs
	for c in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/lane.toml lane --corner $$c --samples 0 > doc/runs/lane-$$c.txt 2>&1 || true; \
	done

deser:
	$(SIGNOFF) sim signoff/lane.toml deser --corner typical --samples 0

# Longer sweep (not in CI): the offset bench's 20 mismatch samples at typical, about 6 CPU
# minutes a sample; the run is kept in build/signoff/offset.sim.offset
offset: $(SETUP)
	$(SIGNOFF) sim signoff/sweeps/offset.toml offset --corner typical --samples 20

# The logic: its bench around the model (cases, failures, unknown outputs) and its lint
logic: $(SETUP)
	$(PY) benches/logic.py

lint:
	$(MAKE) -C rtl lint equal

# Longer sweep (not in CI): each block's shortest bench at the crossed corners, written to
# doc/crossed-corners.md
crossed: $(SETUP)
	$(PY) benches/crossed.py --jobs 4

# The project's own tests: known answers of the measurement code (tests/unit/), then the
# review findings' tests (tests/review/), which read the last `make signoff` run.
test: $(SETUP)
	$(PY) tests/run_tests.py

test-unit: $(SETUP)
	$(PY) tests/run_tests.py --only unit

signoff:
	$(SIGNOFF) run signoff/lane.toml
	$(SIGNOFF) run signoff/frontend.toml

plots:
	$(PY) benches/channel.py --plot
	$(PY) benches/plot_lane.py --corner typical --run "make lane"
	$(PY) benches/plot_training.py

clean:
	rm -rf build
