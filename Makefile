# ----------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of the harvester
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON   ?= python3
VENV     := build/venv
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all venv netlists chain check test signoff pending clean

all: netlists

# ---------------------------------------------------------------- python

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# ---------------------------------------------------------------- netlists
# xschem wants a writable $(HOME)/.xschem, which an empty HOME lacks.

netlists: $(NETLISTS)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $<
	@test -s $@

# ---------------------------------------------------------------- benches

chain: netlists
	signoff sim signoff/aleth.toml chain --corner tt

# ---------------------------------------------------------------- checks

test: venv netlists
	$(VENV)/bin/python -m pytest -q tests

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
