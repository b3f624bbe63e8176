PYTHON := build/venv/bin/python
CONFIG := signoff/lna.toml
BENCHES := ac noise sparam power startup startup_lg pins function model

# the kit's pcells need a python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

# The kit's PCell library writes its preprocessed modules into the temporary folder and deletes
# them after loading, so each layout build runs with a temporary folder of its own.
OWN_TMPDIR = mkdir -p build/tmp && tmp=$$(mktemp -d $(CURDIR)/build/tmp/layout.XXXXXX) && TMPDIR=$$tmp

.PHONY: all venv check signoff model crosscouple crossings twotone compression plots touchstone layout layout-png clean

all: $(PYTHON)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --schematic --samples 0

venv: $(PYTHON)

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

check: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) layout
	signoff run $(CONFIG)
	signoff run signoff/lna_core.toml

crosscouple: $(PYTHON) layout
	signoff sim $(CONFIG) crosscouple --corner tt

crossings: $(PYTHON) layout
	$(PYTHON) bench/crossings.py

model: $(PYTHON) layout
	signoff sim $(CONFIG) model --corner tt

# two-tone transients on the extracted core at every corner in both modes and at two tone spacings,
# and on the schematic at tt, each beside the model on the same netlist; about an hour on 8 cores
twotone: $(PYTHON) layout
	$(PYTHON) bench/twotone.py

# input 1 dB compression point of both modes at tt and slow_cold on the schematic, about 20 minutes
# on 8 cores. bench/compression.py without --schematic runs the extracted core in segments, for hours
compression: $(PYTHON)
	$(PYTHON) bench/compression.py --schematic

# the two-tone spectrum comes from the record of make twotone, which must be there
plots: $(PYTHON) layout-png
	$(PYTHON) doc/plots.py

touchstone: $(PYTHON) layout
	signoff sim $(CONFIG) sparam --corner tt --samples 0 -j 2 --out build/touchstone/sim
	$(PYTHON) -m measure.touchstone build/touchstone/sim/spec/sparam/tt build/touchstone

layout:
	mkdir -p build/layout
	$(OWN_TMPDIR) $(LAYOUT_PYTHON) layout/lna_core.py build/layout/lna_core.gds

layout-png: layout
	$(OWN_TMPDIR) $(LAYOUT_PYTHON) layout/picture.py build/layout/lna_core.gds doc/lna_core_layout.png

clean:
	rm -rf build
