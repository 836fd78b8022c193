PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all netlists tables layout test unit signoff pending clean

all: netlists tables layout

$(VENV)/stamp: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

NETLISTS := $(foreach kit,$(KITS),build/netlists/$(kit)/vdba.spice)
TABLES := $(foreach kit,$(KITS),$(foreach type,nmos pmos,gmid_$(kit)_$(type).csv))

netlists: $(NETLISTS)

# the design target: f0 = 1 MHz, Q = 2, C1 = C2 = 5 pF, CF = 2 pF, with the plan's parasitic estimates
$(NETLISTS) &: $(VENV)/stamp $(wildcard lougyr/*.py lougyr/circuits/*.py lougyr/tables/*.csv)
	$(PYTHON) -m lougyr.cli size --out build/netlists

# fresh sweeps beside the committed tables, which signoff compares
tables: $(addprefix build/tables/,$(TABLES))

$(addprefix build/tables/,$(TABLES)) &: $(VENV)/stamp lougyr/gmid.py lougyr/spice.py lougyr/kits.py
	$(PYTHON) -m lougyr.cli gmid --out build/tables

include layout/sky130/layout.mk

layout: build/gds/vdba.gds build/lef/vdba.lef

unit: $(VENV)/stamp netlists
	$(PYTHON) -m pytest -q

signoff: netlists tables layout
	signoff run signoff/bpf_sky130.toml
	signoff run signoff/bpf_sg13g2.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit check-layout signoff pending

clean:
	rm -rf build
