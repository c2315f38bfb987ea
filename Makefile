BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/lowba.toml
CORE_CONFIG := signoff/lowba_core.toml
GDS := build/layout/lowba_core.gds
CORNER ?= tt
VDD ?=
TEMP ?=

AT := $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))

.PHONY: venv typ sweep test tails tails-check signoff review layout extract wells picture crossings \
	model thd datasheet

# python environment, built once
venv: $(VENV)/ready

$(VENV)/ready:
	@$(BASE_PYTHON) -m venv $(VENV) 2>/dev/null || { \
		command -v apt-get >/dev/null && apt-get update -qq && apt-get install -y -qq python3-venv && \
		rm -rf $(VENV) && $(BASE_PYTHON) -m venv $(VENV); }
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q numpy scipy pytest klayout matplotlib
	touch $@

# drawn core
$(GDS): layout/lowba_core.py layout/draw.py circuits/lowba_tails.inc $(VENV)/ready
	$(PYTHON) layout/lowba_core.py --out $@

layout: $(GDS)
	signoff run $(CORE_CONFIG) --only drc,lvs

extract: $(GDS)
	signoff extract $(CORE_CONFIG)
	signoff sim $(CONFIG) follower gm openloop --corner tt

wells: $(VENV)/ready
	$(PYTHON) layout/lowba_core.py --out $(GDS) --wells

picture: $(GDS)
	$(PYTHON) layout/picture.py $(GDS) --out doc/lowba_core_layout.png

# simulation
typ: $(GDS) $(VENV)/ready
	signoff sim $(CONFIG) follower --corner tt
	signoff sim $(CONFIG) gm --corner tt
	$(PYTHON) benches/measure.py gm-table build/signoff/lowba.sim.gm/spec/gm/tt

sweep: $(GDS)
	@for bench in follower gm openloop ibias offset power startup; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) $(AT) || exit 1; \
	done

signoff: $(GDS)
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

# design-review runs, outside the sign-off
review: $(GDS)
	signoff sim $(CONFIG) branches --corner tt --schematic
	signoff sim $(CONFIG) offset --corner tt --samples 0
	@for corner in tt ss ff sf fs; do \
		signoff sim $(CONFIG) mirrors --corner $$corner || exit 1; \
		signoff sim $(CONFIG) bias_block --corner $$corner || exit 1; \
		signoff sim $(CONFIG) step --corner $$corner || exit 1; \
	done

# crossings of the ranges, outside CI
crossings: $(GDS) $(VENV)/ready
	$(PYTHON) tools/crossings.py tools/crossings.toml --record runs/crossings.md

# tests and generated files
test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

tails: $(VENV)/ready
	$(PYTHON) tools/size_tails.py --write circuits/lowba_tails.inc

tails-check: $(VENV)/ready
	$(PYTHON) tools/size_tails.py --check circuits/lowba_tails.inc

model thd datasheet:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2
	@exit 1
