# coopif: characterisation, checks and design tables

CONFIGS := signoff/coopif.toml signoff/coopif_schematic.toml signoff/coopif_core.toml signoff/coopif_feedback.toml signoff/coopif_bias.toml signoff/coopif_top.toml
BENCHES := op ac noise loop current hd3 hd3_low hd3_slow function startup release rejection range range_step agc_step model
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := ss_cold_hv,ss_cold_bcs,ss_hot_bcs,ff_hot_lv,ff_hot_lv_wcs,ff_cold_lv,ff_cold_wcs,sf_cold_lv,fs_cold_lv,sf_hot_hv,fs_hot_hv,sf_hot_lv,fs_hot_lv
# rejection is left out: its rows are mismatch rows at tt
CROSSED_BENCHES := $(filter-out rejection,$(BENCHES))
# the common-mode loop's weakest crossing
CROSSED_MISMATCH := ff_cold_wcs
CROSSED_SAMPLES := 16
VENV := build/venv
# The kit's PCells need a Python with the klayout module. It is resolved here,
# before the venv goes first on PATH, because the venv's python3 has none.
ifeq ($(PYTHON_EXE),)
PYTHON_EXE := $(shell command -v python3)
endif
export PYTHON_EXE
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all characterise check test layout kit-python model picture signoff headroom sweeps crossed datasheet clean

all: characterise

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	touch $@

# Every testbench at the typical corner, on the extracted core, with its results table
characterise: layout model $(VENV)/bin/python
	signoff sim signoff/coopif.toml $(BENCHES) --corner tt --samples 0 --out build/characterise
	@cat build/characterise/spec/table.md

check: layout model test signoff

# Core, feedback network and bias block layouts from the kit's PCells, one device at a time, placed and wired by gdstk,
# then the whole amplifier from the three
layout: build/layout/coopif_core.gds build/layout/coopif_feedback.gds build/layout/coopif_bias.gds build/layout/coopif.gds

build/layout/coopif_core.gds: $(wildcard layout/*.py) $(VENV)/bin/python | kit-python
	python layout/coopif_core.py

build/layout/coopif_feedback.gds: $(wildcard layout/*.py) $(VENV)/bin/python | kit-python
	python layout/coopif_feedback.py

build/layout/coopif_bias.gds: $(wildcard layout/*.py) $(VENV)/bin/python | kit-python
	python layout/coopif_bias.py

build/layout/coopif.gds: layout/coopif.py layout/kit.py build/layout/coopif_core.gds build/layout/coopif_feedback.gds build/layout/coopif_bias.gds $(VENV)/bin/python | kit-python
	python layout/coopif.py

kit-python:
	@"$(PYTHON_EXE)" -c 'import klayout.db' 2>/dev/null || { echo "make: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE to a Python that has it" >&2; exit 1; }

# Verilog-A model, compiled by OpenVAF
model: build/model/coopif.osdi

build/model/coopif.osdi: model/coopif.va
	mkdir -p $(@D)
	openvaf $< -o $@

# The model's sweeps at the five corners, too long for CI; a corner that fails
# is written into the results and ends the target with an error
sweeps: model $(VENV)/bin/python
	signoff sim signoff/coopif.toml model --corner $(CORNERS) --samples 0 --out build/sweeps/runs
	python -m measure sweeps build/sweeps/runs/spec/model build/sweeps/sweeps.json

# Every testbench at the crossings of the supply, temperature and process
# ranges that the locked corners leave out, with the locked corners beside
# them, and the common-mode loop over mismatch at its weakest crossing. Too
# long for CI; the table goes into the design notes, misses included. A
# missed row makes signoff sim exit 1, so make goes on past each run and
# tools/crossed.py judges the tables after writing them: a miss, a run that
# wrote no table or a row that was not measured ends the target with an error.
crossed: layout model $(VENV)/bin/python
	-signoff sim signoff/coopif.toml $(CROSSED_BENCHES) --corner $(CORNERS) --samples 0 --out build/crossed/locked
	-signoff sim crossed/coopif.toml $(CROSSED_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossed/crossings
	-signoff sim signoff/coopif_schematic.toml headroom --corner $(CORNERS) --samples 0 --out build/crossed/headroom_locked
	-signoff sim crossed/coopif_schematic.toml headroom --corner $(CROSSINGS) --samples 0 --out build/crossed/headroom_crossings
	-signoff sim crossed/coopif.toml loop --corner $(CROSSED_MISMATCH) --samples $(CROSSED_SAMPLES) --out build/crossed/loop_mismatch
	python tools/crossed.py build/crossed doc/design_notes.rst $(CROSSED_MISMATCH) $(CROSSED_SAMPLES)

# Tables and plots of doc/datasheet.rst, after make sweeps and make signoff
datasheet: $(VENV)/bin/python
	python -m pip install -q -r requirements-doc.txt
	python tools/datasheet.py build/signoff/coopif build/sweeps/sweeps.json build/signoff/coopif_core

picture: build/layout/coopif_core.gds build/layout/coopif.gds | kit-python
	"$(PYTHON_EXE)" tools/render_layout.py build/layout/coopif_core.gds doc/coopif_core_layout.png
	"$(PYTHON_EXE)" tools/render_layout.py build/layout/coopif.gds doc/coopif_layout.png

test: $(VENV)/bin/python
	python -m pytest -q tests

signoff: $(VENV)/bin/python
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Operating point at the five corners, written into the design notes
headroom: $(VENV)/bin/python
	signoff sim signoff/coopif_schematic.toml headroom --corner $(CORNERS) --samples 0 --out build/headroom
	python tools/headroom.py build/headroom doc/design_notes.rst

clean:
	rm -rf build
