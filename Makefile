# ----------------------------------------------------------------------------
# Makefile  set-up, simulation and tests of yamgmc
# ----------------------------------------------------------------------------
PYTHON   ?= python3
VENV     := build/venv
VPY      := $(VENV)/bin/python
CONFIG   := signoff/yamgmc.toml
CORNERS  := tt ss_cold ss_hot ff_cold ff_hot
RUN      ?= build/signoff/yamgmc/spec
CURVES   ?= build/curves/spec
JOBS     ?= 8

.PHONY: all venv gmid code decks nodeset gds extract model layout-png rtl flow run test sweep mismatch crossings curves datasheet clean

all: test

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Design data
# ----------------------------------------------------------------------------
gmid: venv
	$(VPY) design/gmid_sweep.py $(CORNERS)

# Sizes the node capacitors of cells/yamgmc.spice from the extracted unit pins,
# then chooses the capacitor code at tt and rewrites benches/code.sp.
code: venv extract
	$(VPY) design/ladder.py --fast --write
	$(VPY) design/code_search.py

# Regenerates the common-mode loop bench from the cells.
decks: venv
	$(VPY) design/cmloop_deck.py

# Operating-point guesses of the filter from its five corners, into benches/nodeset.inc.
nodeset: venv extract
	$(VPY) design/nodeset.py

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
gds: venv
	mkdir -p build/gds
	$(VPY) layout/gm_core.py build/gds/gm_core.gds

# Magic's extraction of the core, with its fingers merged for the filter benches
extract: gds
	signoff extract signoff/gm_core.toml gm_core
	$(VPY) layout/merge_fingers.py build/extracted/gm_core.spice build/extracted/gm_core_merged.spice

layout-png: gds
	$(VPY) layout/plot_gds.py build/gds/gm_core.gds doc/gm_core_layout.png

# ----------------------------------------------------------------------------
# Code register
# ----------------------------------------------------------------------------
# Icarus testbench and reset test; signoff runs both as the rtl bench.
rtl:
	python3 rtl/bench.py

# ORFS on sky130hd into build/flow, slack and violations; the flow bench.
flow:
	rtl/flow.sh

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------
model: build/model/gm_unit.osdi

build/model/gm_unit.osdi: model/gm_unit.va
	mkdir -p build/model
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Simulation and tests
# ----------------------------------------------------------------------------
run: venv extract
	signoff sim $(CONFIG) ac tone twotone noise power --corner tt

test: venv extract model
	$(VPY) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/gm_core.toml

# Every filter bench at every corner, outside CI.
sweep: venv extract
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) ac twotone noise tone startup latch cmloop vcloop --corner $$corner || exit 1; \
	done

# Offset over 200 mismatch samples at tt, outside CI; written to doc/mismatch.rst,
# failures too.
SAMPLES  ?= 200
MISMATCH := signoff sim $(CONFIG) offset --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/mismatch

# The record is written even when the run misses its row, and the target then fails.
mismatch: venv extract
	$(MISMATCH); status=$$?; \
	$(VPY) design/mismatch.py build/mismatch/spec doc/mismatch.rst --samples $(SAMPLES) --command "$(MISMATCH)" \
	  --commit "$$(git log -1 --format=%s)$$(git status --porcelain -- cells benches layout | grep -q . && echo ', with uncommitted cells')" \
	  && exit $$status

# Each block's shortest bench at the crossing corners, outside CI; writes doc/crossings.rst.
crossings: venv extract
	$(VPY) design/crossings.py

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# gm(Vc) of the unit and the filter's edge against Vc at every corner, outside CI.
curves: venv extract
	signoff sim design/curves.toml gm_vc edge_vc --corner $(shell echo $(CORNERS) | tr ' ' ',') -j 2 --out $(patsubst %/spec,%,$(CURVES))

# Characteristics table and curves of doc/datasheet.rst from the run in RUN
# (a spec folder) and the sweeps in CURVES.
datasheet: venv gds
	$(VPY) design/plots.py $(RUN) doc --curves $(CURVES)
	$(VPY) design/datasheet.py $(RUN) --curves $(CURVES) $(if $(COMMAND),--command "$(COMMAND)")
	$(VPY) layout/plot_gds.py build/gds/gm_core.gds doc/gm_core_layout.png

clean:
	rm -rf build
