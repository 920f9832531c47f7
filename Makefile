# ----------------------------------------------------------------------------
# Makefile    build, tests and sign-off of hostside-cml-tx
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= typical
SIGNOFF ?= signoff

.PHONY: all channel test unit signoff lane lane-behavioural sim-% plots clean

all: channel

# ---- generated sources -------------------------------------------------------

channel:
	$(PYTHON) channel/make_channel.py

# ---- checks ------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "---- $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# ---- design runs -------------------------------------------------------------

lane:
	$(SIGNOFF) sim signoff/tx.toml lane --corner $(CORNER)

lane-behavioural:
	$(PYTHON) benches/lane.py --local $(CORNER) --behavioural

sim-%:
	$(SIGNOFF) sim signoff/tx.toml $* --corner $(CORNER)

plots:
	$(PYTHON) tools/plot_eye.py build/signoff/tx.sim.lane/spec/lane/$(CORNER) doc/img/lane_eye_$(CORNER).png

clean:
	rm -rf build
