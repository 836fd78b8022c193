PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all netlists layout test unit signoff pending clean

all: netlists layout

$(VENV)/stamp: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

NETLISTS := $(foreach kit,$(KITS),build/netlists/$(kit)/vdba.spice)

netlists: $(NETLISTS)

$(NETLISTS) &: $(VENV)/stamp $(wildcard lougyr/*.py lougyr/circuits/*.py)
	$(PYTHON) -m lougyr.cli netlist

include layout/sky130/layout.mk

layout: build/gds/vdba.gds build/lef/vdba.lef

unit: $(VENV)/stamp netlists
	$(PYTHON) -m pytest -q

signoff: netlists layout
	signoff run signoff/bpf_sky130.toml
	signoff run signoff/bpf_sg13g2.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit check-layout signoff pending

clean:
	rm -rf build
