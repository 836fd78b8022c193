# The venv takes the newest Python from 3.10 up that Hdl21 7 installs on (3.10 to 3.12), and else
# the newest one from 3.13 up, where the stand-in in lougyr/hdl writes the netlists through Jinja2.
# LOUGYR_NETLISTER=hdl21 or jinja2 forces a path; jinja2 takes the newest Python of all.
# Each candidate must run and report its version, which skips pyenv shims of versions not installed.
# make's $(shell) joins the lines of the loop, hence the semicolons.
HDL21_NAMES := python3.12 python3.11 python3.10
NEWER_NAMES := python3.16 python3.15 python3.14 python3.13 python3
HDL21_VERSIONS := 3.10|3.11|3.12
ANY_VERSION := 3.1[0-9]|3.[2-9][0-9]

define pick_python
for name in $(1); do
  IFS=:;
  for dir in $$PATH; do
    [ -x "$$dir/$$name" ] || continue;
    case $$("$$dir/$$name" -c 'import sys; print(*sys.version_info[:2], sep=".")' 2>/dev/null) in
      $(2)) echo "$$dir/$$name"; exit;;
    esac;
  done;
done
endef

ifeq ($(LOUGYR_NETLISTER),hdl21)
PYTHON_BASE ?= $(shell $(call pick_python,$(HDL21_NAMES),$(HDL21_VERSIONS)))
NO_PYTHON := LOUGYR_NETLISTER=hdl21 needs python3.12, python3.11 or python3.10, and none of them runs from the PATH
else ifeq ($(LOUGYR_NETLISTER),jinja2)
PYTHON_BASE ?= $(shell $(call pick_python,$(NEWER_NAMES) $(HDL21_NAMES),$(ANY_VERSION)))
NO_PYTHON := no Python from 3.10 up runs from the PATH
else ifeq ($(LOUGYR_NETLISTER),)
PYTHON_BASE ?= $(or $(shell $(call pick_python,$(HDL21_NAMES),$(HDL21_VERSIONS))),$(shell $(call pick_python,$(NEWER_NAMES),$(ANY_VERSION))))
NO_PYTHON := no Python from 3.10 up runs from the PATH
else
NO_PYTHON := LOUGYR_NETLISTER=$(LOUGYR_NETLISTER) is neither hdl21 nor jinja2
PYTHON_BASE :=
endif

# the path that the venv's lougyr takes, read from the interpreter's version
NETLISTER = $(or $(LOUGYR_NETLISTER),$(shell $(PYTHON_BASE) -c 'import sys; print("hdl21" if sys.version_info[:2] < (3, 13) else "jinja2")' 2>/dev/null))
EXTRAS = $(if $(filter jinja2,$(LOUGYR_NETLISTER)),test,test$(comma)hdl21)
comma := ,

VENV := build/venv
PYTHON := $(VENV)/bin/python
KITS := sky130 sg13g2

.PHONY: all interpreter netlists references tables layout test unit signoff pending clean FORCE

all: netlists tables layout

# The stop sits in the recipes and not at parse time, so that pending and clean still run without
# an interpreter. The quotes hand the echo to /bin/sh, since make runs a plain line itself and
# looks echo up on the PATH.
interpreter:
	@echo "$(or $(PYTHON_BASE),$(error $(NO_PYTHON))) $(NETLISTER)"

# a new interpreter or path rebuilds the venv
build/choice: FORCE
	@mkdir -p build
	@[ "$$(cat $@ 2>/dev/null)" = "$(or $(PYTHON_BASE),$(error $(NO_PYTHON))) $(LOUGYR_NETLISTER)" ] || echo "$(PYTHON_BASE) $(LOUGYR_NETLISTER)" > $@

$(VENV)/stamp: pyproject.toml build/choice
	$(or $(PYTHON_BASE),$(error $(NO_PYTHON))) -m venv --clear $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[$(EXTRAS)]'
	touch $@

CELLS := vdba gyrator cgm_bias gyrator_bpf
NETLISTS := $(foreach kit,$(KITS),$(foreach cell,$(CELLS),build/netlists/$(kit)/$(cell).spice))
TABLES := $(foreach kit,$(KITS),$(foreach type,nmos pmos,gmid_$(kit)_$(type).csv))

netlists: $(NETLISTS)

# the design target: f0 = 1 MHz, Q = 2, C1 = C2 = 5 pF, CF = 2 pF, with the plan's parasitic estimates
# and the committed centring of lougyr centre
$(NETLISTS) &: $(VENV)/stamp $(wildcard lougyr/*.py lougyr/circuits/*.py lougyr/hdl/*.py lougyr/hdl/*.j2 lougyr/tables/*.csv lougyr/tables/*.json)
	$(PYTHON) -m lougyr.cli size --out build/netlists

# the Hdl21 path's netlists that the Jinja2 path is compared with, on a machine where Hdl21 installs
references: $(VENV)/stamp
	LOUGYR_NETLISTER=hdl21 $(PYTHON) -m lougyr.cli netlist --bench-cells --out tests/cases/netlists

# fresh sweeps beside the committed tables, which signoff compares
tables: $(addprefix build/tables/,$(TABLES))

$(addprefix build/tables/,$(TABLES)) &: $(VENV)/stamp lougyr/gmid.py lougyr/table.py lougyr/spice.py lougyr/kits.py $(wildcard lougyr/hdl/*)
	$(PYTHON) -m lougyr.cli gmid --out build/tables

include layout/sky130/layout.mk

layout: build/gds/vdba.gds build/lef/vdba.lef build/gds/cgm_bias.gds build/lef/cgm_bias.lef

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
