# Simulation goes through `signoff sim`, which supplies the kit's models and the corner header;
# CI runs `signoff run` whole (.ci/run).
CFG    ?= signoff/knitpath.toml
CORNER ?= tt
SIM_MINUTES = 15

# The Python steps run in build/venv, made once from requirements.txt. signoff runs the posts
# as python3 from the path, so the environment's bin comes first on it.
VENV         = build/venv
VENV_STAMP   = $(VENV)/installed
SYSTEM_PYTHON := $(shell PATH='$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))' command -v python3)
PYTHON       = $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= $(SYSTEM_PYTHON)

.PHONY: all venv test build layout layout-png sim dc-all signoff integ1 crossings blocks bench-% model sweep hot-small-caps dec flow clean

all: test build

venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	$(SYSTEM_PYTHON) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: | $(VENV_STAMP)
	$(PYTHON) -m pytest -q tests

build: layout build/extracted/integ1_merged.spice

# drawn blocks, from their scripts (never committed as GDS)
layout: build/gds/integ1.gds

build/gds/integ1.gds: layout/integ1.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/integ1.py

# integ1 as the modulator's benches simulate it: Magic's extraction (signoff extract) with each
# drawn device's fingers merged into one instance, m fingers (design notes)
build/extracted/integ1_merged.spice: build/gds/integ1.gds knitpath/merge.py | $(VENV_STAMP)
	signoff extract signoff/integ1.toml integ1
	$(PYTHON) -m knitpath.merge build/extracted/integ1.spice $@

# the committed picture of the layout
layout-png: build/gds/integ1.gds
	$(PYTHON_EXE) layout/plot.py build/gds/integ1.gds doc/plots/integ1_layout.png

# the main job: the modulator on a DC input of +0.5 FS at tt, printing the bitstream mean.
# ngspice in batch mode prints nothing while it runs, and halting it to report (stop and resume)
# made the long runs stop far more often, so the elapsed time is shown against the estimate.
sim: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	@echo "make sim: one 544-cycle run of the whole modulator as transistors at tt,"
	@echo "about $(SIM_MINUTES) minutes on this machine (15.5 measured on 2026-12-21, CI running beside it)"
	@signoff sim $(CFG) dc --corner tt --at dcin=0.5 --samples 0 & pid=$$!; start=$$(date +%s); \
	while kill -0 $$pid 2>/dev/null; do \
	  sleep 60; kill -0 $$pid 2>/dev/null && \
	  echo "make sim: $$(( ($$(date +%s) - start) / 60 )) of about $(SIM_MINUTES) minutes"; \
	done; wait $$pid

# both dc rows in full: every corner, both inputs, three mismatch samples (26 runs)
dc-all: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	signoff sim $(CFG) dc

# the modulator's sign-off, whole (about an hour on 8 cores; run it in the background); integ1
# is simulated from its extracted layout
signoff: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	signoff run $(CFG)

# the drawn first integrator: DRC, LVS, extraction and stab1 on its extracted netlist
integ1: build/gds/integ1.gds | $(VENV_STAMP)
	signoff run signoff/integ1.toml

# each block's shortest bench at the crossings beyond the sign-off corners, once, outside CI
crossings: build | $(VENV_STAMP)
	signoff run benches/crossings.toml

blocks: bench-clk bench-comp bench-bootsw bench-step1 bench-noise1

bench-%: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	signoff sim $(CFG) $* --corner $(CORNER)

# the real-number model at one corner: block benches, parameter file, SNDR and SFDR (a few minutes)
model: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	signoff sim $(CFG) model --corner $(CORNER)

# longer model records at one corner, from that corner's parameter file: SNDR against level and
# tone frequency, the dc transfer, and the datasheet's plots (about 4 minutes after `make model`)
# (signoff sim exits non-zero on a missed row; a run that wrote no parameter file fails the sweep)
sweep: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	-signoff sim $(CFG) model --corner $(CORNER)
	$(PYTHON) -m knitpath.sweep build/signoff/knitpath.sim.model/spec/model/$(CORNER)/parameters.txt \
	  build/sweep/$(CORNER) doc/plots

# the model at 85 C with small capacitors, a corner the sign-off never pairs (a few minutes)
hot-small-caps: build/gds/integ1.gds build/extracted/integ1_merged.spice | $(VENV_STAMP)
	signoff sim benches/hot_small_caps.toml model

# the decimator: word-by-word bench on the model's bitstream and the reset test (Icarus)
dec: | $(VENV_STAMP)
	$(PYTHON) -m knitpath.dec bench --dir build/dec
	$(PYTHON) -m knitpath.dec reset --dir build/dec

# the decimator through the stock OpenROAD flow, slow and fast corners (about 7 minutes, one core)
flow: | $(VENV_STAMP)
	$(PYTHON) -m knitpath.flow

clean:
	rm -rf build spec
