PYTHON := build/venv/bin/python
CONFIG := signoff/lna.toml
BENCHES := ac noise sparam power startup function

export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all venv check signoff crosscouple clean

all: $(PYTHON)
	signoff sim $(CONFIG) $(BENCHES) --corner tt --schematic --samples 0

venv: $(PYTHON)

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

check: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	signoff run $(CONFIG)

crosscouple: $(PYTHON)
	signoff sim $(CONFIG) crosscouple --corner tt

clean:
	rm -rf build

.PHONY: crossings
crossings: $(PYTHON)
	$(PYTHON) bench/crossings.py

# the kit's pcells need a python with the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/usr/bin/python3)

.PHONY: layout layout-png
layout:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/lna_core.py build/layout/lna_core.gds

layout-png: layout
	$(LAYOUT_PYTHON) layout/picture.py build/layout/lna_core.gds doc/lna_core_layout.png
