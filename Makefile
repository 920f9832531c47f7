# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of hostside-cml-tx
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
SIGNOFF ?= signoff

.PHONY: all setup channel test unit signoff lane lane-behavioural sim-% plots clean

all: channel

# ---- set-up ------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# ---- generated sources -------------------------------------------------------

channel:
	$(PYTHON) channel/make_channel.py

# ---- checks ------------------------------------------------------------------

test: setup all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "---- $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---- design runs -------------------------------------------------------------

lane: setup
	$(SIGNOFF) sim signoff/tx.toml lane --corner $(CORNER)

lane-behavioural:
	$(PYTHON) benches/lane.py --local $(CORNER) --behavioural

sim-%:
	$(SIGNOFF) sim signoff/tx.toml $* --corner $(CORNER)

plots:
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) tools/plot_eye.py build/signoff/tx.sim.lane/spec/lane/$(CORNER) doc/img/lane_eye_$(CORNER).png

clean:
	rm -rf build
