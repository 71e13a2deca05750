# ----------------------------------------------------------------------------
# Makefile  Build, benches and sign-off of the harvester
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
OSDI     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
PYTHON   ?= python3
VENV     := build/venv
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS   := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))

.PHONY: all venv netlists layout rules chain crossings device-char inductor monitor chain-empty model-grid bracket power-sweep charge-up compare plots check test signoff pending clean

all: netlists layout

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

# ---------------------------------------------------------------- layout
# Magic cannot extract an isolbox, so its capacitance extraction is merged
# with the isolboxes into the netlist that the core's sign-off simulates.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= $(VENV)/bin/python

layout: build/layout/rect_core.spice build/cells/subckt/match.spice

build/layout/rect_core.gds: layout/rect_core.py | venv
	$(PYTHON_EXE) layout/rect_core.py

build/layout/rect_core.spice: build/layout/rect_core.gds layout/extract.tcl layout/merge_extracted.py
	rm -f build/layout/rect_flat.spice
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	@test -s build/layout/rect_flat.spice
	$(PYTHON_EXE) layout/merge_extracted.py build/layout/rect_flat.spice $< $@

# The match with a real .subckt line, for the core's own bench
build/cells/subckt/match.spice: cells/match.sch
	@mkdir -p build/cells/subckt $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/cells/subckt $<
	@test -s $@

# LU.b tie distance and wide-line spacing on the drawn core
rules: build/layout/rect_core.gds
	$(PYTHON_EXE) layout/rule_measure.py build/layout/rect_core.gds rect_core

# ---------------------------------------------------------------- benches

chain: netlists layout
	signoff sim signoff/aleth.toml chain --corner tt

# Crossed corners, kept out of CI
crossings: netlists layout
	signoff run signoff-crossings/crossings.toml

# One-device figures per micrometre at tt and ss, each at 27 C and 0 C.
# Two devices, four lengths and two temperatures, with six drives and one
# capacitance each, give 112 figures per process.
DEVICE_FIGURES := 112

device-char:
	@for process in tt ss; do \
	    dir=build/device_char/$$process; mkdir -p $$dir; \
	    slow=0; [ $$process = ss ] && slow=1; \
	    printf '.lib %s mos_%s\n.csparam slow=%s\n' \
	        $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib $$process $$slow > $$dir/corner.inc; \
	    for model in psp103 r3_cmc; do echo "osdi $(OSDI)/$$model.osdi"; done > $$dir/.spiceinit; \
	    (cd $$dir && ngspice -b $(CURDIR)/benches/device_char.sp > device_char.log 2>&1) || exit 1; \
	    grep -E '_per_um = [-0-9.e+]+$$' $$dir/device_char.log > $$dir/figures.txt || true; \
	    count=$$(wc -l < $$dir/figures.txt); \
	    [ $$count -eq $(DEVICE_FIGURES) ] || { echo "device-char: $$count of $(DEVICE_FIGURES) figures at $$process"; exit 1; }; \
	    echo "device-char: $$count figures in $$dir/figures.txt"; \
	done

# ---------------------------------------------------------------- python tools
# Spiral S-parameters and their pi-model extraction

inductor: venv
	@mkdir -p build/inductor
	cd build/inductor && ngspice -b $(CURDIR)/benches/spiral_sp.sp > spiral_sp.log 2>&1
	@test -s build/inductor/spiral.s2p
	$(VENV)/bin/python -m aleth.inductor build/inductor/spiral.s2p

# Monitor parameters at one corner, with the spread and chatter estimate.
# The quiescent current is taken at 1.0 V, below the threshold, where the
# storage charges. trip_sens alone takes about 30 minutes.
MONITOR_CORNER  ?= tt
MONITOR_DIR     := build/monitor/$(MONITOR_CORNER)
MONITOR_BENCHES ?= ramp_slow monitor_iq comp_delay comp_noise trip_sens

monitor: netlists venv
	@mkdir -p $(MONITOR_DIR)
	@for bench in $(MONITOR_BENCHES); do \
	    options="--samples 0"; \
	    [ $$bench = ramp_slow ] && options="--samples 30"; \
	    [ $$bench = monitor_iq ] && options="--samples 0 --at vdd=1.0"; \
	    signoff sim signoff/aleth.toml $$bench --corner $(MONITOR_CORNER) $$options \
	        --out $(MONITOR_DIR)/$$bench -j 1 > $(MONITOR_DIR)/$$bench.txt || exit 1; \
	done
	$(VENV)/bin/python -m aleth.monitor params $(MONITOR_DIR) --corner $(MONITOR_CORNER)
	$(VENV)/bin/python -m aleth.monitor spread $(MONITOR_DIR) --corner $(MONITOR_CORNER)
	$(VENV)/bin/python -m aleth.monitor chatter $(MONITOR_DIR) --corner $(MONITOR_CORNER)

# The whole circuit from an empty 20 pF rail at tt, many hours
chain-empty: netlists layout
	signoff sim signoff/aleth.toml chain_empty --corner tt

# Rectifier tables of the model at every corner, about an hour a corner.
# A corner whose grid fails is written to grid_failures.txt. Its failed
# points stand in its table, and a corner with no table at all stands in
# the sweeps with every figure written as failed.
MODEL_DIR     := build/model
MODEL_CORNERS := tt ss_cold ff_hot
comma         := ,
MODEL_LIST    := $(subst $() $(),$(comma),$(strip $(MODEL_CORNERS)))

model-grid: netlists layout venv
	@mkdir -p $(MODEL_DIR)
	@rm -f $(MODEL_DIR)/grid_failures.txt
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim signoff/aleth.toml model_grid --corner $$corner \
	        --out $(MODEL_DIR)/$$corner -j 1 > $(MODEL_DIR)/$$corner.txt 2>&1 \
	    || echo "$$corner: model_grid failed, see $(MODEL_DIR)/$$corner.txt" >> $(MODEL_DIR)/grid_failures.txt; \
	done
	@cat $(MODEL_DIR)/grid_failures.txt 2>/dev/null || true

# Every rect row at ss_cold, the slowest corner to settle, with the pump
# tiles preset at 0.6 and 1.4 of the nominal steps, kept out of CI. Each row runs its
# two presets at once, and three rows run at a time, so that at most six
# simulations run at once. signoff sim exits non-zero when a row
# misses its limit, as most rows do away from their own conditions, so its
# status is only named and the table judges each run.
BRACKET_DIR  := build/bracket
BRACKET_ROWS := rect_m10 1.0 -10  rect_m14 1.0 -14  rect_m16 1.0 -16 \
                eff_0v8  0.8 -10  eff_1v3  1.3 -10

bracket: netlists layout venv
	@rm -rf $(BRACKET_DIR)
	@mkdir -p $(BRACKET_DIR)
	@echo $(BRACKET_ROWS) | xargs -n 3 -P 3 sh -c \
	    'signoff sim signoff/aleth.toml rect --corner ss_cold --at vdd=$$2 --at pin_dbm=$$3 \
	        --at preset_scale=0.6,1.4 --out $(BRACKET_DIR)/$$1 -j 2 > $(BRACKET_DIR)/$$1.txt 2>&1 \
	    || echo "$$1: signoff sim exited non-zero, see $(BRACKET_DIR)/$$1.txt"' row
	$(VENV)/bin/python -m aleth.bracket $(BRACKET_DIR)

power-sweep: venv
	$(VENV)/bin/python -m aleth.model power-sweep $(MODEL_DIR) --corners $(MODEL_LIST)

# The monitor parameters come from make monitor at each corner.
charge-up: venv
	$(VENV)/bin/python -m aleth.model charge-up $(MODEL_DIR) --monitor build/monitor/{corner} \
	    --corners $(MODEL_LIST)

# The model beside the rect rows of the last sign-off run of aleth
compare: venv
	$(VENV)/bin/python -m aleth.model compare $(MODEL_DIR) build/signoff/aleth/spec/values.csv \
	    --corners $(MODEL_LIST)

# Datasheet curves, from the model's sweeps and the last sign-off run
plots: venv
	$(VENV)/bin/python doc/plots.py --model $(MODEL_DIR) --out doc

# ---------------------------------------------------------------- checks

test: venv netlists layout
	$(VENV)/bin/python -m pytest -q tests

signoff: netlists layout rules
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "---- signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
