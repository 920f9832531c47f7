# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of hostside-cml-tx
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
SIGNOFF ?= signoff

.PHONY: all setup channel layout test unit signoff lane lane-behavioural sim-% plots clean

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

# ---- checks ------------------------------------------------------------------

test: setup all layout lint unit signoff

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
# Block benches at supply, temperature and passive crossings, outside CI.

.PHONY: crossed

crossed:
	$(PYTHON) tools/crossed.py

# ---- design runs -------------------------------------------------------------

lane: setup layout
	$(SIGNOFF) sim signoff/tx.toml lane --corner $(CORNER)

lane-behavioural:
	$(PYTHON) benches/lane.py --local $(CORNER) --behavioural

sim-%: layout
	$(SIGNOFF) sim signoff/tx.toml $* --corner $(CORNER)

plots: layout
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) tools/plot_eye.py build/signoff/tx.sim.lane/spec/lane/$(CORNER) doc/img/lane_eye_$(CORNER).png
	$(PYTHON) tools/plot_training.py build/signoff/tx.sim.model/spec/model/$(CORNER)/model/model_params.txt \
	  doc/img/training_trace.png
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r tools/plot_layout.py \
	  -rd gds=build/layout/mux.gds -rd png=doc/img/mux_layout.png

clean:
	rm -rf build
