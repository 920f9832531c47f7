# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of hostside-cml-tx
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
SIGNOFF ?= signoff

.PHONY: all setup channel layout extract test unit signoff lane lane-codes lane-behavioural sim-% plots clean

all: channel

# ---- set-up ------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ---- generated sources -------------------------------------------------------

channel:
	$(PYTHON) channel/make_channel.py

# ---- layout ------------------------------------------------------------------

KLAYOUT_TECH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout:
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/mux.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/driver.py

# Magic writes the MUX as 660 single fingers and the driver as 541, and device
# evaluation dominates the lane's run time, so both blocks are signed off on
# the same netlists with their parallel fingers merged (180 and 40 devices).
# The configurations name the merged netlists, so Magic's own are taken with
# copies of mux.toml and driver.toml that leave the extracted key out.
extract: layout
	mkdir -p build/extracted
	sed '/^extracted *=/d' signoff/mux.toml > build/extracted/mux_magic.toml
	$(SIGNOFF) extract build/extracted/mux_magic.toml mux
	$(PYTHON) tools/merge_fingers.py build/extracted/mux.spice build/extracted/mux_merged.spice
	sed '/^extracted *=/d' signoff/driver.toml > build/extracted/driver_magic.toml
	$(SIGNOFF) extract build/extracted/driver_magic.toml driver
	$(PYTHON) tools/merge_fingers.py build/extracted/driver.spice build/extracted/driver_merged.spice

# ---- checks ------------------------------------------------------------------

# Each phase of the test target runs under tools/cpu_run.py, which appends its
# CPU and wall minutes to CPU_LOG. Every configuration is signed off as a phase
# of its own, even after another one fails, and the target fails at the end.
CPU_LOG = build/cpu_phases.txt
PHASE   = $(PYTHON) tools/cpu_run.py --log $(CPU_LOG) --phase

test:
	@mkdir -p build && rm -f $(CPU_LOG)
	$(PHASE) setup -- $(MAKE) --no-print-directory setup
	$(PHASE) channel -- $(MAKE) --no-print-directory all
	$(PHASE) extract -- $(MAKE) --no-print-directory extract
	$(PHASE) lint -- $(MAKE) --no-print-directory lint
	$(PHASE) unit -- $(MAKE) --no-print-directory unit
	@status=0; for config in $(CONFIGS); do \
	  echo "---- $(SIGNOFF) run $$config"; \
	  $(PHASE) signoff_$$(basename $$config .toml) -- $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "---- $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---- logic lint --------------------------------------------------------------

# Both views of the RTL are linted: the simulation view with its plusargs and
# the SYNTHESIS view. Verilator and the yosys grep fail on any warning.
RTL_SOURCES = $(sort $(wildcard rtl/*.sv))
LINT_DIR    = build/lint
LATCHES     = t:\$$dlatch t:\$$adlatch t:\$$dlatchsr

.PHONY: lint

lint:
	@mkdir -p $(LINT_DIR)
	verilator --lint-only -Wall --top-module tx_logic $(RTL_SOURCES)
	verilator --lint-only -Wall -DSYNTHESIS --top-module tx_logic $(RTL_SOURCES)
	TMPDIR=/tmp yosys -q -l $(LINT_DIR)/yosys_sim.log \
	  -p "read_slang $(RTL_SOURCES) --top tx_logic; proc; check -assert; select -assert-none $(LATCHES)"
	TMPDIR=/tmp yosys -q -l $(LINT_DIR)/yosys_synth.log \
	  -p "read_slang -DSYNTHESIS $(RTL_SOURCES) --top tx_logic; proc; check -assert; select -assert-none $(LATCHES)"
	@if grep -i 'warning:' $(LINT_DIR)/yosys_sim.log $(LINT_DIR)/yosys_synth.log; then \
	  echo "lint: yosys reported warnings"; exit 1; fi
	@echo "lint: clean"

# ---- crossed corners ----------------------------------------------------------
# Block, lane and duty benches at supply, temperature and passive crossings,
# outside CI. Each job is one single-threaded run (make crossed JOBS=8).

JOBS ?= 2

.PHONY: crossed

crossed:
	$(PYTHON) tools/crossed.py --jobs $(JOBS)

# ---- logic flow --------------------------------------------------------------

.PHONY: flow

flow:
	flow/run.sh build/flow

# ---- design runs -------------------------------------------------------------

lane: setup extract
	$(SIGNOFF) sim signoff/tx.toml lane --corner $(CORNER)

# The lane on the extracted MUX and driver at the model's pick and at two
# post codes on either side of it, outside CI. Each run takes its own model
# steps.
CODES_CORNER  ?= slow
CODES_OFFSETS ?= -2 -1 0 1 2

lane-codes: extract
	@pids=""; for offset in $(CODES_OFFSETS); do \
	  $(PYTHON) benches/lane.py --local $(CODES_CORNER) --extracted --post-offset $$offset \
	    --folder lane-codes$$offset > build/lane-codes$$offset.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for offset in $(CODES_OFFSETS); do \
	  echo "---- post offset $$offset"; \
	  grep -E '^(pre_code|post_code|errors|bits|eye_height_mv|model_eye_mv|model_error_pct)\b' \
	    build/lane-codes$$offset.log || status=1; \
	done; exit $$status

lane-behavioural:
	$(PYTHON) benches/lane.py --local $(CORNER) --behavioural

# The clock path's stage-by-stage jitter sum against a seeded transient of
# the path with every stage's noise in it, 1,000 edges, outside CI.
.PHONY: jitter-check

jitter-check: extract
	$(PYTHON) benches/jitter_check.py --corner typical

# The path delay against vdd_clk and vdd_mux at the five corners, outside
# CI: five transients of 63.6 ns a corner beside the noise that CI prints,
# 21 to 24 CPU minutes a corner where it runs its own model steps.
SUPPLY_CORNERS ?= typical slow slow_cold fast fast_hot

.PHONY: supply

supply: extract
	@mkdir -p build/supply; pids=""; for corner in $(SUPPLY_CORNERS); do \
	  $(PYTHON) benches/noise.py --local $$corner --supply > build/supply/$$corner.txt 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SUPPLY_CORNERS); do echo "---- $$corner"; cat build/supply/$$corner.txt; done; \
	exit $$status

# The model's swing codes between 0 and 15, interpolated, against whole
# transistor runs at codes 4, 8 and 11, outside CI. It reads the extracted
# netlists that make extract leaves and writes build/swing_check/CORNER.
SWING_CORNERS ?= typical slow_cold

.PHONY: swing-check

swing-check:
	@mkdir -p build; pids=""; for corner in $(SWING_CORNERS); do \
	  $(PYTHON) model/steps.py --local $$corner --swing-check > build/swing_check_$$corner.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for corner in $(SWING_CORNERS); do cat build/swing_check_$$corner.log; echo; done; exit $$status

sim-%: extract
	$(SIGNOFF) sim signoff/tx.toml $* --corner $(CORNER)

# Eyes and margins come from a whole sign-off run, RUN, at every corner.
RUN     ?= build/signoff/tx
CORNERS ?= typical slow slow_cold fast fast_hot

plots: layout
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) tools/plot_eye.py $(foreach c,$(CORNERS),$(RUN)/spec/lane/$(c)) doc/img/lane_eyes.png
	$(PYTHON) tools/plot_margins.py doc/img/margins.png $(foreach c,$(CORNERS),$(RUN)/spec/model/$(c))
	$(PYTHON) tools/plot_training.py $(RUN)/spec/model/$(CORNER)/model/model_params.txt \
	  doc/img/training_trace.png
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r tools/plot_layout.py \
	  -rd gds=build/layout/mux.gds -rd png=doc/img/mux_layout.png
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r tools/plot_layout.py \
	  -rd gds=build/layout/driver.gds -rd png=doc/img/driver_layout.png

clean:
	rm -rf build
