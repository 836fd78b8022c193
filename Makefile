# Hdl21 7 runs on Python 3.10 to 3.12 only, so the venv takes the newest of these from the PATH.
# Each candidate must run and report its version, which skips pyenv shims of versions not installed.
# make's $(shell) joins the lines of the loop, hence the semicolons.
define pick_python
for name in python3.12 python3.11 python3.10; do
  IFS=:;
  for dir in $$PATH; do
    [ -x "$$dir/$$name" ] || continue;
    case $$("$$dir/$$name" -c 'import sys; print(*sys.version_info[:2], sep=".")' 2>/dev/null) in
      3.10|3.11|3.12) echo "$$dir/$$name"; exit;;
    esac;
  done;
done
endef

PYTHON_BASE ?= $(shell $(pick_python))
NO_PYTHON := Hdl21 7 needs python3.12, python3.11 or python3.10, and none of them runs from the PATH
VENV := build/venv
PYTHON := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all interpreter netlists tables layout test unit signoff pending clean

all: netlists tables layout

# The stop sits in the recipes and not at parse time, so that pending and clean still run without
# these versions. The quotes hand the echo to /bin/sh, since make runs a plain line itself and
# looks echo up on the PATH.
interpreter:
	@echo "$(or $(PYTHON_BASE),$(error $(NO_PYTHON)))"

$(VENV)/stamp: pyproject.toml
	$(or $(PYTHON_BASE),$(error $(NO_PYTHON))) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

CELLS := vdba gyrator cgm_bias gyrator_bpf
NETLISTS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/netlists/$(kit)/$(cell).spice))
TABLES := $(foreach kit,$(KITS),$(foreach type,nmos pmos,gmid_$(kit)_$(type).csv))

netlists: $(NETLISTS)

# the design target: f0 = 1 MHz, Q = 2, C1 = C2 = 5 pF, CF = 2 pF, with the plan's parasitic estimates
# and the committed centring of lougyr centre
$(NETLISTS) &: $(VENV)/stamp $(wildcard lougyr/*.py lougyr/circuits/*.py lougyr/tables/*.csv lougyr/tables/*.json)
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
