# polder-lane: build the generated netlists, run the lane, the tests and the sign-off.
PY ?= python3
SIGNOFF ?= signoff
CORNERS := typical slow slow_cold fast

.PHONY: all build check-generated lane lane-corners deser test signoff plots clean

all: build

# Generated netlists: the channels (channel/gen_channel.py) and the lane hierarchy
# (lane/gen_lane.py). CI rebuilds them and fails if they differ from the committed ones.
build:
	$(PY) channel/gen_channel.py
	$(PY) lane/gen_lane.py
	$(PY) lane/gen_rx_deser.py

check-generated: build
	git diff --exit-code -- channel lane

# The lane at typical, through signoff's own runner (one bench, one corner).
lane:
	$(SIGNOFF) sim signoff/lane.toml lane --corner typical --samples 0

# Longer sweep (not in CI): the lane at every corner, one after another; each result is
# recorded in doc/runs/lane-CORNER.txt, failures too.
lane-corners:
	mkdir -p doc/runs
	for c in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/lane.toml lane --corner $$c --samples 0 > doc/runs/lane-$$c.txt 2>&1 || true; \
	done

deser:
	$(SIGNOFF) sim signoff/lane.toml deser --corner typical --samples 0

# The project's own tests: the review findings' benches (tests/review/).
test:
	$(PY) tests/run_tests.py

signoff:
	$(SIGNOFF) run signoff/lane.toml

plots:
	$(PY) benches/channel.py --plot
	$(PY) benches/plot_lane.py

clean:
	rm -rf build
