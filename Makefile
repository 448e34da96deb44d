# brisk-sweep receiver slice. `make lane` runs the typical lane; `make test` runs the tests and
# then signoff on each configuration in signoff/. Both set up what they need on a fresh machine.

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff runs the benches with this PATH, so the benches' python3 is the project's own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build lane test lane-phase lane-code-offset plots clean

all: build

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The channel subcircuits are generated at build time (model/channel.py) and never committed.
build/gen/channel_long.spice build/gen/channel_short.spice &: model/channel.py $(VENV)/ready
	$(PYTHON) -m model.channel --out build/gen

build: $(VENV)/ready build/gen/channel_long.spice

# The typical lane: PRBS7 through the long channel on transistors, printing its figures.
# `signoff sim` exits non-zero while a row that the lane feeds has no figure yet (model_agreement:
# the model is not built); this target fails only where the lane bench itself printed no figures.
LANE_LOG = build/signoff/rx.sim.lane/spec/lane/tt*/command.log
lane: build
	-signoff sim signoff/rx.toml lane --corner tt
	@grep -q '^bits = ' $(LANE_LOG) || { echo "make lane: the lane bench gave no figures; see $(LANE_LOG)" >&2; exit 1; }

test: build
	$(PYTHON) -m pytest -q tests
	@set -e; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config; done

# R4: the data phase moved +0.15 UI and -0.15 UI from the aligned one, on transistors.
# Results are recorded in doc/lane_runs.md; these runs are not part of CI.
lane-phase: build
	-signoff sim signoff/rx.toml lane --corner tt --at phase_ui=0.15
	@grep -q '^bits = ' $(LANE_LOG) || { echo "make lane-phase: no figures; see $(LANE_LOG)" >&2; exit 1; }
	-signoff sim signoff/rx.toml lane --corner tt --at phase_ui=-0.15
	@grep -q '^bits = ' $(LANE_LOG) || { echo "make lane-phase: no figures; see $(LANE_LOG)" >&2; exit 1; }

# R6: the DCO code set 1 % above the one found must give errors. Not part of CI.
lane-code-offset: build
	-signoff sim signoff/rx.toml lane --corner tt --at code_offset_pct=1
	@grep -q '^bits = ' $(LANE_LOG) || { echo "make lane-code-offset: no figures; see $(LANE_LOG)" >&2; exit 1; }

plots: build
	$(PYTHON) -m model.channel --plot plots/channel_loss.png

clean:
	rm -rf build
