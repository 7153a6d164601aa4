# bohx2 build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := bohx2_bias bohx2_match bohx2_core bohx2_drv bohx2_quad bohx2_lim bohx2_iso bohx2_mixer bohx2_preamp bohx2_strongarm
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
BENCHES := sparam noise startup stability cal sweep powerup powerup_ramp logic headroom

.PHONY: all build netlists venv typ corners crossings detector core cal model datasheet test pytest signoff pending

all: build

# everything that the benches need, from source
build: netlists venv logic cosim

# netlist the leaf schematics
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/$*_*.sch)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(CURDIR)/$(@D) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $@.log)"; exit 1; }

# python environment for the measurement, model and search
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

include mk/logic.mk

# every bench at the typical corner, each to its end, then the list of those that failed
typ: build
	@failed=""; \
	for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim signoff/bohx2.toml $$bench --corner tt --out build/signoff/typ/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "make typ: failed at tt:$$failed"; exit 1; fi; \
	echo "make typ: every bench ran at tt"

# the whole sign-off
corners: build
	signoff run signoff/bohx2.toml

# design runs outside CI: the short benches at corners that cross the sign-off corners, and the detector bench
# with five seeds a corner
CROSSINGS := ss_cold_low,ff_hot_low,ff_passives_wcs,ss_passives_bcs
crossings: build
	signoff sim signoff/design/design.toml sparam noise startup stability --corner $(CROSSINGS)

detector: build
	signoff sim signoff/design/design.toml detector --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 5

core:
	@echo "make core: the layout of the rectifier pair, trim banks and subtractor is not drawn yet (signoff/pending)"; exit 1

cal: build
	@mkdir -p runs
	signoff sim signoff/bohx2.toml powerup --corner tt | tee runs/powerup_tt.txt

model:
	@echo "make model: the characterisation of every corner and the 200-seed yield are not built yet (signoff/pending)"; exit 1

datasheet:
	@echo "make datasheet: the datasheet is not built yet (signoff/pending)"; exit 1

# what CI runs
test: build pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"; cat signoff/pending
