# brisk-sweep receiver slice. `make lane` runs the typical lane; `make test` runs the tests and
# then signoff on each configuration in signoff/. Both set up what they need on a fresh machine.

VENV    := build/venv
PYTHON  := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# signoff runs the benches with this PATH, so the benches' python3 is the project's own.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all build gds gds-layout layout-plot lane capture test lane-phase lane-code-offset plots clean

all: build

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The channel subcircuits are generated at build time (model/channel.py) and never committed.
build/gen/channel_long.spice build/gen/channel_short.spice &: model/channel.py $(VENV)/ready
	$(PYTHON) -m model.channel --out build/gen

# The drawn block: layout/dco_core.py (klayout.db) writes build/gds/dco_core.gds, which signoff
# judges (signoff/dco_core.toml). It runs under the first of $(PYTHON_EXE), the EDA python, the
# system python and python3 that imports klayout.db; with none, the target fails.
KLAYOUT_PY = $(firstword $(foreach p,$(PYTHON_EXE) /opt/eda/bin/python3 /usr/bin/python3 python3,$(if $(shell $(p) -c 'import klayout.db' >/dev/null 2>&1 && echo ok),$(p))))

build/gds/dco_core.gds: layout/dco_core.py
	@test -n "$(KLAYOUT_PY)" || { echo "make: no python with the klayout module (tried PYTHON_EXE='$(PYTHON_EXE)', /opt/eda/bin/python3, /usr/bin/python3, python3)" >&2; exit 1; }
	$(KLAYOUT_PY) layout/dco_core.py $@

# The netlist that the benches simulate: Magic's extraction of that GDS (`signoff extract` on
# layout/dco_core_magic.toml, which names the drawn block without an `extracted` netlist), with
# its parallel fingers merged into one instance each (layout/merge_fingers.py: 334 fingers, 110
# instances; a DCO transient 3.4 times quicker, the frequency within 10 ppm). signoff/dco_core.toml
# and signoff/rx.toml name it as dco_core's `extracted`, and signoff holds it to the schematic and
# to Magic's capacitance. `signoff extract` refuses a layout that does not match the schematic.
EXTRACTED := build/extracted/dco_core_merged.spice
$(EXTRACTED): build/gds/dco_core.gds cells/dco_core.spice layout/merge_fingers.py layout/dco_core_magic.toml
	rm -f build/extracted/dco_core.spice
	signoff extract layout/dco_core_magic.toml
	python3 layout/merge_fingers.py build/extracted/dco_core.spice $@

gds: build/gds/dco_core.gds $(EXTRACTED)

# The GDS alone (a planted layout fault that LVS must catch: `signoff extract` refuses that layout).
gds-layout: build/gds/dco_core.gds

build: $(VENV)/ready build/gen/channel_long.spice build/gds/dco_core.gds $(EXTRACTED)

# The typical lane: PRBS7 through the long channel on transistors, printing its figures and where
# they are. RATE=1.375 (Gb/s) and CHANNEL=short choose the rate and channel (signoff's --at). The
# target fails where the lane bench printed no figures or stopped on its own error; signoff's row
# lines stand as it printed them. The code is rx_logic's, acquiring on the model (Verilator); the
# words go on through rx_logic's 1:2 and PRBS7 checker (Icarus).
LANE_DIR = build/signoff/rx.sim.lane/spec/lane
LANE_AT = $(if $(RATE),--at rate_gbps=$(RATE)) $(if $(CHANNEL),--at channel=$(CHANNEL))
define lane_run
	@signoff sim signoff/rx.toml lane --corner tt $(LANE_AT) $(1) || echo "make: signoff sim exited with $$?: the rows it did not find met are listed above"
	@log=$$(ls $(LANE_DIR)/tt*/command.log 2>/dev/null | head -n 1); \
	if [ -z "$$log" ] || ! grep -q '^bits = ' "$$log" || grep -q '^Error: lane:' "$$log"; then \
	  echo "make: the lane bench gave no figures or stopped on an error; see $${log:-$(LANE_DIR)}" >&2; exit 1; fi; \
	echo "Lane results in $$(dirname $$log) (decks, ngspice logs, waveforms); the bench's log: $$log"; \
	grep 'CPU of this bench' "$$log" | sed 's/^# [0-9:]* /  /'; \
	echo "  figures:"; grep -E '^[a-z_0-9]+ = ' "$$log" | sed 's/^/    /'
endef

lane: build
	$(call lane_run,)

# The cold capture over seeds 1 to 24 at tt, ss and ff (benches/capture.py): the model bench's cold
# cases replayed on the DCO laws and pulse responses that the model bench's last runs wrote under
# build/signoff/rx.sim.model/ (`signoff sim signoff/rx.toml model --corner tt,ss,ff` first; a missing
# law fails). PATTERN=prbs31 or 8b10b picks the data, CAPTURE_JOBS the processes (default 3).
CAPTURE_JOBS ?= 3
capture: $(VENV)/ready
	$(PYTHON) -m benches.capture --jobs $(CAPTURE_JOBS) $(if $(PATTERN),--pattern $(PATTERN))

# The tests run beside signoff in TEST_JOBS processes (pytest-xdist, each test file whole in one
# process, so a file's shared runs are made once): about 21 CPU minutes, most of them in
# tests/test_lane_bench.py and tests/test_loop_rtl.py (`pytest --durations` on one core at 13d4f10).
# In one process beside signoff's benches they took 35 wall minutes in CI (afc127f), as long as
# rx's bench runs other than the flow (36). Their log is printed after signoff's, and either
# failing fails the target.
# signoff/rx.toml runs in the foreground on RX_CORES: once its specification's runs have ended,
# signoff runs its three [[fault]] entries side by side on RX_CORES / 3 cores each, so at 9 the
# model bench's fault (spec:jtol_20mhz) simulates its three corners at once; at 8 (two each), in two rounds.
# Every other configuration (the drawn blocks, short runs) runs beside it on SIDE_CORES cores into
# build/signoff_NAME.log, printed once rx's run has ended.
MAIN_CONFIG := signoff/rx.toml
SIDE_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
SIDE_CORES ?= 2
RX_CORES ?= 9
TEST_JOBS ?= 4
test: build
	@rm -f build/pytest.rc build/signoff_*.rc; ( $(PYTHON) -m pytest -q -n $(TEST_JOBS) --dist loadfile tests > build/pytest.log 2>&1; echo $$? > build/pytest.rc ) & \
	for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config -j $(SIDE_CORES) (beside $(MAIN_CONFIG); log build/signoff_$$name.log)"; \
	  ( signoff run $$config -j $(SIDE_CORES) > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.rc ) & \
	done; \
	status=0; echo "== signoff run $(MAIN_CONFIG) -j $(RX_CORES)"; signoff run $(MAIN_CONFIG) -j $(RX_CORES) || status=1; \
	wait; for config in $(SIDE_CONFIGS); do name=$$(basename $$config .toml); \
	  echo "== signoff run $$config (ran beside $(MAIN_CONFIG); log build/signoff_$$name.log)"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.rc 2>/dev/null || echo 1)" = 0 ] || status=1; \
	done; \
	echo "== pytest -q -n $(TEST_JOBS) tests (ran beside signoff; log build/pytest.log)"; cat build/pytest.log; \
	rc=$$(cat build/pytest.rc 2>/dev/null || echo 1); \
	[ "$$rc" = 0 ] || echo "make test: the tests failed (exit $$rc)" >&2; \
	[ "$$rc" = 0 ] && [ "$$status" = 0 ]

# R4: the data phase moved +0.15 UI and -0.15 UI from the aligned one, on transistors.
# Results are recorded in doc/lane_runs.rst; these runs are not part of CI.
lane-phase: build
	$(call lane_run,--at phase_ui=0.15)
	$(call lane_run,--at phase_ui=-0.15)

# R6: the DCO code set 1 % above the one rx_logic acquired must give errors. Not part of CI.
lane-code-offset: build
	$(call lane_run,--at code_offset_pct=1)

plots: build layout-plot
	$(PYTHON) -m model.channel --plot plots/channel_loss.png

# plots/layout.png: the drawn dco_core from the GDS that `make gds` writes, in the kit's colours
# (layout/plot_layout.py: KLayout renders, matplotlib titles it with the script's commit).
layout-plot: build/gds/dco_core.gds $(VENV)/ready
	@test -n "$(KLAYOUT_PY)" || { echo "make: no python with the klayout module" >&2; exit 1; }
	$(KLAYOUT_PY) layout/plot_layout.py render build/gds/dco_core.gds build/layout_raw.png
	$(PYTHON) layout/plot_layout.py title build/layout_raw.png plots/layout.png \
	  "dco_core drawn by layout/dco_core.py at $$(git log -1 --format=%h -- layout/dco_core.py)$$(git diff --quiet HEAD -- layout/dco_core.py || echo ' (uncommitted changes)'): $$(cat build/layout_raw.png.txt)"

# The model's plots at tt (eye, bathtub, training trace, JTOL against frequency), written by the
# model bench itself from its own run (benches/model.py, MODEL_PLOTS); about 5 CPU minutes.
model-plots: build
	MODEL_PLOTS=$(CURDIR)/plots signoff sim signoff/rx.toml model --corner tt

# rx_logic's flow: the kit's stock OpenROAD flow on sky130hd (flow/rx_logic.sh, on four threads;
# signoff/rx.toml's flow bench gives its wall time as run) into build/flow/, its routed figures (benches/flow.py: setup and hold
# slack of both corners, route and antenna violations), then the routed block's picture
# plots/rx_logic_layout.png, titled with the run that made it.
FLOW_RESULTS = build/flow/results/sky130hd/rx_logic/base
.PHONY: flow
flow: $(VENV)/ready
	@test -n "$(KLAYOUT_PY)" || { echo "make: no python with the klayout module" >&2; exit 1; }
	$(PYTHON) -m benches.flow
	$(KLAYOUT_PY) layout/plot_layout.py render-routing $(FLOW_RESULTS)/6_final.gds build/flow/layout_raw.png
	$(PYTHON) layout/plot_layout.py title build/flow/layout_raw.png plots/rx_logic_layout.png \
	  "rx_logic routed by flow/rx_logic.sh at $$(sed -n 1p build/flow/run.txt | cut -d' ' -f2) ($$(sed -n 2p build/flow/run.txt)): $$(cat build/flow/layout_raw.png.txt), met1-met5\n$$(grep -E '^(setup_slack_ns|hold_slack_ns|route_violations|antenna_violations) = ' build/flow/flow_bench.txt | sed 's/_ns = / = /; s/$$/ ns/; s/violations = \([0-9]*\) ns/violations = \1/' | paste -sd ';' | sed 's/;/, /g')"

clean:
	rm -rf build
