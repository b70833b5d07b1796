# polder-lane: build the generated netlists, run the lane, the tests and the sign-off.
PY ?= python3
SIGNOFF ?= signoff
CORNERS := typical slow slow_cold fast

.PHONY: all setup build layout extract layout-plot check-generated model lane lane-corners deser offset logic lint crossed test test-unit test-run signoff plots clean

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

# The drawn front end: its GDS from the klayout.db script (build/layout, never committed),
# its extracted netlist (build/extracted, from signoff extract: the front end that the
# benches and tests simulate) and the layout plot in doc/img.
LAYOUT_GDS := build/layout/fe_darlington.gds
layout: $(LAYOUT_GDS)
$(LAYOUT_GDS): layout/fe_darlington.py $(SETUP)
	@mkdir -p build/layout
	$(PY) layout/fe_darlington.py $@

extract: $(LAYOUT_GDS)
	$(SIGNOFF) extract signoff/frontend.toml fe_darlington

layout-plot: $(LAYOUT_GDS)
	$(PY) layout/plot_layout.py $(LAYOUT_GDS) doc/img/fe_layout.png

# One bench at one corner through signoff sim, which keeps the bench's steps (its stderr) in
# the run folder's command.log. Follow that log on the terminal until signoff sim exits, and
# keep signoff sim's exit status.
SIM_CORNER ?= typical
define sim_follow
	@log=build/signoff/lane.sim.$(1)/spec/$(1)/$(SIM_CORNER)/command.log; \
	rm -f $$log; \
	echo "[$(1)] signoff sim signoff/lane.toml $(1) --corner $(SIM_CORNER) --samples 0" >&2; \
	echo "[$(1)] steps as logged in $$log" >&2; \
	$(SIGNOFF) sim signoff/lane.toml $(1) --corner $(SIM_CORNER) --samples 0 & sim=$$!; \
	while [ ! -f $$log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	tail -n +1 --pid=$$sim -f $$log >&2 2>/dev/null & follow=$$!; \
	wait $$sim; status=$$?; wait $$follow; \
	echo "[$(1)] signoff sim exit status $$status" >&2; \
	exit $$status
endef

# The model at typical (a few CPU minutes), then the lane at typical (about 25 minutes)
model: $(SETUP) $(LAYOUT_GDS)
	$(call sim_follow,model)

lane: $(SETUP) $(LAYOUT_GDS)
	$(call sim_follow,lane)

# The long channel's model through the 0 to 100 C ramp at one corner (about 9 CPU minutes),
# then its training trace into doc/img
.PHONY: ramp
ramp: $(SETUP) $(LAYOUT_GDS)
	$(call sim_follow,ramp)
	cp build/signoff/lane.sim.ramp/spec/ramp/$(SIM_CORNER)/ramp.png doc/img/ramp_$(SIM_CORNER).png
	@echo "[ramp] wrote doc/img/ramp_$(SIM_CORNER).png" >&2

# The model file that the logic bench and the training plot read, and the long channel's
# bathtub, from one model run at typical; the file names its command and commit.
.PHONY: model-params
model-params: $(SETUP) $(LAYOUT_GDS)
	$(SIGNOFF) sim signoff/lane.toml model --corner typical --samples 0 --out build/model-params
	$(PY) -m model.freeze build/model-params tests/cases/model_params_typical.json \
	  --plot doc/img/bathtub_long_typical.png

# Longer sweep (not in CI): the lane at every corner, one after another; each result is
# recorded in doc/sweeps/lane-CORNER.txt, failures too.
lane-corners: $(SETUP) $(LAYOUT_GDS)
	mkdir -p doc/sweeps
	for c in $(CORNERS); do \
	  $(SIGNOFF) sim signoff/lane.toml lane --corner $$c --samples 0 > doc/sweeps/lane-$$c.txt 2>&1 || true; \
	done

deser: $(LAYOUT_GDS)
	$(SIGNOFF) sim signoff/lane.toml deser --corner typical --samples 0

# The offset bench's 20 mismatch samples at typical, as every signoff run judges them
offset: $(SETUP) $(LAYOUT_GDS)
	$(SIGNOFF) sim signoff/lane.toml offset --corner typical

# The logic: its bench around the model (cases, failures, unknown outputs) and its lint
logic: $(SETUP)
	$(PY) benches/logic.py

lint:
	$(MAKE) -C rtl lint equal

# The logic's timing before layout: Yosys on the kit's cells, OpenSTA at slow and fast
.PHONY: timing
timing:
	$(MAKE) -C rtl timing

# The logic through the stock OpenROAD flow at slow and fast, bench flow of signoff/lane.toml
.PHONY: flow
flow:
	$(SIGNOFF) sim signoff/lane.toml flow --corner typical

# Longer sweep (not in CI): each block's shortest bench at the crossed corners, recorded in
# the crossed-corners guide under doc/
crossed: $(SETUP) extract
	$(PY) benches/crossed.py --jobs 4

# The project's own tests: known answers (tests/unit/), the logic's lint and LMS equality
# (tests/logic/) and the review findings' tests (tests/review/). test-run holds the tests
# that read the last whole signoff run (tests/run/), so it runs after `make signoff`.
test: $(SETUP) extract
	$(PY) tests/run_tests.py

test-run: $(SETUP) extract
	$(PY) tests/run_tests.py --only run

test-unit: $(SETUP) extract
	$(PY) tests/run_tests.py --only unit

signoff: $(LAYOUT_GDS)
	$(SIGNOFF) run signoff/lane.toml
	$(SIGNOFF) run signoff/frontend.toml

# Every plot from one run: PLOT_DIR is its folder, PLOT_RUN its name in doc/runs.md. The
# default is the last `make lane`; for a whole signoff run use, for example,
# make plots PLOT_DIR=build/signoff/lane PLOT_RUN=NAME PLOT_CORNERS="typical slow_cold"
PLOT_DIR ?= build/signoff/lane.sim.lane
PLOT_RUN ?= make lane
PLOT_CORNERS ?= typical
plots: $(SETUP)
	@echo "[plots] run $(PLOT_RUN), from $(PLOT_DIR), corners $(PLOT_CORNERS)" >&2
	$(PY) benches/channel.py --plot
	for c in $(PLOT_CORNERS); do \
	  $(PY) benches/plot_lane.py --corner $$c --run "$(PLOT_RUN)" \
	    --source $(PLOT_DIR)/spec/lane/$$c/lane_result.npz || exit 1; \
	done
	cp $(PLOT_DIR)/spec/lane/typical/model/bathtub_long.png doc/img/bathtub_long_typical.png
	$(PY) benches/plot_training.py --params $(PLOT_DIR)/spec/lane/typical/model/model_params.json
	@echo "[plots] done: doc/img from run $(PLOT_RUN)" >&2

clean:
	rm -rf build
